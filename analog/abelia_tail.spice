* abelia_tail: 1:40 tail mirror with RC gate filter, filter bypass and enable steering
.subckt abelia_tail ibias enable rst_n tail nbias vdd vss

* reference, 50 uA in
* L 0.5 rather than 1: at ss_cold the core leaves the output device about 0.13 V, and only
* W/L of 1200 keeps vdsat near 85 mV; L 1 would need 1.2 mm of gate
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3
+ ad=2.9 as=4.35 pd=11.2 ps=16.8

* buffer sink bias, 2 kOhm from the reference
* The buffer's sinks hang here, not on the filtered gate: their drains move by half a volt at
* enable, and through Cgd that step held the filtered gate 20 mV high (25% more tail current)
* for microseconds. Here it is gone within a few ns.
xrn ibias nbias vss sky130_fd_pr__res_high_po w=1.41 l=7

* gate filter, corner about 170 kHz
* 200 kOhm against about 4.4 pF (the MIM and the output gate)
xrf ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=214
xcf gate vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* output device, 60 fingers of 10 um
* 40 times the reference at the same L
xout dmir gate vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=60
+ ad=87 as=89.9 pd=609 ps=629

* steering to the core
* lvt and wide so it drops about 10 mV of the tail's headroom at 2 mA
xon tail en_buf dmir vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38

* steering to vdd while disabled
* narrow on purpose: its larger Vgs holds dmir near where the core holds it, so the output
* device's drain, and through Cgd its gate, moves less when enable toggles
xoff vdd en_b dmir vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail capacitor, about 3 pF
* shunts the output device's noise current at 2 f0 away from the pairs' sources
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* enable buffering
xen_n en_b enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p en_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 200 um of steering gate, about 300 fF
xbuf_n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xbuf_p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* one-shot delay
xdelay_r en_buf delay vss sky130_fd_pr__res_high_po w=0.35 l=163
xdelay_c delay vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* empties the delay capacitor as soon as enable falls, so a short low re-arms the one-shot
xdelay_reset delay en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay sensing
* Two more inverters square the slow edge of the first, so the bypass opens on a fast edge
* whatever the corner and the dummy cancels the same share of the switch's charge.
xsense_n sense delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p sense delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsquare_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsquare_p sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay_b_n delay_b sense_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_b_p delay_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* pulse_b = nand(en_buf, delay_b)
xpulse_n1 pulse_b en_buf pulse_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulse_n2 pulse_x delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulse_p1 pulse_b en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulse_p2 pulse_b delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass = nand(rst_n, pulse_b), and its complement for the dummy
xbypass_n1 bypass rst_n bypass_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_n2 bypass_x pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_p1 bypass rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_p2 bypass pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_b_n bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_b_p bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter bypass switch and its dummy
* lvt in a p-well of its own over deep n-well, tied to the diode node, so it has no body
* effect: 0.2 V over threshold at ss_cold with 1.62 V on its gate, under 9 ns for the 4.4 pF
* with the diode's 1/gm. The dummy, driven by the complement, takes back the switch's channel
* and overlap charge; 3.4 um rather than half of 6 um is the width that centres the residue.
xbyp ibias bypass gate ibias sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xbyp_dummy gate bypass_b gate ibias sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.25 nf=1
+ ad=0.99 as=0.99 pd=7.38 ps=7.38

* wiring, estimated
cw_dmir dmir vss 10f
cw_nbias nbias vss 20f
cw_ibias ibias vss 10f
* the switch's p-well against its deep n-well, about 60 um2; the kit's pw2dn diode model
* stalls ngspice's transient ("timestep too small"), so its capacitance stands in for it
cw_well ibias vdd 35f

.ends abelia_tail
