Corners, crossings and mismatch
===============================

The macro is signed off at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The
specification's ranges also allow the crossings below, which we run once
outside CI with each block's shortest bench. Every figure on this page comes
from the extracted core and bank (Magic's capacitance, through
``layout/reduce_extracted.py``, which since the redraw for RF also lumps the
layout script's estimate of contact, via and bus resistance into them) with the
other blocks as schematics, unless a line says otherwise. Each section names
the commit it ran on.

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

The band has to keep 30 MHz inside 2.30 to 2.60 GHz at every corner and both
passive crossings, settled and extracted. The passive crossings pull the two
ends apart from the corners: fast transistors with high R and C give the
lowest code 0, and slow transistors with low R and C the highest code 31.

The first cut read 2.2608 GHz at code 31 (ss_cold_lowrc) and 2.6325 GHz at
code 0 (ff_hot_highrc), on the schematic before the tail filter had settled.
The bank unit then grew and the pairs were narrowed, and once the core and bank
were drawn the band read 2.7056 to 2.0482 GHz at tt, 2.7330 to 2.1430 GHz at
ss_cold_lowrc and 2.6678 to 1.9478 GHz at ff_hot_highrc (commit 2ac24b7, MIM
5.4 um). That bank's step was 24 MHz near 2.44 GHz at tt and 28 MHz at
ss_cold.

The redraw for RF took the step from the MIM alone (5.03 um, switch kept at
19.5 um), added the contact, via and bus resistance as lumped resistors, and
redrew the core with gates strapped at both ends and guard rings. Code 0's
capacitance in the bank bench at tt moved from 340.3 to 343.4 fF, inside the
-18 to +28 fF that the band's two ends allowed. The band now reads:

==================  ==========  ===========  ============================  ==========================
Corner              code 0      code 31      margin (top, bottom)          run
==================  ==========  ===========  ============================  ==========================
tt                  2.6982 GHz  2.1291 GHz   98, 171 MHz                   CI, bb32701
ss_cold             2.6914 GHz  2.0577 GHz   91, 242 MHz                   CI, bb32701
ff_hot              2.6934 GHz  2.1915 GHz   93, 108 MHz                   CI, bb32701
ff_hot, 1.62 V      2.6922 GHz  2.1934 GHz   92, 107 MHz                   ``make crossings``
ss_cold, 1.98 V     2.6882 GHz  2.0522 GHz   88, 248 MHz                   ``make crossings``
ss_cold_lowrc       2.7286 GHz  2.2232 GHz   129, 77 MHz                   ``make crossings``
ff_hot_highrc       2.6610 GHz  2.0272 GHz   61, 273 MHz                   ``make crossings``
==================  ==========  ===========  ============================  ==========================

The crossings ran on commit da82780 (reduced netlists with the series
estimate). The band also moves with the coil's Q, because a lower Q lowers the
swing and with it the core's average capacitance. ``make low-q-coil`` raises
the coil's Rs from 4.651 to 7.712 ohm (Q 5.48 at 2.44 GHz, an estimate of
current crowding in the inner turns) and reads code 0 and code 31 at
2.7471 and 2.0877 GHz at ss_cold and 2.7862 and 2.2637 GHz at ss_cold_lowrc,
so code 31 keeps 36 MHz there (same commit). At a 4.95 um MIM the same run
read 2.2828 GHz, 17 MHz short of the 30, which set the MIM at 5.03 um.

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

``make crossings`` on commit da82780 ran the coil, span, startup, bypass,
settle, bank, clock_input and divider benches once at each crossing, with the
redrawn core and bank extracted and the series estimate lumped in. Every row
held but the bank's Q at ff_hot_highrc, which reads 39.1 against the project's
40 and is listed in ``signoff/pending``.

==================  ============  =============  =============  =============
Figure              ff_hot 1.62V  ss_cold 1.98V  ss_cold_lowrc  ff_hot_highrc
==================  ============  =============  =============  =============
coil Q              (passive)     (passive)      9.62           7.04
start-up, code 0    4.09 ns       3.66 ns        3.58 ns        4.50 ns
start-up, code 31   6.34 ns       5.41 ns        4.87 ns        7.56 ns
envelope spread     0.41 %        0.30 %         0.20 %         0.73 %
tail headroom       407 mV        329 mV         25.3 mV        739 mV
bypass tau          7.59 ns       6.28 ns        7.28 ns        7.74 ns
one-shot length     79.2 ns       100.9 ns       62.2 ns        125.9 ns
injection           0.054 mV      -0.074 mV      0.110 mV       -0.036 mV
gate error, 150 ns  0.113 mV      0.024 mV       0.182 mV       0.056 mV
drift to 1 us       -0.006 %      -0.018 %       -0.009 %       -0.017 %
bank Q, code 31     48.7          49.8           59.3           39.1
bank stress         1.34 V        1.69 V         1.31 V         1.71 V
bank off-state C    324 fF        361 fF         338 fF         344 fF
clock input PM      92.2 deg      85.1 deg       73.6 deg       94.6 deg
clock input settle  13.4 ns       21.2 ns        16.8 ns        24.8 ns
sleep current       4.18 uA       0.0003 uA      0.0002 uA      5.60 uA
divider ratio       16            16             16             16
divides at 3 GHz    yes           yes            yes            yes
==================  ============  =============  =============  =============

Note that the tail headroom at ss_cold_lowrc equals ss_cold's (25.3 mV),
because it is a DC figure and no resistor of the tail carries DC current. The
lowest bank Q of any run is at ff_hot_highrc, where the MIM is largest and the
switch slowest, and the drawing that the specification was signed off on read
42.3 there without any series resistance.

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
tt, each a single transient with the codes stepped. On commit 3252d7d (5.03 um
MIM, series estimate lumped in; 101 minutes on 8 cores, which other runs shared
for its first 20) no sample falls short: the smallest step is 14.69 MHz
(sample 70, at the 23 to 24 carry), and the three carries' steps spread as
below.

=========  ==============  =======
Carry      Range (MHz)     Sigma
=========  ==============  =======
7 to 8     22.12 to 22.74  0.11
15 to 16   17.68 to 18.30  0.10
23 to 24   14.69 to 15.06  0.06
=========  ==============  =======

Each step moves by less than 0.7 MHz over the 200 samples, against a smallest
step of 14.7 MHz, so the carries keep their order with a wide margin. The
steps are about 0.85 of those of the 5.4 um unit (25.92 to 26.59, 20.19 to
20.87 and 16.33 to 16.75 MHz on commit 2ac24b7). The frequency at a given code
spreads more than its steps do: code 7 ranges over 2523.1 to 2541.2 MHz (sigma
3.4 MHz) across the samples, which the search takes out.

Since commit 8f6a96e the carries bench simulates abelia_vco without its
divider, whose clock input then drives 12 fF, because the divider was nearly
half of each sample's time and CI waits for the 30 samples before selfcal
starts. The 30 samples at tt read each of their 90 steps within 0.033 MHz of
the same samples with the divider (``signoff sim signoff/abelia.toml carries``
on commit 8f6a96e against CI's run of commit 023a89d), and the same smallest
step, 14.74 MHz at sample 17. The 200 samples above ran with the divider.
