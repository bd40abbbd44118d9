abelia_clock_input testbench: loop stability, settling behind the oscillator, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_coil.spice
.include analog/abelia_core.spice
.include analog/abelia_bank.spice
.include analog/abelia_tail.spice
.include analog/abelia_buffer.spice
.include analog/abelia_clock_input.spice
.include analog/abelia_divider.spice
.include analog/abelia_vco.spice
.include benches/kick.spice
.option num_threads=1

.param code=0 ibias=50u enable_at=5n
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* Separate copy of the clock input for the loop gain and the running current
.param copy_enable=1 copy_amplitude=0 copy_frequency=2.44e9 inject_v=1 inject_i=0

vground vss 0 0

* Macro, rst_n high from the start, enable rising at enable_at
vsupply vdd vss {vdd}
iibias vdd ibias {ibias}

vrst_n rst_n_drive vss {vdd}
rrst_n rst_n_drive rst_n 100
venable enable_drive vss pwl(0 0 {enable_at} 0 {enable_at+100p} {vdd})
renable enable_drive enable 100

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

xvco vdd vss ibias enable rst_n code0 code1 code2 code3 code4 out_p out_n div_out abelia_vco
cload_p out_p vss 50f
cload_n out_n vss 50f

* edge counter's clock pin and its route, estimate
cload_div div_out vss 20f

* start-up kick from the tank's thermal noise, for 3 ns after enable
xkick xvco.tank_p xvco.tank_n abelia_kick delay={enable_at}

* Copy of the clock input on supplies of its own, driven like out_p
* The loop is broken at the feedback resistor's far end. A voltage in series there and a
* current into the same point, one per analysis, give the loop gain exactly (Middlebrook's
* double injection) whatever the impedances on either side of the break.
vcopy vdd_copy vss {vdd}
vcopy_divider vdd_copy_divider vss {vdd}
vcopy_enable enable_copy_drive vss {copy_enable*vdd}
rcopy_enable enable_copy_drive enable_copy 100
* 100 ohm stands for the follower's output, 58 fF for out_p's load and the buffer's wiring
vcopy_source source_copy vss dc 0 sin(0 {copy_amplitude} {copy_frequency})
rcopy_source source_copy in_copy 100
ccopy_source in_copy vss 58f
xcopy in_copy out_copy enable_copy drive_copy sense_copy vdd_copy vss abelia_clock_input_stage
vtoward_drive split_copy drive_copy 0
vtoward_sense split_copy sense_copy dc 0 ac {inject_v}
iinject vss split_copy dc 0 ac {inject_i}
xdivider_copy out_copy div_copy vdd_copy_divider vss abelia_divider

.control

* Loop gain of the copy at its operating point, voltage then current injection
save v(drive_copy) v(sense_copy)
ac dec 100 1meg 20g
let gain_v = -v(drive_copy)/v(sense_copy)
set voltage_plot = $curplot

alterparam inject_v=0
alterparam inject_i=1
reset
save i(vtoward_drive) i(vtoward_sense)
ac dec 100 1meg 20g
let gain_i = i(vtoward_drive)/i(vtoward_sense)
let gain_v = {$voltage_plot}.gain_v
let loop = (gain_v*gain_i - 1)/(gain_v + gain_i + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let hz = real(frequency)

* A margin is printed only for one falling unity crossing inside the sweep, found between the
* last point above 1 and the next, in log magnitude against log frequency. Otherwise the figure
* is left out, so the row fails as missing.
let points = length(loop_mag)
let above = loop_mag gt 1
let flips = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
if above[0] = 1 & above[points-1] = 0 & flips = 1
  let last_above = mean(above)*points - 1
  let next = last_above + 1
  let share = ln(loop_mag[last_above])/(ln(loop_mag[last_above]) - ln(loop_mag[next]))
  let unity_hz = hz[last_above]*(hz[next]/hz[last_above])^share
  let crossing_phase = loop_phase[last_above] + share*(loop_phase[next] - loop_phase[last_above])
  let phase_margin_deg = 180 + crossing_phase
  let unity_mhz = unity_hz/1e6
  let loop_gain_dc = loop_mag[0]
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_mhz = $&unity_mhz"
  echo "loop_gain_dc = $&loop_gain_dc"
else
  echo "no single unity crossing of the loop gain between 1 MHz and 20 GHz, so no phase margin"
end
destroy all

* Settling behind the oscillator at both ends of the band, with the copy parked
* The last 50 ns give out_p's swing and the tank's frequency, which drive the copy below. They
* start 250 ns after enable, well after the tail filter's bypass has released (under 150 ns).
set oscillating = 1
alterparam inject_i=0
alterparam copy_enable=0
foreach code 0 31
  alterparam code=$code
  reset
  save v(enable) v(xvco.tank_p) v(xvco.tank_n) v(div_out) v(vdd) v(out_p)
  tran 10p 305n 0 7p
  let tank = v(xvco.tank_p) - v(xvco.tank_n)
  wrdata settle_code{$code}.txt v(enable) tank v(div_out) v(vdd)

  let window = time ge 255n
  let samples = length(time)
  let positive = tank gt 0
  let rises = positive[1,samples-1]*(1 - positive[0,samples-2])*window[1,samples-1]
  let rise_time = time[1,samples-1]
  let cycles = mean(rises)*(samples-1) - 1
  let first = vecmin(rise_time*rises + (1 - rises))
  let last = vecmax(rise_time*rises)
  let frequency = cycles/(last - first)
  let swing = (vecmax(v(out_p)*window - 10*(1 - window)) - vecmin(v(out_p)*window + 10*(1 - window)))/2
  if cycles < 50
    echo "code {$code}: fewer than 50 tank cycles in the last 50 ns"
    set oscillating = 0
  else
    let frequency_ghz = frequency/1e9
    echo "swing_code{$code}_v = $&swing"
    echo "frequency_code{$code}_ghz = $&frequency_ghz"
  end
  set amplitude_code{$code} = $&swing
  set frequency_code{$code} = $&frequency
  destroy all
end

* Running current of the copy, driven like out_p at each code, with the macro disabled
* Averages are taken from the time integral, since the time steps are uneven.
alterparam copy_enable=1
alterparam enable_at=1
alterparam copy_amplitude=$amplitude_code0
alterparam copy_frequency=$frequency_code0
reset
save i(vcopy)
tran 5p 20n
let charge = integ(i(vcopy))
let samples = length(time)
let start = mean(time lt 8n)*samples
let run_code0 = (charge[samples-1] - charge[start])/(time[samples-1] - time[start])
set run_code0 = $&run_code0
destroy all

alterparam copy_amplitude=$amplitude_code31
alterparam copy_frequency=$frequency_code31
reset
save i(vcopy)
tran 5p 20n
let charge = integ(i(vcopy))
let samples = length(time)
let start = mean(time lt 8n)*samples
let run_code31 = (charge[samples-1] - charge[start])/(time[samples-1] - time[start])
set run_code31 = $&run_code31
destroy all

* the larger of the two, and only if both codes oscillated
if $run_code31 < $run_code0
  let i_run_ua = -1e6*$run_code31
else
  let i_run_ua = -1e6*$run_code0
end
if $oscillating = 1
  echo "i_run_ua = $&i_run_ua"
end

* Sleep: enable low and ibias removed, vdd on
alterparam copy_enable=0
alterparam copy_amplitude=0
alterparam ibias=0
reset
save i(vsupply)
tran 100p 100n
let charge = integ(i(vsupply))
let samples = length(time)
let start = mean(time lt 50n)*samples
let i_sleep_ua = -1e6*(charge[samples-1] - charge[start])/(time[samples-1] - time[start])
echo "i_sleep_ua = $&i_sleep_ua"

.endc
.end
