Corners, crossings and mismatch
===============================

The macro is signed off at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The
specification's ranges also allow the crossings below, which we run once
outside CI with each block's shortest bench. Every figure on this page comes
from the extracted core and bank (capacitance only, through
``layout/reduce_extracted.py``) with the other blocks as schematics, unless a
line says otherwise.

========================  =======  ======  =====  =====================
Crossing                  Process  Supply  Temp.  R and C
========================  =======  ======  =====  =====================
ff_hot at 1.62 V          ff       1.62 V  85 C   low
ss_cold at 1.98 V         ss       1.98 V  -40 C  high
ss_cold_lowrc             ss       1.62 V  -40 C  low
ff_hot_highrc             ff       1.98 V  85 C   high
========================  =======  ======  =====  =====================

The supply crossings reuse the corners of ``signoff/abelia.toml`` with
``--at vdd=...``. The passive crossings are corners of their own in
``benches/crossings.toml``, which is used only for these runs.

Band
----

The band has to keep 30 MHz inside 2.30 to 2.60 GHz at both passive crossings,
settled and extracted. The passive crossings pull the two ends apart from the
corners: fast transistors with high R and C give the lowest code 0, and slow
transistors with low R and C the highest code 31.

The first cut read 2.2608 GHz at code 31 (ss_cold_lowrc) and 2.6325 GHz at
code 0 (ff_hot_highrc), on the schematic before the tail filter had settled.
The bank unit then went from 4.8 to 5.2 um with an 18 um switch and the pmos
pair from 320 to 280 um. With the filter's bypass held closed (rst_n low) to
stand for the settled state, on the schematic with estimated wire loads, run
by hand in plain ngspice from a copy of the span deck:

==============  ==========  ===========
Corner          code 0      code 31
==============  ==========  ===========
tt              2.7912 GHz  2.1203 GHz
ss_cold         2.8050 GHz  2.0518 GHz
ff_hot          2.7538 GHz  2.1641 GHz
ss_cold_lowrc   2.8519 GHz  2.2195 GHz
ff_hot_highrc   2.7180 GHz  2.0037 GHz
==============  ==========  ===========

The drawn core and bank then brought code 0 at tt down to 2.477 GHz (settled,
same run style), about 260 fF more fixed capacitance than the schematic
estimates (see ``failures.rst``). The core pairs were cut to 100 and 180 um,
the bank unit became 5.4 um with a 19.5 um switch, and the tail's steering
switch was doubled to give back the headroom. The final figures, from
``make crossings`` and from ``signoff run signoff/abelia_layout.toml`` on
commit 2ac24b7 (the span bench reads 150 ns after enable, once the one-shot has
released the filter):

==============  ==========  ===========  ============================
Corner          code 0      code 31      margin (top, bottom)
==============  ==========  ===========  ============================
tt              2.7056 GHz  2.0482 GHz   106, 252 MHz
ss_cold         2.7016 GHz  1.9756 GHz   102, 324 MHz
ff_hot          2.6983 GHz  2.1129 GHz   98, 187 MHz
ff_hot, 1.62 V  2.6939 GHz  2.1156 GHz   94, 184 MHz
ss_cold, 1.98 V 2.6980 GHz  1.9711 GHz   98, 329 MHz
ss_cold_lowrc   2.7330 GHz  2.1430 GHz   133, 157 MHz
ff_hot_highrc   2.6678 GHz  1.9478 GHz   68, 352 MHz
==============  ==========  ===========  ============================

The first three rows are the layout configuration's, which simulates Magic's
full netlist. The crossings simulate the reduced netlist, which reads within
3.2 MHz of Magic's at the three corners.

Unit and slice extraction
-------------------------

Before the full cells, one bank unit and one ABBA group of each pair were drawn
and extracted with Magic (``layout/draw_core.py --probe``, capacitance only).
The figures are in ``layout.rst``. The core slice gave 0.40 fF between tank_p
and tank_n per pmos finger and 0.23 fF per nmos finger, and the whole first-cut
core 84 fF, against the 12 fF a side that the schematic carried, which is why
the pairs were narrowed rather than the band shifted.

Crossings
---------

``make crossings`` on commit 2ac24b7 ran the coil, span, startup, bypass,
settle, bank, clock_input and divider benches once at each crossing. Every row
held.

==================  ============  ============  ==============  ==============
Figure              ff_hot 1.62V  ss_cold 1.98V ss_cold_lowrc   ff_hot_highrc
==================  ============  ============  ==============  ==============
coil Q              (passive)     (passive)     9.62            7.04
start-up, code 0    3.84 ns       3.56 ns       3.58 ns         4.26 ns
start-up, code 31   6.86 ns       5.55 ns       4.66 ns         8.37 ns
envelope spread     0.40 %        0.31 %        0.26 %          0.68 %
tail headroom       407 mV        329 mV        25.3 mV         739 mV
bypass tau          7.59 ns       6.28 ns       7.28 ns         7.74 ns
one-shot length     79.2 ns       100.9 ns      62.2 ns         125.9 ns
injection           0.054 mV      -0.074 mV     0.110 mV        -0.036 mV
gate error, 150 ns  0.101 mV      0.025 mV      0.189 mV        0.058 mV
drift to 1 us       -0.006 %      -0.025 %      -0.009 %        -0.023 %
bank Q, code 31     50.8          57.7          64.9            42.3
bank stress         1.37 V        1.72 V        1.35 V          1.75 V
bank off-state C    323 fF        355 fF        337 fF          340 fF
clock input PM      92.2 deg      85.1 deg      73.6 deg        94.6 deg
clock input settle  14.1 ns       20.9 ns       20.6 ns         25.2 ns
sleep current       4.18 uA       0.0003 uA     0.0002 uA       5.60 uA
divider ratio       16            16            16              16
divides at 3 GHz    yes           yes           yes             yes
==================  ============  ============  ==============  ==============

Note that the tail headroom at ss_cold_lowrc equals ss_cold's (25.3 mV),
because it is a DC figure and no resistor of the tail carries DC current. The
lowest bank Q of any run, 42.3, is at ff_hot_highrc, where the MIM is largest.

Supply ramps
------------

``make ramps`` runs ``benches/ramp.sp`` at ss_cold and ff_hot: the whole circuit
with the logic, vdd from 0 to its corner value in 500 ns with rst_n low,
rst_n high at 700 ns, enable at 800 ns, and a search with window 2. Every pin is
driven from the ramping supply. On commit 2ac24b7:

========================  ==============================  ==============================
Figure                    ss_cold                         ff_hot
========================  ==============================  ==============================
trials (count, kept)      16 (8, no), 8 (10, yes),        16 (9, no), 8 (10, yes),
                          12 (9, no), 10 (9, no),         12 (10, yes), 14 (9, no),
                          9 (10, yes)                     13 (10, yes)
decision errors           0                               0
final code, frequency     9, 2.4155 GHz                   13, 2.3998 GHz
start-up at code 0        2.98 ns                         3.29 ns
tail current, window 1    2.120 mA                        2.118 mA
tail current, window 5    2.087 mA                        2.104 mA
========================  ==============================  ==============================

The search completes and every decision follows its count at both corners. A
2-cycle window counts about 9 edges, one edge is about 256 MHz of oscillator
frequency, so the final code of the short search is coarse by design. The
product's 64-cycle window is run at tt by the selfcal bench.

Mismatch
--------

The carries bench runs 30 fixed-seed samples in CI. ``make mc`` runs 200 at
tt, each a single transient with the codes stepped (commit 2ac24b7, 45 minutes
on 8 cores). No sample falls short: the smallest step is 16.33 MHz (sample 143,
at the 23 to 24 carry), and the three carries' steps spread as below.

=========  ==============  =======
Carry      Range (MHz)     Sigma
=========  ==============  =======
7 to 8     25.92 to 26.59  0.12
15 to 16   20.19 to 20.87  0.11
23 to 24   16.33 to 16.75  0.07
=========  ==============  =======

Each step moves by less than 0.7 MHz over the 200 samples, against a smallest
step of 16.3 MHz, so the carries keep their order with a wide margin.
