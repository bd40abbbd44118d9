Layout
======

The core and the capacitor bank are drawn by ``layout/draw_core.py``, a
klayout.db script that builds every device from the kit's layers (the kit's
KLayout PCells do not load here). ``make layout`` writes
``build/layout/abelia_core.gds`` and ``build/layout/abelia_bank.gds``,
``make pictures`` redraws the pictures in ``doc/``, and ``make extract`` writes
Magic's extracted netlists to ``build/extracted/`` with ``signoff extract`` and
then the reduced netlists that the macro's configuration simulates (see below). Both cells are checked in ``signoff/abelia_layout.toml``.
Every device size is a constant at the top of the script, so a new size is one
edit and a rerun.

.. image:: abelia_core.png
.. image:: abelia_bank.png

Core
----

Each pair sits in one row of fingers 5 um wide: the nfet_01v8_lvt pair (20
fingers a side, L 0.15) at the bottom and the pfet_01v8_lvt pair (36 fingers a
side, L 0.35) at the top. Two fingers share a drain, and the pairs of fingers
run A B B A along the row, so each side's centroid is the row's centre. A
dummy gate at each end is tied to the row's source rail together with both
strips beside it, so LVS drops it. Each row sits in a guard ring of its own: a
closed ptap ring on vss round the nmos pair and a closed ntap ring on vdd
inside the pmos pair's n-well. Both rings carry licon, li, mcon and met1 all
round, so nothing leaves a ring on met1; only the met3 straps cross them.

Every gate is strapped at both ends of its fingers. On the nmos row the two
pairs of a double (four fingers of one device) share one poly strap at each
end, 1.71 um wide with three rows of five licons, and the single pair at each
end of the row has three rows of two. On the pmos row each pair has a strap at
each end with one row of three licons. At each end of a row the pads of one
tank net climb on short met2 stubs over a source strip to the drain bus of
their own net, and the other net's pads join a met1 gate bus beyond them, so no
pad crosses a bus of the other tank net. The drain and source buses run over
the diffusion. Four met3 straps over the nmos row, in the order p n n p, tie
both rows to the two met4 tank ports.

Buses of opposite tank nets are kept narrow and apart, because every fF
between tank_p and tank_n counts in full in the tank. The first draw with
contacts at both ends put a gate bus of each net at each end, so every pad of
the outer net crossed the inner bus of the other, and it added 45 and 37 fF to
the tank nets (``failures.rst``). Magic's netlist of the core now carries
118.4 fF on tank_p and 118.7 fF on tank_n (115.8 and 114.4 fF with one-ended
gates), 43.4 fF of it between the two (50.2 fF before), from ``make extract``
on the merged drawing.

=======  =====  ================================================
Port     Metal  Where
=======  =====  ================================================
tank_p   met4   bus just above the nmos row
tank_n   met4   bus just below the pmos row
tail     met2   source bus over the nmos diffusion
vdd      met2   source bus over the pmos diffusion, tied to the ntap ring
vss      met1   ptap ring round the nmos pair
=======  =====  ================================================

Bank
----

A unit is drawn mirror-symmetric about its centre line. The two MIMs (5.03 um
squares) sit side by side, and the switch (19.5 um in three fingers) lies on
the centre line between their bottom plates, with strips p n p n. The two
inner strips carry a finger on each side, two thirds of the current, so they
are 0.62 um wide with two licon columns; the outer strips are 0.265 um with
one. Every strip is drawn to the licon rules and no wider (licon 0.055 um from
each gate), because its junction loads the off switch: each switch node has
5.75 um2 of drain area.

Each bottom plate stands on a met2 spine along the outer strip of its node,
through a via2 column that runs down the spine below the MIM. From the spine,
met2 comb fingers reach the node's inner strip: one past an end of the
diffusion (p below, n above), where the other node has no metal, and one
across the strips (n at a third of the height, p at two thirds). Each inner
strip's met1 stops under the other node's finger. No met3 crosses the centre
line, because Magic wants 1.34 um from a capm to any met3 but its own plate.
The top plate holds 44 via3 cuts in 2 by 2 blocks and 6 via4 cuts, every via3
0.25 um from every via4 (``failures.rst``). Each bias resistor is seven bars of
80/7 um joined by li jumpers, under its MIM, with bar 1 beside the switch and
the last bar's lower head dropping to the bit's bias line. Below each row of
units runs a channel of met2 lines (vss over the substrate tie, gate0 to
gate4, bias0 to bias4), and every unit drops its gate and bias stubs onto its
own bit's lines. Alternate rows are drawn upside down, so plates face plates
and channels face channels, 0.45 um apart. The pitch is 14.66 by 21.49 um.

The 31 units and one spare fill a 4 by 8 array inside a ring of dummy units.
Units of bits 1 to 4 come in pairs placed point-symmetrically about the
array's centre, so the centroid of every one of those bits is the centre. Bit 0
and the spare take two of the four cells at the centre. The map below shows
the bit of each unit, top row first (S is the spare, d a dummy of the ring).

::

    d d d d d d d d d d
    d 4 4 4 3 3 4 4 4 d
    d 4 3 2 0 1 2 3 4 d
    d 4 3 2 1 S 2 3 4 d
    d 4 4 4 3 3 4 4 4 d
    d d d d d d d d d d

Every odd column is drawn mirrored, so neighbouring columns face each other
with MIMs of the same net, and each unit's partner across the centre sees its
unit turned half a turn, tank_p for tank_n. One met5 bus serves each pair of
facing MIM columns, from capm edge to capm edge, and stops 1.85 um short of
the capm edge on the switch side, where the buses of the two nets face each
other: drawn to that edge they put 37 fF between tank_p and tank_n against
20 fF. tank_p's buses rise into a header in the top ring row and tank_n's fall
into one in the bottom ring row. tank_n's half buses at the two ends of the
array add about 7 fF of fringe to vss, so tank_p's header reaches 9.2 um past
its ring row against tank_n's 2 um, and Magic's netlist carries 193.0 fF on
tank_p and 192.2 fF on tank_n (197.5 and 204.6 fF before the redraw). The
``bank_tank_balance`` row of ``signoff/abelia_layout.toml`` holds the two
within 1%, and ``core_tank_balance`` does the same for the core.

The spare is drawn like a unit but with every node on vss, so each of its
devices has all its terminals on one net and LVS drops it. The dummies of the
ring hold only their two MIMs, with both plates tied to vss through short met4
straps, besides the vss channel line and the substrate tie. The MIMs are what
must match; drawn as full units, the ring added 84 switch fingers and 392
resistor bars to every simulation of the bank. The schematic needs no line for
the spare or the ring.

A spine of met3 lines on the array's left picks up each channel line in every
row and runs down to the drivers. Under the array, in one row, sit the five
bit drivers (abelia_bank_select, one single-gate device per finger), the enable
buffer, the divider of four 3 um bars with the tap between bars 2 and 3, and
the 14 um decap. The pass gates of bits 3 and 4 are 1 and 2 um wide, drawn as
parallel fingers. Their nets run on met2 tracks between the nmos and the pmos
row. The bank is 159.9 by 161.5 um.

=============  =====  ===================================
Port           Metal  Where
=============  =====  ===================================
tank_p         met5   header in the top ring row
tank_n         met5   header in the bottom ring row
code0..code4   met2   each bit driver's input track
enable         met2   the enable buffer's input track
vdd            met1   well tie over the drivers
vss            met1   substrate tie under the drivers
=============  =====  ===================================

Extracted capacitance of a unit and a core slice
------------------------------------------------

A lone unit of bit 0 (at the first cut's 4.8 um MIM and 14 um switch) and a
core slice (one A B B A group a row, with its dummies) were drawn with ``layout/draw_core.py --probe`` and extracted with
capacitance only through a scratch configuration of kind analog. The figures
are Magic's wiring capacitance on the extracted layout, with the device models'
own capacitances not included. Caps to the other channel lines (gate1 to gate4,
bias1 to bias4) are shown apart, and so are caps to the inner nodes of the bias
resistors.

=====================  =========
Unit, between          fF
=====================  =========
switch_p, switch_n     3.02
tank_p, switch_p       2.52
tank_n, switch_n       2.52
switch_p, vss          1.61
switch_n, vss          1.62
switch_p, resistor     0.56
switch_n, resistor     0.55
gate, switch_p         0.24
gate, switch_n         0.25
gate, vss              4.47
gate, other lines      1.69
bias, vss              1.40
bias, other lines      3.26
bias, resistor         0.77
tank_p, tank_n         0.49
tank_p, vss            0.93
tank_n, vss            0.93
=====================  =========

Most of the 3.0 fF between the switch nodes is the li and met1 of
neighbouring strips along the 4.7 um fingers. Without met1 on the strips it was
2.1 fF in a trial, but li alone adds several ohms to each node. For an off unit this
coupling counts about four times as much as the same capacitance to ground.

The slice holds 8 active fingers a row. Differences between slices of one and
two groups give the share of one more finger.

=================  ===========  ======================  ======================
Between            slice (fF)   per nmos finger (fF)    per pmos finger (fF)
=================  ===========  ======================  ======================
tank_p, tank_n     7.43         0.23                    0.40
tank_p, tail       4.49         0.48                    0.00
tank_n, tail       4.31         0.47                    0.00
tank_p, vdd        4.54         0.00                    0.47
tank_n, vdd        4.38         0.00                    0.46
tank_p, vss        2.17         0.05                    0.07
tank_n, vss        2.44         0.07                    0.10
=================  ===========  ======================  ======================

With the first cut's pairs (120 and 320 um) the full core extracted to 84 fF
between tank_p and tank_n, 60 to 63 fF from each to vdd, 23 to 24 fF to tail and
16 to 18 fF to vss, far more than the 12 fF a side that the schematic carried.
Most of it is the fringe between each gate and the contacts of its neighbouring
strips, which grows with the gate width, so the pairs were narrowed. At 100 and
180 um the core extracts to 50 fF between the tank nets, 34 and 36 fF to vdd,
19 and 20 fF to tail and 10 and 11 fF to vss.

Switch-node labels
------------------

Each unit's switch nodes carry a met1 label in the top cell with the
schematic's instance name (``xunit4_0/switch_p`` and so on, in the order the
script places the units). LVS cannot tell the units of one bit apart, so
without the labels the extracted netlist names only bit 0's unit, and the bank
testbench could not probe the others.

Series resistance
-----------------

Magic's extraction here is capacitance only, so no contact, via or wire
resistance reaches a simulation from it. ``layout/draw_core.py`` therefore
estimates the resistance that matters for the tank from its own drawn cut
counts and widths and Magic's per-cut and sheet figures (licon on n-diffusion
185 ohm and on poly 152 ohm, mcon 9.3, via1 4.5, via2 and via3 3.41, via4
0.38 ohm; poly 48.2, li 12.8, met1 and met2 0.125, met3 and met4 0.047, met5
0.029 ohm/sq). It prints each part and writes ``build/layout/abelia_core.resistance``
and ``build/layout/abelia_bank.resistance``.

For the core it is the gate resistance of each device of a pair, from the met4
tank port to its channel: the resistor network of straps, buses, vias, licon
rows and strap poly is solved as drawn, and the fingers' distributed poly adds
a twelfth of a finger fed at both ends. For the bank it is the series
resistance of one plate, from the tank port to the switch channel. Each strip's
contact stack is weighed by the square of its share of the current, so the
parts add up to the loss of the whole path, and the buses are taken as a tree
fed at the header's label with every unit drawing the same current: the sum of
R n^2 over its segments (n units beyond each) over the number of units.

==============================  ============  ============
Core, ohm a device              before        now
==============================  ============  ============
nmos pair, contacts                 16.6          1.27
nmos pair, straps and buses         --            1.95
nmos pair, distributed poly         26.8          6.69
nmos pair, total                    43.4          9.91
pmos pair, contacts                  9.2          1.73
pmos pair, straps and buses         --            1.52
pmos pair, distributed poly          6.4          1.59
pmos pair, total                    15.6          4.84
==============================  ============  ============

==============================  ============  ============
Bank, ohm a plate               before        now
==============================  ============  ============
licon                                5.41          3.25
mcon                                 0.29          0.36
met1 and li along the strips         --            0.08
via1                                 1.25          0.31
met2 straps, comb and spine          0.08          0.03
via2                                 1.71          0.19
via3                                 0.02          0.08
via4                                 0.19          0.06
met5 buses and headers               8.76          1.58
plate to channel (mim_bottom)        8.73          4.20
port to plate (mim_top)              8.97          1.72
==============================  ============  ============

The "before" column is the drawing that the specification was signed off on,
estimated the same way (its core counted cuts and poly only). The plan asked
for about 1.5 ohm a plate from everything but licon and mcon, and the bank
comes to 2.3 ohm: the buses stop 1.85 um short of the switch side and carry no
met4 strap, because both cost off-state capacitance (``failures.rst``).

``layout/reduce_extracted.py --series`` lumps the estimate into the reduced
netlists as plain resistors: ``mim_top`` between the tank port and every unit
MIM's top plate, ``mim_bottom`` between its bottom plate and the switch node,
and ``gate.MODEL`` into the gate of every pair device. We lump it into the
netlist rather than add a term in a post script, so every bench of the macro
(span, noise, start-up, the model's fit, selfcal) sees the same loss: the
swing, and with it the core's capacitance and the frequency, follow it, and the
noise bench's tank Q and its resistor noise come from the same netlist. The
layout configuration simulates Magic's own netlist, without the estimate.

With the estimate, the bank bench reads Q at code 31 of 49.9, 43.5 and 53.3 at
tt, ss_cold and ff_hot (``signoff sim ... bank`` on commit da82780), and 39.1
at ff_hot_highrc (``make crossings``), under the project's 40 there and listed
in ``signoff/pending``. The same drawing without the estimate reads 63.6, 55.9
and 66.1 (``make capacitance-only``). The drawing that the specification was
signed off on read 54.8, 48.4 and 56.7 without the estimate and 30.1 at tt with
it.

The span and noise benches at tt and ss_cold were run once without the
estimate (``make capacitance-only`` on commit da82780, the same drawing), beside
CI's run of commit bb32701, which simulates it lumped in. Both are
extracted; the noise figures are the noise bench's Leeson estimate:

=================================  ==========  ==========  ==========  ==========
Figure                             tt, C only  tt, with R  ss_cold,    ss_cold,
                                                           C only      with R
=================================  ==========  ==========  ==========  ==========
span, code 0 (GHz)                 2.6988      2.6982      2.6926      2.6914
span, code 31 (GHz)                2.1303      2.1291      2.0577      2.0577
tank Q, code 0                     6.01        5.82        7.01        6.80
tank Q, code 31                    6.20        6.03        7.39        7.16
swing, code 0 (V)                  1.293       1.254       1.480       1.445
phase noise at 1 MHz, code 0       -118.08     -117.54     -120.45     -119.95
phase noise at 1 MHz, code 31      -120.97     -120.47     -124.14     -123.62
=================================  ==========  ==========  ==========  ==========

The drawn resistance takes about 3% off the tank's Q, 3% off the swing and
0.5 dB off the phase noise, and moves the band by 1.2 MHz or less; most of the
tank's loss is the coil's (Q 8.0).

Reduced netlist
---------------

Magic's netlist of the bank holds every switch finger and every resistor bar
as a device, about 710 devices and 2,700 capacitors, which made a run of the
VCO five times slower than the schematic. ``layout/reduce_extracted.py`` writes
the netlist that ``signoff/abelia.toml`` simulates (key ``extracted``). It
merges the fingers of each transistor into one instance with nf and the summed
junctions, cuts each chain of resistor bars into three pieces and shares each
dropped node's capacitance between the two nearest kept nodes by its place
along the chain, puts every coupling under 1 fF to ground at both ends, and
adds the lumped series resistance above. Every capacitance of Magic's netlist
is kept, and the devices still match the schematic. ``make extract`` prints
Magic's wiring capacitance on each port of both cells. The layout configuration
keeps simulating Magic's netlist as a check on the reduction.
