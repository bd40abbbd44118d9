abelia_bank testbench: capacitance, Q and device stress
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_bank.spice
.option num_threads=1

* Code under test, set by alterparam below
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* Tank drive: 0.6 V peak a side at 2.44 GHz around vdd/2. From 8 ns the amplitude
* falls to zero and the common mode rises to vdd within 1 ns, as when enable falls.
.param frequency=2.44e9 amplitude=0.6 stop_time=8e-9 stop_ramp=1e-9

vsupply vdd 0 {vdd}
vground vss 0 0

* Code pins: static levels through the 100 ohm of a logic driver
vcode0 code0_drive vss {bit0*vdd}
vcode1 code1_drive vss {bit1*vdd}
vcode2 code2_drive vss {bit2*vdd}
vcode3 code3_drive vss {bit3*vdd}
vcode4 code4_drive vss {bit4*vdd}
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100

* Differential tank drive, 5 ohm a side
vtank_p tank_p_cm vss dc {vdd/2} ac 0.5
vtank_n tank_n_cm vss dc {vdd/2} ac -0.5
btank_p tank_p_drive tank_p_cm v = {vdd/2}*min(max((time-{stop_time})/{stop_ramp}, 0), 1)
+ + {amplitude}*(1 - min(max((time-{stop_time})/{stop_ramp}, 0), 1))*sin(2*pi*{frequency}*time)
btank_n tank_n_drive tank_n_cm v = {vdd/2}*min(max((time-{stop_time})/{stop_ramp}, 0), 1)
+ - {amplitude}*(1 - min(max((time-{stop_time})/{stop_ramp}, 0), 1))*sin(2*pi*{frequency}*time)
rtank_p tank_p_drive tank_p 5
rtank_n tank_n_drive tank_n 5

* enable falls with the oscillation, through 100 ohm
venable enable_drive vss pwl(0 {vdd} {stop_time} {vdd} {stop_time+100p} 0)
renable enable_drive enable 100

xdut tank_p tank_n code0 code1 code2 code3 code4 enable vdd vss abelia_bank

.control
* Differential admittance at 2.44 GHz for each code. Every plot is destroyed first,
* so an analysis that fails leaves no vector and its figure is not printed. A reset
* clears the save list, so it is set again after each one.
foreach code 0 31 7 8 15 16 23 24
  destroy all
  alterparam code = $code
  reset
  save v(tank_p) v(tank_n) i(vtank_p) i(vtank_n)
  ac lin 1 2.44e9 2.44e9
  set sweep = $curplot
  let admittance = (-i(vtank_p) + i(vtank_n))/2/(v(tank_p) - v(tank_n))
  let c_code{$code}_ff = imag(admittance)/(2*pi*2.44e9)*1e15
  print c_code{$code}_ff
  if $code = 31
    let q_code31 = imag(admittance)/real(admittance)
    print q_code31
  end
  setplot const
  let c_code{$code}_ff = {$sweep}.c_code{$code}_ff
end
let c_step_ff = c_code31_ff - c_code0_ff
print c_step_ff

* Stress at code 0: one unit of each bit, the bias lines and the tap. A bit's units sit in
* parallel and see the same voltages, so the first unit of each stands for the rest; the
* names are typed out because signoff maps a probe into an extracted cell only when it is
* written out in the deck. The inverters and the select gates' rail pairs sit across the
* supply and see exactly vdd, so they are left out.
destroy all
alterparam code = 0
reset
save v(vdd) v(tank_p) v(tank_n) v(xdut.tap)
save v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4)
save v(xdut.bias0) v(xdut.bias1) v(xdut.bias2) v(xdut.bias3) v(xdut.bias4)
save v(xdut.xunit0_0.switch_p) v(xdut.xunit0_0.switch_n) v(xdut.xunit1_0.switch_p) v(xdut.xunit1_0.switch_n)
save v(xdut.xunit2_0.switch_p) v(xdut.xunit2_0.switch_n) v(xdut.xunit3_0.switch_p) v(xdut.xunit3_0.switch_n)
save v(xdut.xunit4_0.switch_p) v(xdut.xunit4_0.switch_n)
tran 5p 14n 0 5p
let run_end = time[length(time) - 1]

* Largest voltage between any two terminals, over the whole run
let v_switch_max = max(vecmax(abs(v(xdut.tap))), vecmax(abs(v(vdd) - v(xdut.tap))))

* bit 0
let gate = v(xdut.gate0)
let bias = v(xdut.bias0)
let switch_p = v(xdut.xunit0_0.switch_p)
let switch_n = v(xdut.xunit0_0.switch_n)
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias)), vecmax(abs(v(vdd) - bias))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias - gate)), vecmax(abs(bias - v(xdut.tap)))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(gate)), vecmax(abs(switch_p - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - gate)), vecmax(abs(switch_n - gate))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p)), vecmax(abs(switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(v(tank_p) - switch_p)), vecmax(abs(v(tank_n) - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - bias)), vecmax(abs(switch_n - bias))))

* bit 1
let gate = v(xdut.gate1)
let bias = v(xdut.bias1)
let switch_p = v(xdut.xunit1_0.switch_p)
let switch_n = v(xdut.xunit1_0.switch_n)
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias)), vecmax(abs(v(vdd) - bias))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias - gate)), vecmax(abs(bias - v(xdut.tap)))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(gate)), vecmax(abs(switch_p - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - gate)), vecmax(abs(switch_n - gate))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p)), vecmax(abs(switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(v(tank_p) - switch_p)), vecmax(abs(v(tank_n) - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - bias)), vecmax(abs(switch_n - bias))))

* bit 2
let gate = v(xdut.gate2)
let bias = v(xdut.bias2)
let switch_p = v(xdut.xunit2_0.switch_p)
let switch_n = v(xdut.xunit2_0.switch_n)
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias)), vecmax(abs(v(vdd) - bias))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias - gate)), vecmax(abs(bias - v(xdut.tap)))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(gate)), vecmax(abs(switch_p - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - gate)), vecmax(abs(switch_n - gate))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p)), vecmax(abs(switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(v(tank_p) - switch_p)), vecmax(abs(v(tank_n) - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - bias)), vecmax(abs(switch_n - bias))))

* bit 3
let gate = v(xdut.gate3)
let bias = v(xdut.bias3)
let switch_p = v(xdut.xunit3_0.switch_p)
let switch_n = v(xdut.xunit3_0.switch_n)
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias)), vecmax(abs(v(vdd) - bias))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias - gate)), vecmax(abs(bias - v(xdut.tap)))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(gate)), vecmax(abs(switch_p - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - gate)), vecmax(abs(switch_n - gate))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p)), vecmax(abs(switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(v(tank_p) - switch_p)), vecmax(abs(v(tank_n) - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - bias)), vecmax(abs(switch_n - bias))))

* bit 4
let gate = v(xdut.gate4)
let bias = v(xdut.bias4)
let switch_p = v(xdut.xunit4_0.switch_p)
let switch_n = v(xdut.xunit4_0.switch_n)
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias)), vecmax(abs(v(vdd) - bias))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(bias - gate)), vecmax(abs(bias - v(xdut.tap)))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(gate)), vecmax(abs(switch_p - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - gate)), vecmax(abs(switch_n - gate))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p)), vecmax(abs(switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(v(tank_p) - switch_p)), vecmax(abs(v(tank_n) - switch_n))))
let v_switch_max = max(v_switch_max, max(vecmax(abs(switch_p - bias)), vecmax(abs(switch_n - bias))))

* A transient that stopped early prints no figure
if run_end > 13.99e-9
  print v_switch_max
end
.endc
.end
