abelia_tank search: the whole circuit from reset with a 2-cycle window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/abelia_vco.spice
.include analog/abelia_tank.spice
.include benches/kick.spice
.option num_threads=1
.model abelia_cal_model d_cosim simulation="$ROOT/build/cosim/abelia_cal_cosim.so"

* window 2, ratio 305 (2.44 GHz over 16 x 32 MHz, in 1/64)
.param window=2 ratio=305
.param rst_at=10n enable_at=120n

.include benches/tank_bench.spice

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(error)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
+ v(xtank.xvco.tank_p) v(xtank.xvco.tank_n)
set xtrtol=7
tran 10p 1.3u 0 7p
.endc
.include benches/tank_measure.spice
.end
