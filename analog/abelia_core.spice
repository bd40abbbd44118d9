* abelia_core: complementary cross-coupled pair
.subckt abelia_core tank_p tank_n tail vdd vss

* nmos pair, 20 fingers of 5 um
* L 0.15 gives the lowest Vgs of the lvt lengths at ss_cold and a third of the gate
* capacitance of L 0.35; 100 um puts 1 mA in moderate inversion
xn1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38
xn2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38

* pmos pair, 36 fingers of 5 um
* lvt at its shortest length. With its drawn fringe the pair is the largest part of the
* tank's fixed capacitance, so it is held to 180 um, which still leaves the tail about 25 mV
* of saturation margin at ss_cold
xp1 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=36
+ ad=26.1 as=27.55 pd=190.44 ps=201.02
xp2 tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=36
+ ad=26.1 as=27.55 pd=190.44 ps=201.02

.ends abelia_core
