VCO model
=========

``model/abelia_vco_model.sv`` is a real-number model of abelia_vco for the
search and the logic testbench. For a code it finds the frequency where the
tank's differential susceptance is zero, and the swing where the tank's
differential conductance is zero. ``div_out`` toggles every 8 periods while
enable is high. Icarus and Verilator both read it; the benches use Icarus.

The tank is split in two. The coil is the generated lumped two-port
(``analog/abelia_coil.spice``), evaluated exactly: Ls and Rs in series with Cs
across them, and at each end Cox in series with Csi parallel Rsi, of which a
differential drive sees half. Rs carries its temperature coefficient, so the
coil's loss and its pull on the frequency follow the corner. Everything else
(core, tail, bank, buffer, clock inputs, divider and the tank-route wire load)
is the coil-less tank, whose admittance at code 0 is a quadratic in the swing A
about a reference swing, plus one step a bank bit:

.. code-block:: text

   Y_tank(A, code) = G(A) + j w C(A) + sum over set bits k of (dG_k + j w dC_k)
   Y_coil(w) + Y_tank(A, code) + Y_h(w, A, code) = 0

The last term is the Groszkowski shift. The core clips, so its current has a
strong third harmonic I3. In the oscillator I3 develops V3 = -I3 / Y3 across the
whole tank at 3w (coil, the tank's bank capacitance and the clipping core's own
admittance at 3w), and V3 mixing back into the core changes the fundamental's
admittance by Y_h = K / Y3. At typical it lowers code 0 by about 1.1% and code
31 by 0.3%, and the bank moves it because it changes Y3.

The model solves the two equations by bisection, frequency at a fixed swing and
swing at a fixed frequency, eight times over. It also prints the frequency with
the harmonic term taken out and with Rs taken out, at the same swing, so a miss
can be traced to a term.

The fit
-------

``benches/model_fit.py`` runs inside every bench that needs the model, at the
corner the bench runs at, and writes ``model.params`` to the run folder only.
The fixture is abelia_vco with its coil line removed, so the route load and the
buffer's and clock input's loading stay exactly as in the product. The tail is
the real abelia_tail with its capacitor, with rst_n held low so the filter sits
on the reference diode. A floating differential sine at 2.4 GHz drives
tank_p and tank_n, and the common mode finds its own level as in the tank.

==========================  =====================================================
Runs                        What they give
==========================  =====================================================
code 0, A = 0.8 to 1.75 V   G(A), C(A) and I3(A) from the fundamental and third
                            harmonic of the drive current, over whole periods
the same with a V3 guess    the coil-less tank's admittance at 3w, Y_fix3(A)
the same with V3 balanced   V3 = -I3 / (Y_fix3 + Y_coil(3w)), and K(A) from the
                            change of the fundamental's admittance
codes 1, 2, 4, 8, 16        dC_k and dG_k at the reference swing of 1.25 V
==========================  =====================================================

That is 20 runs of about 7 s, 2.5 minutes a fit. Driving at 2.05 and 2.7 GHz
instead of 2.4 GHz moved C by less than 2.5 fF and G by less than 0.015 mS at
1.25 V, so one drive frequency serves the whole band. The bank adds up: code 31
driven directly read within 3 fF of C0 plus the five steps.

Parameters
----------

===================  ============================================================
Name                 Meaning
===================  ============================================================
temp_c               corner temperature (C)
ls, rs, rs_tc1, cs   coil series branch, Rs at 27 C and its temperature coefficient
cox, csi, rsi        coil shunt at each end
a_ref                reference swing (V, differential peak)
c0, c1, c2           C(A) of the coil-less tank at code 0 (F, F/V, F/V2)
g0, g1, g2           G(A) of the coil-less tank at code 0 (S, S/V, S/V2)
dc0 .. dc4           capacitance step of each bank bit (F)
dg0 .. dg4           conductance step of each bank bit (S)
kr*, ki*             K(A), real and imaginary, quadratic in A (S2)
c3_*, g3_*           coil-less tank at 3w, Y_fix3 = g3 + j 3w c3, quadratic in A
===================  ============================================================

The parameter file holds one "name value" line each; a missing, repeated or
unknown name or a value with trailing text stops the simulation.
``tests/cases/model_tt.params``, ``model_ss_cold.params`` and
``model_ff_hot.params`` are the fitted files of the three corners, written by
``make model`` on commit 74fadca (the current bank), and the logic testbench
reads them. CI fits the model afresh in each bench that needs it and does not
compare those fits with these files, so they follow the circuit only when
``make model`` is run again after a change.

Agreement with the transistors
------------------------------

The model bench (``benches/model.py``) fits the model, runs abelia_vco on
transistors at codes 0, 8, 16, 24 and 31 with the extracted core and bank, and
reads each frequency over 40 periods from 150 ns after enable, once the tail
filter's bypass has released. The swing printed beside it is the fundamental of
the last period. The calibrate bench fits again, runs abelia_cal around the
model with the 64-cycle window in Icarus, and runs abelia_vco on transistors at
the code it picks. The search bench compares each of its five transistor
counts with the model's f x window / (16 x 32 MHz) for the same trial code.

``make model`` on commit 74fadca, which wrote the committed parameter files,
read the model within 0.20% of the transistors at every code and corner, with
the same error at every code as CI's run of ``make test`` on a clean clone of
commit bb32701 (the datasheet's table):

=======  ==================  ==================  ==================
Code     tt                  ss_cold             ff_hot
=======  ==================  ==================  ==================
0        2.6930 / 2.6982     2.6861 / 2.6915     2.6909 / 2.6934
8        2.5055 / 2.5100     2.4715 / 2.4754     2.5307 / 2.5325
16       2.3519 / 2.3560     2.3006 / 2.3033     2.3957 / 2.3972
24       2.2227 / 2.2267     2.1598 / 2.1621     2.2797 / 2.2808
31       2.1252 / 2.1291     2.0553 / 2.0577     2.1905 / 2.1915
largest  0.195%              0.198%              0.093%
=======  ==================  ==================  ==================

Each cell is the model's frequency over the transistors', in GHz, with the
extracted core and bank and the series estimate. The model reads low at every
code, by up to 0.2%, and its swing reads 0.2 to 3.5% above the transistors'
fundamental (1.282 against 1.254 V at tt, code 0; 1.446 against 1.398 V at
ss_cold, code 8; 0.924 against 0.923 V at ff_hot, code 31). The harmonic term
is -1.02% at tt, code 0 and -0.33% at code 31, and Rs lowers the frequency by
0.17 to 0.60%. With the committed files the model's search with the 64-cycle
window picks codes 11, 9 and 12 at tt, ss_cold and ff_hot (``doc/logic.rst``).
In CI's run of bb32701 the calibrate bench's fresh fits picked the same codes,
and the transistors ran 8.72, 11.72 and 21.98 MHz from 2.44 GHz there; the five
2-cycle counts of the search bench lay within 0.706, 0.748 and 0.905 edges of
the model's.

Four forms of the harmonic term came before this one. They were compared on
the bank before its redraw (transistor runs of commit a749d50), so the table's
errors are that bank's. The first ran at tt only, the others at the three
corners against the same transistor runs:

==========================================================  =======================
Harmonic term                                               Largest error
==========================================================  =======================
Groszkowski's sum of n^2/(n^2-1) I_n^2 from the pure-sine   1.19% (tt, code 31)
drive at 1.1 V, swing from the core's fundamental current
The same sum with I_n a quadratic in the swing              1.19% (ss_cold, code 0)
V3 from I3 over j 3w C, change of admittance scaled         1.09% (ss_cold, code 0)
linearly
V3 from the measured admittance at 3w, scaled linearly      0.84% (ss_cold, code 0)
V3 balanced by one Newton step, as now                      0.20% (tt, code 31)
==========================================================  =======================

The sum over harmonic currents read too strong a shift, because the clipping
core is far from the short circuit that the sum assumes at 3w: its own
admittance there has a real part of about 9 mS at 1.25 V. The transistor runs
use a 7 ps maximum step like every other bench. At 2 ps, code 0 at tt read
0.095% higher (2.70634 against 2.70376 GHz, on the bank before its redraw),
which is the size of the numerical doubt in the comparison.
