* abelia_vco: analog top of the macro
.subckt abelia_vco vdd vss ibias enable rst_n code0 code1 code2 code3 code4 out_p out_n div_out

* tank
xcoil tank_p tank_n vss abelia_coil

* tank route, estimated
* about 250 um of 5 um met5 a side from the coil's ends past the core and the bank to the
* buffer, 12 fF a side per 100 um; the drawn core and bank carry their own wiring
cw_route_p tank_p vss 30f
cw_route_n tank_n vss 30f
xcore tank_p tank_n tail vdd vss abelia_core
xbank tank_p tank_n code0 code1 code2 code3 code4 enable vdd vss abelia_bank

* bias
xtail ibias enable rst_n tail nbias vdd vss abelia_tail

* output path
xbuffer tank_p tank_n nbias enable out_p out_n vdd vss abelia_buffer
xclock out_p clock enable vdd vss abelia_clock_input
xdivider clock div_out vdd vss abelia_divider

* out_n carries a disabled copy of the clock input, so it draws nothing. Disabled, the copy
* presents about 12 fF at 2.44 GHz against the running one's 20 fF.
xclock_dummy out_n clock_dummy vss vdd vss abelia_clock_input

.ends abelia_vco
