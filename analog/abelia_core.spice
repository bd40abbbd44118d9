* abelia_core: complementary cross-coupled pair
.subckt abelia_core tank_p tank_n tail vdd vss

* nmos pair, 24 fingers of 5 um
* L 0.15 gives the lowest Vgs of the lvt lengths at ss_cold (0.73 V at 1 mA) and a third of the
* gate capacitance of L 0.35; 120 um puts 1 mA in moderate inversion, gm about 20 mS
xn1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=127 ps=137.5
xn2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=127 ps=137.5

* pmos pair, 64 fingers of 5 um
* lvt at its shortest length; 320 um holds Vsg to 0.70 V at 1 mA at ss_cold, so the stack
* leaves the tail about 0.18 V at 1.62 V; its capacitance is part of the tank's fixed share
xp1 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64
+ ad=46.4 as=47.85 pd=338.6 ps=349.2
xp2 tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64
+ ad=46.4 as=47.85 pd=338.6 ps=349.2

.ends abelia_core
