* abelia_bank: 5-bit binary switched MIM bank of the tank

* Unit cell: MIM, switch, MIM
* The 5.03 um MIM gives about 19 fF of differential step at tt, so one code near 2.44 GHz
* moves the tank by about 19 MHz. It is the smallest that keeps code 31 30 MHz under
* 2.30 GHz at ss_cold_lowrc with the coil's Q down to 5.5, where the lower swing lifts the
* band. The switch keeps its 19.5 um: its junctions hold the off-state capacitance, and a
* switch shrunk with the MIM would lift code 31 over 2.30 GHz at ss_cold_lowrc.
.subckt abelia_bank_unit tank_p tank_n gate bias vss w_mim=5.03 l_mim=5.03
xcap_p tank_p switch_p sky130_fd_pr__cap_mim_m3_1 w={w_mim} l={l_mim}
xcap_n tank_n switch_n sky130_fd_pr__cap_mim_m3_1 w={w_mim} l={l_mim}

* Three fingers give both switch nodes the same junction (one end, one shared diffusion).
* The shared diffusions hold two licon columns each, which take the contact loss from
* 5.4 to 3.2 ohm a plate. Every diffusion is drawn to the licon rules and no wider (licon
* 0.055 from the gates), so the shared ones are 0.62 wide and the ends 0.265.
xswitch switch_p gate switch_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=19.5 nf=3
+ ad=5.75 as=5.75 pd=27.77 ps=27.77

* Bias resistors, about 81k a side
* One 80 um bar a side. Four 20 um bars would model the bar's distributed RC more
* closely, at 6 more devices a unit in every whole-circuit run.
xbias_p switch_p bias vss sky130_fd_pr__res_high_po w=0.35 l=80
xbias_n switch_n bias vss sky130_fd_pr__res_high_po w=0.35 l=80
.ends abelia_bank_unit

* Bit driver and bias select
* The second inverter drives the bit's switch gates. The bias line goes to vss with
* the bit on and to the tap through a transmission gate with the bit off. The tap
* sits near mid-supply, so both pass devices are lvt to stay on at ss_cold.
.subckt abelia_bank_select code gate bias tap vdd vss wn=0.42 wp=0.84 wpass=0.42
xinv_n code_b code vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p code_b code vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n gate code_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xdrive_p gate code_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

xpull bias gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_n tap code_b bias vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wpass}
+ ad={wpass*0.29} as={wpass*0.29} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)}
xpass_p tap gate bias vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wpass}
+ ad={wpass*0.29} as={wpass*0.29} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)}
.ends abelia_bank_select

.subckt abelia_bank tank_p tank_n code0 code1 code2 code3 code4 enable vdd vss

* Off-state bias tap at vdd/2, 2 + 2 bars of 4k, about 110 uA at tt
* The divider hangs from the enable buffer, so a disabled macro draws no divider current.
* At enable the tap charges every off unit's switch node through its bias resistor, about
* 5 pF in all: 4k of Thevenin brings it within 15 mV by 150 ns at ss_cold, where 12k left
* it 90 mV short and moved code 0 by 0.17% over the next microsecond.
* The tap is held at vdd/2, not higher. When enable falls the tank common mode
* rises by vdd/2 and an off switch node follows it by about 0.8 of that, so a
* 0.7 vdd tap would put about 2.1 V across the off switch at 1.98 V.
xdivider_top1 tap_supply divider_t1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xdivider_top2 divider_t1 tap vss sky130_fd_pr__res_high_po w=0.35 l=3
xdivider_bottom1 tap divider_b1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xdivider_bottom2 divider_b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=3
xtap_decap tap vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* enable buffer feeding the divider
xenable_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsupply_n tap_supply enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupply_p tap_supply enable_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* Bit drivers, second inverter scaled to the bit's gate load
* The pass gates of bits 3 and 4 are wider, because each carries the switch nodes of 8 or
* 16 units back to the tap after enable or after the bit turns off.
xselect0 code0 gate0 bias0 tap vdd vss abelia_bank_select wn=0.42 wp=0.84
xselect1 code1 gate1 bias1 tap vdd vss abelia_bank_select wn=0.42 wp=0.84
xselect2 code2 gate2 bias2 tap vdd vss abelia_bank_select wn=0.84 wp=1.68
xselect3 code3 gate3 bias3 tap vdd vss abelia_bank_select wn=1.5 wp=3 wpass=1
xselect4 code4 gate4 bias4 tap vdd vss abelia_bank_select wn=3 wp=6 wpass=2

* Bit 0
xunit0_0 tank_p tank_n gate0 bias0 vss abelia_bank_unit

* Bit 1
xunit1_0 tank_p tank_n gate1 bias1 vss abelia_bank_unit
xunit1_1 tank_p tank_n gate1 bias1 vss abelia_bank_unit

* Bit 2
xunit2_0 tank_p tank_n gate2 bias2 vss abelia_bank_unit
xunit2_1 tank_p tank_n gate2 bias2 vss abelia_bank_unit
xunit2_2 tank_p tank_n gate2 bias2 vss abelia_bank_unit
xunit2_3 tank_p tank_n gate2 bias2 vss abelia_bank_unit

* Bit 3
xunit3_0 tank_p tank_n gate3 bias3 vss abelia_bank_unit
xunit3_1 tank_p tank_n gate3 bias3 vss abelia_bank_unit
xunit3_2 tank_p tank_n gate3 bias3 vss abelia_bank_unit
xunit3_3 tank_p tank_n gate3 bias3 vss abelia_bank_unit
xunit3_4 tank_p tank_n gate3 bias3 vss abelia_bank_unit
xunit3_5 tank_p tank_n gate3 bias3 vss abelia_bank_unit
xunit3_6 tank_p tank_n gate3 bias3 vss abelia_bank_unit
xunit3_7 tank_p tank_n gate3 bias3 vss abelia_bank_unit

* Bit 4
xunit4_0 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_1 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_2 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_3 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_4 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_5 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_6 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_7 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_8 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_9 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_10 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_11 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_12 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_13 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_14 tank_p tank_n gate4 bias4 vss abelia_bank_unit
xunit4_15 tank_p tank_n gate4 bias4 vss abelia_bank_unit
.ends abelia_bank
