Tail mirror
===========

abelia_tail sets the core's current. A 50 uA reference diode (nfet_01v8, 15 um
at L 0.5) drives a 600 um output device at the same length through an RC
filter of about 200 kOhm and 4.4 pF (the MIM and the output gate), so the tail
carries 2.0 mA and the reference's noise is cut above about 170 kHz. The
buffer's sinks take their bias (nbias) from the diode through 2 kOhm, away from
the filter. Enable steers the output current between the core and a narrow
path to vdd, so the output device stays saturated whether the macro runs or
waits. The switch to the core is a 200 um nfet_01v8_lvt, which drops about
10 mV, because at ss_cold the core leaves the tail only about 25 mV of
saturation margin. A 3 pF MIM from the tail node to vss shunts the output device's noise at
twice the carrier (see ``phase_noise.rst``).

==========  =========  ===================================================
Port        Direction  Use
==========  =========  ===================================================
ibias       in         50 uA from the bench, the reference diode's node
enable      in         steers the tail current into the core and fires the
                       one-shot
rst_n       in         closes the filter bypass while low
tail        out        the pairs' sources
nbias       out        gate bias of the buffer's sinks
vdd, vss    supply
==========  =========  ===================================================

The filter bypass
-----------------

The filter's 0.9 us time constant is far too slow for what happens at enable.
The steering step and the start of the oscillation move the output device's
drain, and its gate-drain capacitance kicks the filtered gate by about 10 mV.
With the filter alone that kick stays for microseconds, and in the first cut
code 16 at tt ran 1% low for the first microsecond. So a switch across the
filter's resistor ties the gate to the diode while rst_n is low and for a fixed
time after enable rises. Once it opens, the gate keeps what the diode held.

The time after enable comes from a one-shot inside the cell. enable's buffer
charges a 20 by 20 um MIM (0.81 pF) through 163 um of res_high_po (about
150 kOhm), an inverter senses the node near half the supply, two more
inverters square its slow edge, and two NAND gates combine it with enable and
rst_n. A small nfet empties the capacitor as soon as enable falls, so even a
short low re-arms the one-shot. The RC sets about 90 ns at tt. The one-shot
must release before 150 ns after enable everywhere, since the settle bench
reads the gate then and the search's first window opens about 187 ns after
enable.

The switch sits at the diode's voltage, 0.77 V at ss_cold, with only 1.62 V on
its gate. An nfet_01v8 there is below threshold (the first cut's 4 um device
took 56 ns to settle the filter), and even an nfet_01v8_lvt at L 0.15 is only
50 mV over its body-affected threshold. We put an lvt device of 6 um at L 0.25
in a p-well of its own over deep n-well and tie the well to the diode node.
Without body effect it is 0.2 V over threshold at ss_cold. The well's junction
to the deep n-well is modelled as 35 fF on the diode node, because the kit's
pw2dn diode model stalls ngspice's transient.

When the switch opens, its channel and overlap charge lands on the 4.4 pF. A
first 6 um lvt switch at L 0.15 with no dummy moved the gate by 0.6 to 1.5 mV
from ss_cold to ff_hot. A slower gate edge does not help much here, because the
charge then flows into the diode and lifts it by i/gm at the moment the switch
opens. A dummy of 3.4 um, drain and source on the gate and driven by the
complement, takes the charge back. Its width was swept to centre the residue
over the corners, and the squared edge keeps the share that it cancels the
same at every corner.

Figures
-------

The figures come from the schematic of abelia_tail, in abelia_vco with the
drawn core and bank extracted where the settle bench needs them. The bypass
bench (``benches/bypass.sp``, abelia_tail alone with its pin held at 0.57 V and
the buffer's sinks on nbias) and the settle bench (``benches/settle.sp``,
abelia_vco from enable to 1 us) were run by ``make corners`` on commit 73881a5,
and at the crossings by ``make crossings`` on commit 2ac24b7.

The time constant is the 1/e time of the gate's return after a 50 fC kick with
the bypass closed. It includes the diode's 1/gm (about 1.2 kOhm), which no
switch can remove. The injection is the step in the gate's offset from the
diode node across the one-shot's release. The gate error is that offset
averaged from 150 to 160 ns after enable, and the drift is the frequency at 150
to 170 ns against 980 to 1000 ns.

================  =========  ========  ==========  =========  ===============  ===============
Corner            One-shot   tau (ns)  One-shot /  Injection  Gate error at    Drift to 1 us
                  (ns)                 tau         (mV)       150 ns (mV),     (%), codes 0
                                                              codes 0 and 31   and 31
================  =========  ========  ==========  =========  ===============  ===============
tt                89.8       6.97      12.9        -0.001     +0.009, +0.052   -0.011, -0.002
ss_cold           103.7      8.32      12.5        +0.072     +0.059, +0.101   -0.037, -0.003
ff_hot            74.2       6.70      11.1        -0.031     -0.019, +0.004   -0.001, -0.000
ff_hot, 1.62 V    79.2       7.59      10.4        +0.054     +0.068, +0.101   -0.006, -0.003
ss_cold, 1.98 V   100.9      6.28      16.1        -0.074     -0.015, +0.025   -0.025, -0.001
ss_cold_lowrc     62.2       7.28      8.6         +0.110     +0.145, +0.189   +0.001, -0.009
ff_hot_highrc     125.9      7.74      16.3        -0.036     -0.058, -0.044   -0.023, +0.001
================  =========  ========  ==========  =========  ===============  ===============

The project's rows hold these at every corner: ``tail_settle`` (gate error at
most 0.5 mV), ``tail_bypass_release`` (one-shot at most 150 ns),
``tail_bypass_tau`` (at most 10 ns) and ``tail_bypass_length`` (one-shot at
least five time constants). The one-shot spans 62 to 126 ns, because the RC
moves by about -27% to +30% over the R and C corners and temperature, and it
stays at least 8.6 time constants long.

The frequency drift at code 0 first came from the bank, not the tail. At code
0 every unit is off and biased from the bank's off-state tap, which starts from
0 V at enable and was 90 mV short of its final value 150 ns later, and the
drift to 1 us at ss_cold was 0.17%. With the tap's divider at 4 kOhm and wider
pass gates for bits 3 and 4 it is 0.04% or less everywhere (``failures.rst``).

The tail capacitor
------------------

The capacitor is a 39 by 39 um MIM (3.1 pF). At 2 f0 the pairs' sources
present about 25 - j5 ohm, and the capacitor lets 0.30 of the output device's
noise current into them, where the mirror's own output capacitance alone let
0.81 through. It raises code 0 by about 0.7% and code 31 by 0.02% at tt, and it
slows start-up a little, because the mirror first discharges it. The startup
bench at ss_cold reads 3.23 ns to 600 mV at code 0 and 4.98 ns at code 31
(1.82 and 3.30 ns in the first cut's run), against 100 ns. Over the last 20 ns
of that record the half-cycle peaks spread by 0.32% and 0.45% of their mean.
In the settle bench's 1 us records the envelope rises smoothly to its final
value within about 40 ns and then stays within 0.3%, so there is no
squegging. The ``startup_envelope`` row holds the spread to 2% at every
corner.

Reading the oscillator after the bypass
---------------------------------------

Every bench that reads frequency, amplitude or power does so from 150 ns after
enable, once the one-shot has released at every corner. Start-up is still
timed from enable.

===========  ============================================
Bench        Read
===========  ============================================
span         40 periods from 150 ns, codes 0 and 31
carries      codes stepped in one run a sample
noise        150 to 158 ns after enable
power        supply current from 150 to 250 ns
clock_input  swing and frequency from 250 ns
settle       gate at 150 ns, frequency to 1 us
bypass       abelia_tail alone
===========  ============================================

The carries bench runs each mismatch sample as one transient. Code 7 is read
from 150 ns after enable, and the code pins then step to 8, 15, 16, 23 and 24.
A step that switches bank units off has the bank's off-state tap recharge
their switch nodes, so codes 8, 16 and 24 are read 40 ns after their steps; the
steps to 15 and 23 only switch units on and are read after 12 ns. Against six
separate runs, each from enable and read at 150 ns (run once outside CI at tt
without mismatch, before the 7 ps maximum step), the stepped run read every
step within 1.1 MHz.

=========  ===================  =============
Step       Separate runs (MHz)  Stepped (MHz)
=========  ===================  =============
7 to 8     25.6                 26.7
15 to 16   20.3                 20.9
23 to 24   16.9                 16.8
=========  ===================  =============

The stepped sample is 430 ns of simulated time.
