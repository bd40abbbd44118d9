abelia_vco: frequency and swing at the codes of the model's comparison
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_coil.spice
.include analog/abelia_tail.spice
.include analog/abelia_buffer.spice
.include analog/abelia_clock_input.spice
.include analog/abelia_divider.spice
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

* supply and bias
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

* start-up kick from the tank's thermal noise, for 3 ns after enable
xkick xvco.tank_p xvco.tank_n abelia_kick delay={enable_at}

.control
* the model's benches set the codes; 40 periods from 155 ns, 150 ns after enable, once the
* tail filter's bypass has released, and the swing's fundamental over the last period
set codes = ( 0 8 16 24 31 )
foreach code $codes
  destroy all
  alterparam code = $code
  reset
  save v(xvco.tank_p) v(xvco.tank_n)
  tran 10p 185n 0 7p
  let swing = v(xvco.tank_p) - v(xvco.tank_n)
  meas tran first when swing=0 rise=1 td=155n
  meas tran last when swing=0 rise=41 td=155n
  let f_hz = 40/(last - first)
  echo "transistor code $code"
  print f_hz
  fourier $&f_hz swing
end
.endc
.end
