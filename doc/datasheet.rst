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
running      enable high, ibias on                7.69 mW at tt (code 0; 7.56 mW at code 31)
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
commit bb32701 on 2026-12-26, which ended SIGNOFF PASS for both
``signoff/abelia.toml`` and ``signoff/abelia_layout.toml``. "Extracted" means
the drawn core and bank simulated from their extracted netlists: Magic's wiring
capacitance, reduced by ``layout/reduce_extracted.py``, with the layout
script's estimate of the contact, via and bus resistance of the tank path
lumped in (``doc/layout.rst``), and the coil, tail, buffer, clock input and
divider as schematics; signoff's own report calls such a run "on the
schematic" because some of its blocks are. "Extracted (layout)" means Magic's
own netlist of the core and bank, without the resistance estimate, in the
layout configuration. The bench column names the bench that printed the
figure.

============================================  ================  ==========  ==========  ==========  ==============  ===========
Row                                           Limit             tt          ss_cold     ff_hot      Source          Bench
============================================  ================  ==========  ==========  ==========  ==============  ===========
coil_q                                        >= 7              8.04                                coil model      coil
span_top                                      >= 2.60 GHz       2.6982      2.6914      2.6934      extracted       span
span_bottom                                   <= 2.30 GHz       2.1291      2.0577      2.1915      extracted       span
span_top                                      >= 2.60 GHz       2.7008      2.6928      2.6975      extracted       span
                                                                                                    (layout)
span_bottom                                   <= 2.30 GHz       2.1295      2.0572      2.1925      extracted       span
                                                                                                    (layout)
carries_monotonic (worst of 30 samples)       >= 0 MHz          14.74                               extracted       carries
calibrated_frequency                          <= 50 MHz         8.72        11.72       21.98       model and       calibrate
                                                                (code 11)   (code 9)    (code 12)   extracted
window_counts                                 <= 1 edge         0.706       0.748       0.905       extracted and   search
                                                                                                    model
window_decisions                              0                 0           0           0           extracted       search
calibrated_frequency_from_reset               <= 50 MHz         8.58                                extracted       selfcal
                                                                (code 11)
phase_noise (worst of codes 0, 16, 31)        <= -108 dBc/Hz    -117.54     -119.95     -115.51     extracted,      noise
                                                                                                    estimate
phase_noise_stretch                           <= -114 dBc/Hz    -117.54                             extracted,      noise
                                                                                                    estimate
startup_code0                                 <= 100 ns                     4.18                    extracted       startup
startup_code31                                <= 100 ns                     6.19                    extracted       startup
power                                         <= 13 mW          7.69                                extracted       power
power_stretch                                 <= 8 mW           7.69                                extracted       power
model_agreement                               <= 0.5 %          0.195       0.198       0.093       model and       model
                                                                                                    extracted
clock_input_stability                         >= 60 deg         87.7        78.4        93.2        schematic       clock_input
clock_input_startup                           <= 125 ns         17.9        29.2        16.9        extracted       clock_input
logic_bench                                   0                 0                                   RTL and model   logic
logic_reset                                   0                 0                                   RTL, Icarus     logic
flow_routing                                  0                 0                                   OpenROAD        flow
flow_setup_slow                               >= 0 ns           1.078                               OpenROAD        flow
flow_hold_slow                                >= 0 ns           0.525                               OpenROAD        flow
flow_setup_fast                               >= 0 ns           3.811                               OpenROAD        flow
flow_hold_fast                                >= 0 ns           0.140                               OpenROAD        flow
============================================  ================  ==========  ==========  ==========  ==============  ===========

Beside calibrated_frequency, the model bench of the same run prints how far the
search can land from any target, not only from 2.44 GHz. It runs the model's
own 64-cycle search for every target of the model's band, in steps of about
2 MHz (four reference periods between two ratio steps, ``doc/logic.rst``):

============================================  ==========  ==========  ==========  ==============  ===========
Figure                                        tt          ss_cold     ff_hot      Source          Bench
============================================  ==========  ==========  ==========  ==============  ===========
one code step near 2.44 GHz                   19.4 MHz    22.8 MHz    16.3 MHz    model           model
worst search error, every target of the band  30.9 MHz    33.9 MHz    26.9 MHz    model           model
worst search error, targets 2.30 to 2.60 GHz  29.6 MHz    33.2 MHz    26.9 MHz    model           model
============================================  ==========  ==========  ==========  ==============  ===========

The project's own rows:

============================================  ================  ==========  ==========  ==========  ==============  ===========
Row                                           Limit             tt          ss_cold     ff_hot      Source          Bench
============================================  ================  ==========  ==========  ==========  ==============  ===========
tail_headroom                                 >= 0 mV                       25.3                    extracted       startup
tail_settle                                   <= 0.5 mV         0.053       0.076       0.019       extracted       settle
tail_bypass_tau                               <= 10 ns          6.97        8.32        6.70        schematic       bypass
tail_bypass_release                           <= 150 ns         89.8        103.7       74.2        schematic       bypass
tail_bypass_length                            >= 5              12.9        12.5        11.1        schematic       bypass
startup_envelope                              <= 2 %            0.34        0.40        0.38        extracted       startup
bank_switch_stress                            <= 1.95 V         1.51        1.37        1.64        extracted       bank
bank_off_capacitance                          <= 375 fF         343.4       365.1       321.0       extracted       bank
bank_q (with the series estimate)             >= 40             49.9        43.5        53.3        extracted       bank
model_bank_weights                            <= 1 %            0.139       0.094       0.158       model fit       calibrate
divider_ratio                                 16                16          16          16          schematic       divider
divider_top_speed                             1                 1           1           1           schematic       divider
power_down_current                            <= 10 uA          0.062       0.0002      5.6         extracted       clock_input
core_tank_balance                             <= 1 %            0.265                               extracted       tank_balance
                                                                                                    (layout)
bank_tank_balance                             <= 1 %            0.429                               extracted       tank_balance
                                                                                                    (layout)
============================================  ================  ==========  ==========  ==========  ==============  ===========

The bank's Q at code 31 reads 39.1 at the ff_hot_highrc crossing (``make
crossings``, ``doc/corners.rst``), under the project's 40; it stands in
``signoff/pending``. Without the series estimate the bank bench reads 63.6,
55.9 and 66.1 at the three corners (``make capacitance-only`` on commit da82780).

The model's error at each code, in % of the transistor frequency (model
bench, same run):

=======  ========  ========  ========
Code     tt        ss_cold   ff_hot
=======  ========  ========  ========
0        -0.195    -0.198    -0.093
8        -0.178    -0.157    -0.074
16       -0.173    -0.119    -0.061
24       -0.179    -0.107    -0.050
31       -0.187    -0.118    -0.044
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
