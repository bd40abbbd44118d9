abelia-tank datasheet
=====================

abelia-tank is a self-calibrating 2.44 GHz LC VCO hard macro in SKY130 for the
radio of a wireless microcontroller. A complementary cross-coupled core
(nfet_01v8_lvt and pfet_01v8_lvt pairs) drives a 3.73 nH spiral coil and a
5-bit binary bank of MIM capacitors. A tail mirror with an RC filter sets the
core's 2 mA, a differential source-follower buffer drives the radio, and behind
it a self-biased inverter clocks a TSPC divide-by-16. At power-up a
successive-approximation search counts the divided clock against the 32 MHz
reference and sets the bank code, so the oscillator lands within 50 MHz of
2.44 GHz at every corner. The coil is a physical model (Greenhouse summation
and the Yue–Wong pi model), written as a lumped subcircuit; it is not drawn.
The core and the bank are drawn and every figure below that involves them
comes from their extracted netlists: Magic's wiring capacitance, with the
layout script's estimate of the contact, via and bus resistance of the tank
path lumped in (``doc/layout.rst``).

Pins
----

==================================  =========  ==============================================================
Pin                                 Direction  Function
==================================  =========  ==============================================================
vdd, vss                            supply     1.62 to 1.98 V, one domain for analog and logic
ibias                               in         50 uA sourced into the pin; removing it powers the macro down
ref_clk                             in         32 MHz reference
rst_n                               in         asynchronous reset of the search, active low; bypasses the
                                               tail filter's resistor while low
enable                              in         starts the oscillator and, 4 reference cycles later, the search
window[6:0]                         in         counting window in reference cycles, 64 in the product, 0 is
                                               refused (error)
ratio[11:0]                         in         target frequency over 16 x f_ref, in 1/64; 305 for 2.44 GHz
out_p, out_n                        out        buffered differential output, for 50 fF a side
div_out                             out        oscillator over 16
code[4:0], done, error, count[9:0]  out        code in use, end of search, failed search, last window's count
==================================  =========  ==============================================================

Operating conditions
--------------------

=====================  ====================================
Condition              Range
=====================  ====================================
Supply                 1.62 to 1.98 V
Temperature            -40 to 85 C
Bias current           50 uA into ibias
Reference              32 MHz on ref_clk
Output load            50 fF on each of out_p and out_n
=====================  ====================================

The corners of every figure below are tt (typical, 1.8 V, 27 C), ss_cold
(slow, 1.62 V, -40 C, high R and C) and ff_hot (fast, 1.98 V, 85 C, low R and
C).

Modes
-----

===========  ===================================  ==========================================
Mode         Pins                                 Supply
===========  ===================================  ==========================================
running      enable high, ibias on                7.69 mW at tt (code 0; 7.54 mW at code 31)
                                                  from the transistors, plus about 0.43 mW of
                                                  calibration logic (flow estimate)
standby      enable low, ibias on                 2.06 mA at tt; the tail current is parked in
                                                  a dummy path, so the oscillator restarts in
                                                  a few ns
power-down   enable low, ibias removed            0.062 uA at tt, 0.0002 uA at ss_cold,
                                                  5.6 uA at ff_hot (leakage)
===========  ===================================  ==========================================

Power up with vdd and ibias on and rst_n low, then raise rst_n, then enable at
least 100 ns later. Enable closes the tail filter's bypass for about 90 ns, so
the bias settles before the first window opens. The search then waits 4
reference cycles and tries each bit from 4 down to 0: one cycle to settle,
`window` cycles of counting, two cycles for the count to cross back. With the
64-cycle window it takes 339 reference cycles (10.6 us) and the code holds
until enable falls. A target outside the band ends at code 0 or 31 with done
high. A window of 0, or a window that counts no edge, stops the search with
error high and done low. One count edge at 64 cycles is 8 MHz of oscillator
frequency, and a count equal to the target keeps the lower code, so the search
can land up to one code step plus one count edge above its target. One code
step near 2.44 GHz is about 19 MHz at tt (table below).

Performance
-----------

Every figure below comes from CI's run of ``make test`` on a clean clone of
commit a749d50 on 2026-12-26, which ended SIGNOFF PASS for both
``signoff/abelia.toml`` and ``signoff/abelia_layout.toml``. "Extracted" means
the drawn core and bank simulated from their extracted netlists (capacitance
only, reduced by ``layout/reduce_extracted.py``) with the coil, tail, buffer,
clock input and divider as schematics; signoff's own report calls such a run
"on the schematic" because some of its blocks are. The bench column names the
bench that printed the figure.

============================================  ================  ==========  ==========  ==========  ==============  ===========
Row                                           Limit             tt          ss_cold     ff_hot      Source          Bench
============================================  ================  ==========  ==========  ==========  ==============  ===========
coil_q                                        >= 7              8.04                                coil model      coil
span_top                                      >= 2.60 GHz       2.7038      2.7017      2.6951      extracted       span
span_bottom                                   <= 2.30 GHz       2.0488      1.9760      2.1139      extracted       span
carries_monotonic                             >= 0 MHz          16.43                               extracted       carries
calibrated_frequency                          <= 50 MHz         14.26       31.97       20.06       model and       calibrate
                                                                (code 9)    (code 7)    (code 10)   extracted
window_counts                                 <= 1 edge         0.517       0.770       0.474       extracted and   search
                                                                                                    model
window_decisions                              0                 0           0           0           extracted       search
calibrated_frequency_from_reset               <= 50 MHz         14.29                               extracted       selfcal
                                                                (code 9)
phase_noise (worst of codes 0, 16, 31)        <= -108 dBc/Hz    -118.00     -120.35     -116.03     extracted,      noise
                                                                                                    estimate
phase_noise_stretch                           <= -114 dBc/Hz    -118.00                             extracted,      noise
                                                                                                    estimate
startup_code0                                 <= 100 ns                     3.80                    extracted       startup
startup_code31                                <= 100 ns                     5.89                    extracted       startup
power                                         <= 13 mW          7.69                                extracted       power
power_stretch                                 <= 8 mW           7.69                                extracted       power
model_agreement                               <= 0.5 %          0.203       0.113       0.075       model and       model
                                                                                                    extracted
clock_input_stability                         >= 60 deg         87.7        78.4        93.2        schematic       clock_input
clock_input_startup                           <= 125 ns         18.1        29.4        17.0        extracted       clock_input
logic_bench                                   0                 0                                   RTL and model   logic
logic_reset                                   0                 0                                   RTL, Icarus     logic
flow_routing                                  0                 0                                   OpenROAD        flow
flow_setup_slow                               >= 0 ns           1.078                               OpenROAD        flow
flow_hold_slow                                >= 0 ns           0.525                               OpenROAD        flow
flow_setup_fast                               >= 0 ns           3.811                               OpenROAD        flow
flow_hold_fast                                >= 0 ns           0.140                               OpenROAD        flow
============================================  ================  ==========  ==========  ==========  ==============  ===========

The project's own rows:

============================================  ================  ==========  ==========  ==========  ==============  ===========
Row                                           Limit             tt          ss_cold     ff_hot      Source          Bench
============================================  ================  ==========  ==========  ==========  ==============  ===========
tail_headroom                                 >= 0 mV                       25.3                    extracted       startup
tail_settle                                   <= 0.5 mV         0.052       0.101       0.019       extracted       settle
tail_bypass_tau                               <= 10 ns          6.97        8.32        6.70        schematic       bypass
tail_bypass_release                           <= 150 ns         89.8        103.7       74.2        schematic       bypass
tail_bypass_length                            >= 5              12.9        12.5        11.1        schematic       bypass
startup_envelope                              <= 2 %            0.37        0.43        0.37        extracted       startup
bank_switch_stress                            <= 1.95 V         1.55        1.40        1.68        extracted       bank
bank_off_capacitance                          <= 375 fF         340.3       359.5       320.3       extracted       bank
bank_q                                        >= 40             54.8        48.4        56.7        extracted       bank
model_bank_weights                            <= 1 %            0.087       0.060       0.098       model fit       model (1)
divider_ratio                                 16                16          16          16          schematic       divider
divider_top_speed                             1                 1           1           1           schematic       divider
power_down_current                            <= 10 uA          0.062       0.0002      5.6         extracted       clock_input
============================================  ================  ==========  ==========  ==========  ==============  ===========

(1) The row now reads the calibrate bench's fit, the same fit, which gave the
same 0.06% at ss_cold (``signoff sim signoff/abelia.toml calibrate --corner
ss_cold``).

The model's error at each code, in % of the transistor frequency (model
bench, same run):

=======  ========  ========  ========
Code     tt        ss_cold   ff_hot
=======  ========  ========  ========
0        -0.042    -0.022    +0.020
8        -0.100    -0.050    -0.026
16       -0.141    -0.053    -0.053
24       -0.175    -0.077    -0.066
31       -0.203    -0.113    -0.075
=======  ========  ========  ========

The power row is the transistors' figure. The calibration logic adds about
0.43 mW at tt by the flow's estimate (OpenSTA's report_power during a counting
window, ``doc/flow.rst``), so the macro draws about 8.1 mW while it
calibrates, above the 8 mW stretch. After done rises the edge counter's
synchroniser is still clocked by the divided clock, so the logic's share does
not fall to zero.

Curves
------

.. figure:: datasheet_frequency.png

   Frequency against code at the three corners, the model's curve and the
   transistor points at codes 0, 8, 16, 24 and 31 (model bench, extracted core
   and bank).

.. figure:: datasheet_phase_noise.png

   Phase noise at tt at codes 0, 16 and 31, Leeson's estimate from the noise
   bench's .noise, tank Q and swing. The estimate has no flicker corner.

.. figure:: datasheet_startup.png

   Differential swing after enable at ss_cold, codes 0 and 31 (startup bench).
   The dashed lines are the 600 mV of the start-up rows.

.. figure:: abelia_core.png

   abelia_core as drawn (``make pictures``).

.. figure:: abelia_bank.png

   abelia_bank as drawn: 31 units and a spare in a 4 by 8 array inside a ring
   of dummies, with the bit drivers beside it.

`make datasheet` reruns the model bench at the three corners, the noise bench
at tt and the startup bench at ss_cold, and redraws the three curves.

What is not characterised
-------------------------

These were not simulated or measured, and a radio designer should not take
them from this datasheet:

- supply pushing and temperature drift of a calibrated code: the code holds
  until enable falls, so the radio must recalibrate (lower and raise enable)
  after a large change of temperature or supply;
- phase noise below about 100 kHz offset (no flicker corner in the estimate),
  and any noise from a transient noise simulation, since the kit's devices are
  silent in ngspice transient analysis;
- output swing, harmonic content and load pulling at out_p and out_n, beyond
  the 50 fF load that every bench applies;
- mismatch of anything but the carries (30 samples at tt); the calibration is
  shown on nominal devices only;
- the coil as silicon: its inductance and Q come from the coil model with an
  estimated substrate, not from an electromagnetic solver or a drawn coil;
- electromigration, ageing and ESD.

A fine-tune varactor and a PLL around the VCO are not part of this macro.
