abelia_tank ramp: the whole circuit from a supply ramp, reset, then a 2-cycle search
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_vco.spice
.include analog/abelia_tank.spice
.include benches/kick.spice
.option num_threads=1
.model abelia_cal_model d_cosim simulation="$ROOT/build/cosim/abelia_cal_cosim.so"

* vdd rises from 0 in 500 ns with rst_n low; rst_n rises at 700 ns and enable 100 ns later
.param ramp=500n rst_at=700n enable_at=800n

* supply and bias
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd ibias 50u

* Every pin is driven from the ramping supply, as the radio's own logic would drive it,
* through 100 ohm with 100 ps edges
vref_unit ref_unit 0 pulse(0 1 5n 100p 100p 15.525n 31.25n)
vrst_unit rst_unit 0 pwl(0 0 {rst_at} 0 {rst_at+100p} 1)
venable_unit enable_unit 0 pwl(0 0 {enable_at} 0 {enable_at+100p} 1)
bref ref_drive 0 v = v(vdd)*v(ref_unit)
brst rst_drive 0 v = v(vdd)*v(rst_unit)
benable enable_drive 0 v = v(vdd)*v(enable_unit)
rref ref_drive ref_clk 100
rrst rst_drive rst_n 100
renable enable_drive enable 100

* window 2 and ratio 305 (binary 100110001)
ehigh pin_high 0 vdd 0 1
rwindow0 0 window0 100
rwindow1 pin_high window1 100
rwindow2 0 window2 100
rwindow3 0 window3 100
rwindow4 0 window4 100
rwindow5 0 window5 100
rwindow6 0 window6 100
rratio0 pin_high ratio0 100
rratio1 0 ratio1 100
rratio2 0 ratio2 100
rratio3 0 ratio3 100
rratio4 pin_high ratio4 100
rratio5 pin_high ratio5 100
rratio6 0 ratio6 100
rratio7 0 ratio7 100
rratio8 pin_high ratio8 100
rratio9 0 ratio9 100
rratio10 0 ratio10 100
rratio11 0 ratio11 100

xtank vdd 0 ibias ref_clk rst_n enable
+ window0 window1 window2 window3 window4 window5 window6
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 ratio7 ratio8 ratio9 ratio10 ratio11
+ out_p out_n div_out code0 code1 code2 code3 code4 done error
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 abelia_tank
cload_p out_p 0 50f
cload_n out_n 0 50f
cload_div div_out 0 20f

* start-up kick from the tank's thermal noise, for 3 ns after enable
xkick xtank.xvco.tank_p xtank.xvco.tank_n abelia_kick delay={enable_at}

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(error)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
+ v(xtank.xvco.tank_p) v(xtank.xvco.tank_n) @m.xtank.xvco.xtail.xout.msky130_fd_pr__nfet_01v8[id]
set xtrtol=7
tran 1n 1.9u 0 7p

* tail current over the first window and over the last, 200 to 260 ns and 760 to 820 ns
* after enable; the search's windows open about 190 ns after enable
let tail = @m.xtank.xvco.xtail.xout.msky130_fd_pr__nfet_01v8[id]
meas tran tail_first_window avg tail from=1000n to=1060n > /dev/null
meas tran tail_last_window avg tail from=1560n to=1620n > /dev/null
let tail_first_ma = tail_first_window*1e3
let tail_last_ma = tail_last_window*1e3
print tail_first_ma tail_last_ma

* swing from enable, for the start-up time
let swing = v(xtank.xvco.tank_p) - v(xtank.xvco.tank_n)
wrdata startup_code0.txt swing
.endc
.include benches/tank_measure.spice
.end
