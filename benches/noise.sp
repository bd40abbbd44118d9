abelia_vco testbench: Leeson phase-noise estimate at codes 0, 16 and 31
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_coil.spice
.include analog/abelia_core.spice
.include analog/abelia_tail.spice
.include analog/abelia_bank.spice
.include analog/abelia_buffer.spice
.include analog/abelia_clock_input.spice
.include analog/abelia_divider.spice
.include analog/abelia_vco.spice
.include benches/kick.spice

* KLU gives wrong .noise results, so the sparse solver is forced
.option num_threads=1
.option sparse

* Code under test, set by alterparam below
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 50u

* Control pins through 100 ohm with 100 ps edges
* rst_n is high in the operating point, which stands for the 100 ns wait before enable.
* enable is low at the start of the transient and high (its dc value) in the small-signal runs.
vrst rst_drive vss {vdd}
venable enable_drive vss dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
rrst rst_drive rst_n 100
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

* start-up kick from the tank's thermal noise, for 3 ns after enable
xkick xvco.tank_p xvco.tank_n abelia_kick delay=2n

* Test currents into the tank, differential for .ac and .noise, common mode for the
* share of the tail's current that returns through the pmos pair
iprobe xvco.tank_n xvco.tank_p dc 0 ac 1
iprobe_p vss xvco.tank_p dc 0 ac 0
iprobe_n vss xvco.tank_n dc 0 ac 0

* Core fixture at the tank's operating point
* Drains and tail are held at the voltages read from the vco's operating point.
* tank_p alone is driven first, so the admittance matrix gives both the differential
* admittance and the output conductance of the pairs. Both drains are driven later,
* and the drain current less the tail current is what the pmos pair draws.
vcore_p core_p vss dc 1.2 ac 1
vcore_n core_n vss dc 1.2 ac 0
vcore_tail core_tail vss dc 0.6
xcore_fixture core_p core_n core_tail vdd vss abelia_core
hcore_p sense_core_p vss vcore_p 1
hcore_n sense_core_n vss vcore_n 1

* Tail fixtures
* The tail's noise reaches the pairs as a Norton source: the short-circuit noise current of the
* tail pin, divided between the pin's own impedance (the tail capacitor among it) and the pairs'
* sources. The first fixture holds its tail pin with a source, which reads the short-circuit
* noise and, from an ac current on the reference well below the gate filter's corner, g_m of
* the output device. The second feeds a core fixture of its own through a 0 V sense source,
* drains at the tank's DC, and a test current into its tail pin gives the share that goes on
* into the pairs. A noise run on the second alone would also count the pairs' own noise, which
* circulates through the tail capacitor.
itail_held_ref vdd tail_held_ibias dc 50u ac 1u
xtail_held tail_held_ibias tail_enable tail_enable tail_held_out tail_held_nbias vdd vss abelia_tail
vtail_held tail_held_out vss dc 0.6
htail tail_sense vss vtail_held 1

itail_ref vdd tail_ibias dc 50u
xtail_fixture tail_ibias tail_enable tail_enable tail_out tail_nbias vdd vss abelia_tail
itail_test vss tail_out dc 0 ac 1
vtail_sense tail_out tail_core dc 0
xtail_core tail_core_p tail_core_n tail_core vdd vss abelia_core
vtail_core_p tail_core_p vss dc 1.2
vtail_core_n tail_core_n vss dc 1.2

vtail_enable tail_enable_drive vss {vdd}
rtail_enable tail_enable_drive tail_enable 100

* Thermal-noise checks: one poly resistor and the coil with port b grounded
xpoly poly vss vss sky130_fd_pr__res_high_po w=0.35 l=20
ipoly vss poly dc 0 ac 1
xcoil_fixture coil_a vss vss abelia_coil
icoil vss coil_a dc 0 ac 1

* Simulation temperature, for kT in the post script
btemperature temperature vss v = temper

.control
set window_start = 152e-9

foreach code 0 16 31
  destroy all
  alterparam code = $code
  reset

  * Frequency and amplitude from the running oscillator, 150 ns after enable
  * The tail filter's bypass has released by then at every corner (settle bench).
  * The measures are sent to /dev/null so that their lines are not taken as figures.
  save v(xvco.tank_p) v(xvco.tank_n)
  tran 10p 160n 0 7p
  let swing = v(xvco.tank_p) - v(xvco.tank_n)
  meas tran edge_first when swing=0 rise=1 td=$window_start > /dev/null
  meas tran edge_last when swing=0 rise=15 td=$window_start > /dev/null
  let f_ac = 14/(edge_last - edge_first)
  set f_ac = "$&f_ac"
  let f_low = 0.99*f_ac
  let f_high = 1.01*f_ac
  let f_tail = 2*f_ac
  set f_low = "$&f_low"
  set f_high = "$&f_high"
  set f_tail = "$&f_tail"
  wrdata noise_code{$code}_tran.txt swing

  * Balanced operating point, copied onto the fixtures
  save v(xvco.tail) v(temperature) v(tail_held_nbias) v(poly) v(coil_a)
  save i(vcore_p) i(vcore_n) i(vcore_tail) i(vtail_held) i(vtail_sense) v(tail_core) onoise_spectrum
  op
  let tank_dc = v(xvco.tank_p)
  let tail_dc = v(xvco.tail)
  set tail_dc = "$&tail_dc"
  let temperature_c = v(temperature)
  set temperature_c = "$&temperature_c"
  alter vcore_p dc = $&tank_dc
  alter vcore_n dc = $&tank_dc
  alter vcore_tail dc = $&tail_dc
  alter vtail_held dc = $&tail_dc
  alter vtail_core_p dc = $&tank_dc
  alter vtail_core_n dc = $&tank_dc

  * The tail fixture's own tail, which its core sets, is checked against the vco's
  op
  let value = v(tail_core)
  set tail_fixture_dc = "$&value"

  * Admittances at 0.99, 1 and 1.01 times the oscillation frequency
  ac lin 3 $f_low $f_high
  let y_total = 1/(v(xvco.tank_p) - v(xvco.tank_n))
  let y11 = -i(vcore_p)
  let y21 = -i(vcore_n)
  let value = real(y_total[1])
  set y_total_re = "$&value"
  let value = imag(y_total[0])
  set y_total_im_low = "$&value"
  let value = imag(y_total[1])
  set y_total_im = "$&value"
  let value = imag(y_total[2])
  set y_total_im_high = "$&value"
  let value = real(y11[1])
  set y11_re = "$&value"
  let value = imag(y11[1])
  set y11_im = "$&value"
  let value = real(y21[1])
  set y21_re = "$&value"
  let value = imag(y21[1])
  set y21_im = "$&value"

  * Output device g_m, well below the gate filter's corner
  ac lin 1 1e3 1e3
  let value = real(i(vtail_held)/v(tail_held_nbias))
  set gm_tail = "$&value"

  * Noise at the tank port, from the core alone, and from the tail at twice the carrier
  noise v(xvco.tank_p, xvco.tank_n) iprobe lin 1 $f_ac $f_ac
  let value = onoise_spectrum
  set noise_tank = "$&value"
  noise v(sense_core_n, sense_core_p) vcore_p lin 1 $f_ac $f_ac
  let value = onoise_spectrum
  set noise_core = "$&value"
  noise v(tail_sense) itail_held_ref lin 1 $f_tail $f_tail
  let value = onoise_spectrum
  set noise_tail = "$&value"

  * Common-mode admittance of the tank and of the pmos pair at twice the carrier, and the
  * share of the tail's current that goes on into the pairs
  alter iprobe ac = 0
  alter iprobe_p ac = 0.5
  alter iprobe_n ac = 0.5
  alter vcore_n ac = 1
  ac lin 1 $f_tail $f_tail
  let y_cm = 2/(v(xvco.tank_p) + v(xvco.tank_n))
  let y_pmos = -i(vcore_p) - i(vcore_n) - i(vcore_tail)
  let value = real(y_cm)
  set y_cm_re = "$&value"
  let value = imag(y_cm)
  set y_cm_im = "$&value"
  let value = real(y_pmos)
  set y_pmos_re = "$&value"
  let value = imag(y_pmos)
  set y_pmos_im = "$&value"
  let value = real(i(vtail_sense))
  set tail_share_re = "$&value"
  let value = imag(i(vtail_sense))
  set tail_share_im = "$&value"

  echo "f_ac $f_ac" > noise_code{$code}.txt
  echo "window_start $window_start" >> noise_code{$code}.txt
  echo "temperature_c $temperature_c" >> noise_code{$code}.txt
  echo "f_low $f_low" >> noise_code{$code}.txt
  echo "f_high $f_high" >> noise_code{$code}.txt
  echo "y_total_re $y_total_re" >> noise_code{$code}.txt
  echo "y_total_im_low $y_total_im_low" >> noise_code{$code}.txt
  echo "y_total_im $y_total_im" >> noise_code{$code}.txt
  echo "y_total_im_high $y_total_im_high" >> noise_code{$code}.txt
  echo "y11_re $y11_re" >> noise_code{$code}.txt
  echo "y11_im $y11_im" >> noise_code{$code}.txt
  echo "y21_re $y21_re" >> noise_code{$code}.txt
  echo "y21_im $y21_im" >> noise_code{$code}.txt
  echo "gm_tail $gm_tail" >> noise_code{$code}.txt
  echo "noise_tank $noise_tank" >> noise_code{$code}.txt
  echo "noise_core $noise_core" >> noise_code{$code}.txt
  echo "noise_tail $noise_tail" >> noise_code{$code}.txt
  echo "y_cm_re $y_cm_re" >> noise_code{$code}.txt
  echo "y_cm_im $y_cm_im" >> noise_code{$code}.txt
  echo "y_pmos_re $y_pmos_re" >> noise_code{$code}.txt
  echo "y_pmos_im $y_pmos_im" >> noise_code{$code}.txt
  echo "tail_share_re $tail_share_re" >> noise_code{$code}.txt
  echo "tail_share_im $tail_share_im" >> noise_code{$code}.txt
  echo "tail_dc $tail_dc" >> noise_code{$code}.txt
  echo "tail_fixture_dc $tail_fixture_dc" >> noise_code{$code}.txt
end

* Resistor noise checks, once a corner
destroy all
op
let value = v(temperature)
set temperature_c = "$&value"
ac lin 1 1e6 1e6
let value = real(v(poly))
set z_poly = "$&value"
noise v(poly) ipoly lin 1 1e6 1e6
let value = onoise_spectrum
set noise_poly = "$&value"
ac lin 1 2.44e9 2.44e9
let value = real(v(coil_a))
set z_coil = "$&value"
noise v(coil_a) icoil lin 1 2.44e9 2.44e9
let value = onoise_spectrum
set noise_coil = "$&value"
echo "temperature_c $temperature_c" > noise_checks.txt
echo "z_poly $z_poly" >> noise_checks.txt
echo "noise_poly $noise_poly" >> noise_checks.txt
echo "z_coil $z_coil" >> noise_checks.txt
echo "noise_coil $noise_coil" >> noise_checks.txt
.endc
.end
