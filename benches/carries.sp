abelia_vco carries: frequency drop across the major carries, under mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/kick.spice
.option num_threads=1

.param enable_at=5n

* supply and bias
vsupply vdd 0 {vdd}
iref vdd ibias 50u

* pins through 100 ohm; rst_n is already high, enable rises at 5 ns
vrst rst_drive 0 {vdd}
venable enable_drive 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
rrst rst_drive rst_n 100
renable enable_drive enable 100

* codes 7, 8, 15, 16, 23 and 24 in turn, stepped at 175, 237, 271, 333 and 367 ns
* Code 7 is read from 155 ns, 150 ns after enable, once the tail filter's bypass has released.
* A step that switches bank units off waits for the bank's off-state tap to recharge their
* switch nodes, so 8, 16 and 24 are read 40 ns after their steps; the steps to 15 and 23 only
* switch units on and are read after 12 ns. Without mismatch at tt the stepped run reads
* every step within 1.1 MHz of six separate runs.
vcode0 code0_drive 0 pwl(0 {vdd} 175n {vdd} 175.1n 0 237n 0 237.1n {vdd} 271n {vdd} 271.1n 0 333n 0 333.1n {vdd} 367n {vdd} 367.1n 0)
vcode1 code1_drive 0 pwl(0 {vdd} 175n {vdd} 175.1n 0 237n 0 237.1n {vdd} 271n {vdd} 271.1n 0 333n 0 333.1n {vdd} 367n {vdd} 367.1n 0)
vcode2 code2_drive 0 pwl(0 {vdd} 175n {vdd} 175.1n 0 237n 0 237.1n {vdd} 271n {vdd} 271.1n 0 333n 0 333.1n {vdd} 367n {vdd} 367.1n 0)
vcode3 code3_drive 0 pwl(0 0 175n 0 175.1n {vdd} 271n {vdd} 271.1n 0 367n 0 367.1n {vdd})
vcode4 code4_drive 0 pwl(0 0 271n 0 271.1n {vdd})
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100

* abelia_vco without its divider, whose input is left as 12 fF (the gate of its first stage's clocked
* devices, 8.3 um at 0.15 um, and 1 fF of wire). The divider sits behind the buffer and the clock
* input and is nearly half of the run's time; without it the 30 samples at tt read each of their 90
* steps within 0.033 MHz of the same samples with it.
* tests/test_carries_deck.py holds these lines to abelia_vco's.
.subckt carries_vco vdd vss ibias enable rst_n code0 code1 code2 code3 code4 out_p out_n
xcoil tank_p tank_n vss abelia_coil
cw_route_p tank_p vss 30f
cw_route_n tank_n vss 30f
xcore tank_p tank_n tail vdd vss abelia_core
xbank tank_p tank_n code0 code1 code2 code3 code4 enable vdd vss abelia_bank
xtail ibias enable rst_n tail nbias vdd vss abelia_tail
xbuffer tank_p tank_n nbias enable out_p out_n vdd vss abelia_buffer
xclock out_p clock enable vdd vss abelia_clock_input
cdivider clock vss 12f
xclock_dummy out_n clock_dummy vss vdd vss abelia_clock_input
.ends carries_vco

xvco vdd 0 ibias enable rst_n code0 code1 code2 code3 code4 out_p out_n carries_vco
cload_p out_p 0 50f
cload_n out_n 0 50f

* start-up kick from the tank's thermal noise, for 3 ns after enable
xkick xvco.tank_p xvco.tank_n abelia_kick delay={enable_at}

.control
* one run is one mismatch sample
save v(xvco.tank_p) v(xvco.tank_n)
tran 10p 430n 0 7p
let swing = v(xvco.tank_p) - v(xvco.tank_n)
meas tran first7 when swing=0 rise=1 td=155n > /dev/null
meas tran last7 when swing=0 rise=41 td=155n > /dev/null
meas tran first8 when swing=0 rise=1 td=215n > /dev/null
meas tran last8 when swing=0 rise=41 td=215n > /dev/null
meas tran first15 when swing=0 rise=1 td=249n > /dev/null
meas tran last15 when swing=0 rise=41 td=249n > /dev/null
meas tran first16 when swing=0 rise=1 td=311n > /dev/null
meas tran last16 when swing=0 rise=41 td=311n > /dev/null
meas tran first23 when swing=0 rise=1 td=345n > /dev/null
meas tran last23 when swing=0 rise=41 td=345n > /dev/null
meas tran first24 when swing=0 rise=1 td=407n > /dev/null
meas tran last24 when swing=0 rise=41 td=407n > /dev/null
let f_code7_mhz = 40/(last7 - first7)/1e6
let f_code8_mhz = 40/(last8 - first8)/1e6
let f_code15_mhz = 40/(last15 - first15)/1e6
let f_code16_mhz = 40/(last16 - first16)/1e6
let f_code23_mhz = 40/(last23 - first23)/1e6
let f_code24_mhz = 40/(last24 - first24)/1e6
print f_code7_mhz f_code8_mhz f_code15_mhz f_code16_mhz f_code23_mhz f_code24_mhz

* a window that runs past its code's next step would mix two codes
let overrun = (last7 gt 175n) + (last8 gt 237n) + (last15 gt 271n) + (last16 gt 333n) + (last23 gt 367n)
if overrun > 0
  echo "a 40-period window runs past the next code step"
else
  let step_7_8 = f_code7_mhz - f_code8_mhz
  let step_15_16 = f_code15_mhz - f_code16_mhz
  let step_23_24 = f_code23_mhz - f_code24_mhz
  let step_min_mhz = min(step_7_8, min(step_15_16, step_23_24))
  print step_7_8 step_15_16 step_23_24 step_min_mhz
end
.endc
.end
