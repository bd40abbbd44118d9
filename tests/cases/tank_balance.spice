* two cells for tests/test_tank_balance.py, in the form Magic writes
.subckt other tank_p tank_n vss
C0 tank_p vss 9e-15
.ends other
.subckt drawn tank_p tank_n g vss
X0 tank_p g tank_n vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=5 l=0.15
C0 tank_p vss 2e-15
C1 tank_p tank_n 1e-15
C2 tank_n g 1e-15
C3 tank_n vss 1e-15
C4 g vss 4e-15
.ends drawn
