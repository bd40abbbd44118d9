* abelia_core: complementary cross-coupled pair
.subckt abelia_core tank_p tank_n tail vdd vss

* nmos pair, 24 fingers of 5 um
* L 0.15 gives the lowest Vgs of the lvt lengths at ss_cold (0.73 V at 1 mA) and a third of the
* gate capacitance of L 0.35; 120 um puts 1 mA in moderate inversion, gm about 20 mS
xn1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=127 ps=137.5
xn2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=127 ps=137.5

* pmos pair, 56 fingers of 5 um
* lvt at its shortest length. The pair is the largest part of the tank's fixed capacitance:
* 280 um rather than 320 raised code 0 by 70 MHz and cost 10 mV of the tail's headroom at
* ss_cold, which still keeps about 60 mV
xp1 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=56
+ ad=40.6 as=42.05 pd=296.24 ps=306.82
xp2 tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=56
+ ad=40.6 as=42.05 pd=296.24 ps=306.82

.ends abelia_core
