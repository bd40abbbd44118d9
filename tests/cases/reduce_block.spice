* block for tests/test_reduce_extracted.py, in the form Magic writes
.subckt block a b p q g vss
X0 a n1 vss sky130_fd_pr__res_high_po_0p35 l=2
X1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=2
X2 n3 n2 vss sky130_fd_pr__res_high_po_0p35 l=2
X3 n3 n4 vss sky130_fd_pr__res_high_po_0p35 l=2
X4 n4 n5 vss sky130_fd_pr__res_high_po_0p35 l=2
X5 n5 b vss sky130_fd_pr__res_high_po_0p35 l=2
X6 p g q vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.15
X7 p g q vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.15
X8 q g p vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.15
X9 vss g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=5 l=0.15
X10 p a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 n1 vss 1e-15
C1 n3 vss 1e-15
C2 n5 vss 1e-15
C3 p q 5e-16
C4 p a 2e-15
.ends block
