abelia_tail bypass: one-shot length, bypass time constant and charge injection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias 50u

* rst_n low until 300 ns, enable rising at 400 ns, both through 100 ohm
vrst rst_drive 0 pwl(0 0 300n 0 300.1n {vdd})
venable enable_drive 0 pwl(0 0 400n 0 400.1n {vdd})
rrst rst_drive rst_n 100
renable enable_drive enable 100

* tail pin held near its running voltage, buffer sinks on nbias
xtail ibias enable rst_n tail nbias vdd 0 abelia_tail
vtail tail 0 0.57
xsink sink nbias 0 0 sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=42
+ ad=61 as=67 pd=441 ps=483
vsink sink 0 0.5

* 50 fC onto the filtered gate at 100 ns, while rst_n holds the bypass closed
vkick kick 0 pwl(0 0 100n 0 100.1n 0.5)
ckick kick xtail.gate 100f

.control
save v(enable) v(rst_n) v(xtail.gate) v(ibias) v(xtail.bypass)
tran 50p 620n
let gate_error = v(xtail.gate) - v(ibias)
wrdata bypass.txt v(enable) v(rst_n) v(xtail.gate) gate_error v(xtail.bypass)
.endc
.end
