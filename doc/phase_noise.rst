Phase noise
===========

The phase noise of abelia-tank at 1 MHz offset is an estimate. ngspice has no
periodic steady-state or periodic noise analysis, and its devices make no noise
in a transient, so we cannot simulate the noise of the running oscillator. We
use Leeson's equation instead and take every term in it from simulation, with
the drawn core and bank extracted: frequency and amplitude from a transient of the whole analog top,
the tank's loss and Q from ``.ac``, and the noise factor from ``.noise`` at the
balanced operating point plus a term for the tail device, which ``.noise``
cannot see there.

The specification asks for -108 dBc/Hz or better at every corner, for the worst
of codes 0, 16 and 31, and sets a stretch of -114 dBc/Hz at tt. The testbench is
``benches/noise.sp`` and its post script ``benches/leeson.py`` prints the
figures. One corner takes about 90 s on one thread.

The estimate
------------

::

    L(df) = 10 log10[ (2 F k T / Psig) (1 + (f0 / (2 Q df))^2) ],   df = 1 MHz
    Psig  = V^2 / (2 Rp)
    F     = F_core + F_tail

Every quantity is differential, across tank_p and tank_n.

=======  ==================================  ==============================================
Term     Meaning                             Where it comes from
=======  ==================================  ==============================================
f0       oscillation frequency               transient of abelia_vco, rising zero crossings
                                             of v(tank_p) - v(tank_n) from 152 to 160 ns
V        amplitude                           fundamental of the same waveform over whole
                                             periods
Rp       parallel loss resistance            ``.ac`` at f0: everything at the tank except
                                             the core, plus the output conductance of the
                                             core's pairs
Q        loaded Q of the tank                ``.ac`` at 0.99, 1 and 1.01 f0,
                                             Q = (w0 / 2) Rp dB/dw of the tank admittance
F_core   noise factor without the tail       ``.noise`` at f0, balanced operating point
F_tail   tail device's noise near 2 f0       ``.noise`` of the tail at 2 f0, the share
                                             that reaches the pairs from ``.ac``,
                                             weighted as derived below
T        temperature                         the corner's simulation temperature
=======  ==================================  ==============================================

How the testbench runs
----------------------

For each code the testbench runs abelia_vco with its real pins: 50 uA into
ibias, rst_n high, the code pins through 100 ohm, 50 fF on each output, and
enable rising at 2 ns with a 100 ps edge through 100 ohm. The operating point
that starts the transient has rst_n already high, which stands for the 100 ns
that rst_n must lead enable. The seeded start-up kick of the other benches
(``benches/kick.spice``, the thermal noise of 400 ohm for 3 ns after enable)
starts the oscillation. The transient runs to 160 ns, and f0 and V are read
from 150 ns after enable, once the tail filter's bypass has released and the
tail current has settled (see ``tail.rst``).

The small-signal runs follow at the balanced operating point, with enable
high. The core and the tail have to be measured apart from the rest, which a
probe inside abelia_vco cannot do, so the deck holds a copy of each cell at the
operating point that it reads from abelia_vco in the same run:

* Core fixture. abelia_core with tank_p, tank_n and tail held by voltage
  sources. Driving tank_p alone gives Y11 and Y21 of the pairs. The
  differential admittance of the core is (Y11 - Y21) / 2, and Re(Y11) / 2 is the
  output conductance of the pairs, because the gates and the tail are held.
  Driving both drains together gives the common-mode admittance of the pmos
  pair, which is the drain current less the tail current.
* Tail fixtures. The tail's noise reaches the pairs as a Norton source: the
  short-circuit noise current of the tail pin, divided between the pin's own
  impedance (the tail capacitor among it) and the pairs' sources. One copy of
  abelia_tail has its pin held at the tail voltage. ``.noise`` gives its
  short-circuit noise current at 2 f0, and an ac current on the reference at
  1 kHz, far below the gate filter's corner, gives g_m of the output device. A
  second copy feeds a core fixture of its own through a 0 V sense source, with
  the core's drains at the tank's DC. A 1 A ac test current into its tail pin
  at 2 f0 gives, in the sense source, the share of the tail's current that
  goes on into the pairs (``tail_share``). The post script fails when this
  copy's tail voltage, set by its own core, is more than 10 mV from the vco's.

Nothing in the deck uses device names, so it does not depend on how signoff
numbers devices. Under ``signoff sim`` of the schematic the names are kept
(``m.xvco.xtail.xout.msky130_fd_pr__nfet_01v8``), but a drawn block would lose
them.

With Y_total the admittance of the whole tank port from a differential test
current, the tank's loss without the core is G_rest = Re(Y_total) - Re(Y_core),
and Rp = 1 / (G_rest + Re(Y11) / 2). The slope of Im(Y_total) includes the core's
capacitance, as it should, since that capacitance stores energy in the tank.

``.noise`` uses the sparse solver (``.option sparse``), because KLU gives wrong
noise results.

The noise factor
----------------

``.noise`` of v(tank_p, tank_n) at f0, multiplied by \|Y_total\|^2, is the
short-circuit noise current of the tank port. It contains the coil, the bank,
the buffer's input and the core at its balanced point, and F_core is this current
over the tank's own 4kT/Rp. At the balanced point the tail's noise current
splits equally between the two sides and makes no differential current, so
F_core does not contain it.

Three figures show that the resistors make noise. The post script fails when
either of the first two falls outside 0.8 to 1.25.

==================  ======================================================
Figure              Ratio
==================  ======================================================
noise_ratio_poly    noise of one res_high_po at 1 MHz over 4kTR
noise_ratio_coil    noise of the coil, port b grounded, at 2.44 GHz over
                    4kT Re(Z)
tank_noise_ratio    noise of the tank without the core (the total less the
                    core fixture's short-circuit noise) over 4kT G_rest
==================  ======================================================

All three come out between 1.00 and 1.04 at every corner, so the kit's poly
resistors and the coil's resistors do make noise at the corner's temperature.

The tail term
-------------

We derive this term here. The mechanism is the one that Rael and Abidi describe
for the nmos-only core ("Physical processes of phase noise in differential LC
oscillators", CICC 2000), in which the switching pair commutates the tail's
noise near 2 f0 down to the carrier's sidebands.

The nmos pair steers a tail current i_t between the sides. It draws
i_t (1 + s) / 2 from tank_p and i_t (1 - s) / 2 from tank_n, with
s(t) = sgn(cos w0 t) following the tank voltage, so the differential current is
i_t s / 2. The common-mode half returns through the pmos pair or through the
tank's common-mode capacitance. The pmos pair steers its share a the same way,
so the tank sees (1 + a) i_t s / 2, with a between 0 and 1 and complex at 2 f0.

A current into the tank port shifts the phase in proportion to the impulse
sensitivity function, Gamma(x) = sin x for a tank voltage in cos x. The tank's
own noise reaches the phase through Gamma's first harmonic, of amplitude 1. The
tail's noise sees Gamma(x) (1 + a) s(x) / 2. The product sin x sgn(cos x) has a
period of pi and so only even harmonics, and from
sgn(cos x) = (4 / pi)(cos x - cos 3x / 3 + cos 5x / 5 - ...) its second harmonic
is (4 / pi)(1/2 + 1/6) sin 2x = (8 / 3 pi) sin 2x. Tail noise of density S_tail
near 2 f0 therefore acts like tank noise of density
\|1 + a\|^2 (16 / 9 pi^2) S_tail, and

::

    F_tail = |1 + a|^2 (16 / 9 pi^2) |h|^2 S_tail Rp / (4 k T),   S_tail = 4 k T gamma g_m

The weight is 0.18 for the nmos pair alone and 0.72 when the pmos pair returns
all of the tail current. The testbench measures a at 2 f0 as the pmos pair's
common-mode admittance over the tank's (``pmos_share``), S_tail as the held
fixture's short-circuit noise, and h as the share of the tail's current that
reaches the pairs (``tail_share``). S_tail holds the kit model's gamma, the
cascode and the body resistances, and ``gamma_tail`` = S_tail / (4kT g_m) shows
how far it is from the textbook 2/3. ``f_tail_held`` is the same term with h
taken as 1, as the first cut took it.

The share h is where the tail capacitor acts. At 2 f0 the pairs' sources
present about 25 - j5 ohm. Without the capacitor, the mirror's own output
capacitance (the steering device's drain and the wiring) already keeps h at
0.81, so about a third of the noise power that the first cut counted never
reached the pairs. The 3.1 pF capacitor is about -j9.5 ohm there and brings h to
0.30, which cuts the tail term by a factor of about 7.

We first read the tail's noise directly in the sense source, with no held
copy. That reading rose with the capacitor (F_tail 7.38 against 7.09 at tt,
code 0), because the core fixture's own pairs make noise too, and with the
capacitor their noise current circulates through the sense source and the
capacitor. The vco's ``.noise`` at the tank port already counts that current in
F_core, so the testbench now takes the tail's own noise from the held copy and
only the share from the sense source.

Results
-------

The figures come from the noise bench with the drawn core and bank extracted
(capacitance only) and the other blocks as schematics. The three corners were
run by ``make corners`` on commit 73881a5 and ff_hot at 1.62 V by ``signoff sim
signoff/abelia.toml noise --corner ff_hot --at vdd=1.62`` on commit c670d9f,
with the same circuit. Code 0, the highest in frequency and the lowest in Q, is
the worst at every corner.

=============  ====  =======  =====  ====  =====  ======  ======  =====  ==========
Corner         Code  f0 GHz   V      Q     Rp     F_core  F_tail  F      L dBc/Hz
=============  ====  =======  =====  ====  =====  ======  ======  =====  ==========
tt             0     2.7037   1.287  5.95  397.4  7.11    0.60    7.71   -118.00
tt             16    2.3009   1.177  6.09  339.4  6.21    0.65    6.86   -120.02
tt             31    2.0488   1.089  6.11  301.4  5.62    0.68    6.30   -121.28
ss_cold        0     2.7016   1.474  6.93  463.5  8.34    0.49    8.83   -120.35
ss_cold        16    2.2462   1.360  7.18  389.8  7.15    0.53    7.68   -122.92
ss_cold        31    1.9760   1.272  7.29  344.6  6.43    0.56    6.99   -124.53
ff_hot         0     2.6951   1.098  5.06  340.1  5.76    0.52    6.29   -116.03
ff_hot         16    2.3449   0.996  5.15  296.7  5.15    0.56    5.71   -117.58
ff_hot         31    2.1139   0.913  5.17  266.6  4.72    0.58    5.30   -118.53
ff_hot 1.62 V  0     2.6938   1.063  5.17  347.0  5.70    0.48    6.18   -115.93
ff_hot 1.62 V  16    2.3459   0.961  5.23  300.8  5.06    0.51    5.57   -117.43
ff_hot 1.62 V  31    2.1156   0.877  5.23  269.4  4.64    0.53    5.16   -118.34
=============  ====  =======  =====  ====  =====  ======  ======  =====  ==========

The same bench without the tail capacitor ran on a copy of the tree with the
capacitor's line removed (``make noise-without-tail-capacitor`` on commit
c670d9f). The table compares the worst code, code 0. F_tail held is the tail
term with the whole short-circuit current counted, as the first cut's testbench
counted it. The first cut's column is from its schematic, for reference.

=============  =======  ==========  =======  ======  ======  ========  =========
Corner         Tail     tail_share  F_tail   F_tail  F       L         First cut
               cap                  held                     dBc/Hz    L dBc/Hz
=============  =======  ==========  =======  ======  ======  ========  =========
tt             with     0.280       7.65     0.60    7.71    -118.00
tt             without  0.761       8.15     4.72    11.83   -116.34   -113.98
ss_cold        with     0.251       7.80     0.49    8.83    -120.35
ss_cold        without  0.614       8.14     3.07    11.40   -119.54   -115.92
ff_hot         with     0.289       6.29     0.52    6.29    -116.03
ff_hot         without  0.774       6.76     4.06    9.81    -114.15   -112.25
ff_hot 1.62 V  with     0.279       6.18     0.48    6.18    -115.93
ff_hot 1.62 V  without  0.756       6.59     3.77    9.46    -114.12   -112.1
=============  =======  ==========  =======  ======  ======  ========  =========

The tail capacitor takes the tail term from 3 to 5 down to about 0.5, and the
estimate gains 0.8 to 1.9 dB. The specification's row holds with at least
7.9 dB of margin (ff_hot at 1.62 V), and the stretch row is met at tt with
-118.00 dBc/Hz.

The new fixture was first checked against the first cut's schematic (commit
a8993c6, pmos pair 320 um): without the capacitor its held tail term was 9.64
at tt and 7.49 at ff_hot with 1.62 V, where the first cut put its F_tail (9.51
and 7.4), and ``gamma_tail`` was the same (1.92 at tt), so the fixture reads the
same short-circuit noise. It does not return the first cut's F_tail itself,
because the share that reaches the pairs is 0.6 to 0.8 even without the
capacitor, and the first cut counted all of it.

What the estimate leaves out
----------------------------

* F_core comes from the balanced point, where the pairs add the most noise.
  In the running oscillator they spend much of the cycle switched, so F_core is
  high.
* The tail term assumes hard switching. Softer switching lowers the second
  harmonic of the commutation, so F_tail is an upper bound in that respect.
* Tail noise near 4 f0 and higher even harmonics is left out. With hard
  switching 4 f0 would add up to 16% of F_tail, but the tail capacitor shunts
  it more than at 2 f0.
* The share h comes from the pairs' source impedance at the balanced point.
  While the pairs switch, one side carries the whole tail current at a higher
  g_m, so the sources look somewhat lower in impedance for part of the cycle.
* Flicker noise and its upconversion are not estimated. The 1 MHz offset is
  taken to lie in the 1/f^2 region.
* Rp is a small-signal figure at the balanced point. When F is large the
  estimate hardly depends on it, because F, 1/Psig and 1/Q^2 scale as Rp, Rp and
  1/Rp^2.
* The core and bank are extracted with capacitance only, so their wiring
  resistance is not in Q. Mismatch has not been run through this testbench.
