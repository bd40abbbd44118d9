abelia_vco power: supply power while running, at both ends of the band
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_vco.spice
.include benches/kick.spice
.option num_threads=1

.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param enable_at=5n

* supply and bias; the reference current is drawn from the same supply
vsupply vdd 0 {vdd}
iref vdd ibias 50u

* pins through 100 ohm; rst_n is already high, enable rises at 5 ns
vrst rst_drive 0 {vdd}
venable enable_drive 0 pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
rrst rst_drive rst_n 100
renable enable_drive enable 100
vcode0 code0_drive 0 {bit0*vdd}
vcode1 code1_drive 0 {bit1*vdd}
vcode2 code2_drive 0 {bit2*vdd}
vcode3 code3_drive 0 {bit3*vdd}
vcode4 code4_drive 0 {bit4*vdd}
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100

xvco vdd 0 ibias enable rst_n code0 code1 code2 code3 code4 out_p out_n div_out abelia_vco
cload_p out_p 0 50f
cload_n out_n 0 50f
cload_div div_out 0 20f

* start-up kick from the tank's thermal noise, for 3 ns after enable
xkick xvco.tank_p xvco.tank_n abelia_kick delay={enable_at}

.control
* Steady-state power from the time integral of the supply current over 100 ns, from 150 ns
* after enable. The tail filter's bypass has released by then at every corner, and the
* filtered gate sits within 0.5 mV of the reference (settle bench), so the current no longer
* drifts. A run in which the tank or the divider stops fails its measures and prints no
* figure. Each code prints its own total_mw.
foreach code 0 31
  destroy all
  alterparam code = $code
  reset
  save i(vsupply) v(vdd) v(div_out) v(xvco.tank_p) v(xvco.tank_n)
  tran 10p 255n 0 7p
  let swing = v(xvco.tank_p) - v(xvco.tank_n)
  meas tran tank_running when swing=0 rise=150 td=155n > /dev/null
  meas tran divider_running when v(div_out)=0.9 rise=9 td=155n > /dev/null
  meas tran supply_voltage avg v(vdd) from=155n to=255n > /dev/null
  let charge = integ(i(vsupply))
  let samples = length(time)
  let start = mean(time lt 155n)*samples
  let supply_current = (charge[samples-1] - charge[start])/(time[samples-1] - time[start])
  * the zero terms tie the figure to both measures, so a missing one is an error
  let total_mw = -supply_current*supply_voltage*1e3 + 0*tank_running + 0*divider_running
  print total_mw
end

* standby: enable low with ibias present, the tail current parked in its dummy path
destroy all
alterparam enable_at = 1
reset
op
let standby_ma = -i(vsupply)*1e3
print standby_ma
.endc
.end
