abelia_tank selfcal: the whole circuit from reset with the 64-cycle window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_vco.spice
.include analog/abelia_tank.spice
.include benches/kick.spice
* KLU in place of the default sparse solver: at tt the same five counts, code and final frequency
* (to 10 digits) in 13% less time: 44.9 against 51.5 minutes of one core, run side by side
.option num_threads=1
.option klu
.model abelia_cal_model d_cosim simulation="$ROOT/build/cosim/abelia_cal_cosim.so"

* window 64, ratio 305 (2.44 GHz over 16 x 32 MHz, in 1/64)
.param window=64 ratio=305
.param rst_at=10n enable_at=120n

.include benches/tank_bench.spice

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(error)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
+ v(xtank.xvco.tank_p) v(xtank.xvco.tank_n)
set xtrtol=7
tran 1n 11u 0 7p
.endc
.include benches/tank_measure.spice
.end
