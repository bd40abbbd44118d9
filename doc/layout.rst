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

A unit is drawn mirror-symmetric about its centre line. The two MIMs sit side
by side with their top plates under the tank buses, and the switch lies on the
centre line under the gap between the bottom plates. Its three fingers give
strips p n p n, and four met2 straps join the strips of each node and reach the
bottom plate's via2 column. The diffusion stops 0.9 um under the plates' top
edge, and above it each resistor's met1 runs to its own plate. Each bias resistor is seven bars of 80/7 um joined
by li jumpers, under its MIM, with bar 1 beside the switch and the last bar's
lower head dropping to the bit's bias line. Below each row of units runs a
channel of met2 lines (vss over the substrate tie, gate0 to gate4, bias0 to
bias4), and every unit drops its gate and bias stubs onto its own bit's lines.

The unit pitch follows the sizes. Across, it is twice the larger of
``1.05 + UNIT_MIM + 0.8`` (capm, plate overhang and half the plate spacing) and
the resistor span beside the switch. Up, it is the resistor bars and the
channel, ``5.3 + 80/7 + 4.16 + 0.6``, until the switch finger grows past the
plate. The table gives the pitch for the sizes that the wider band may need.

=========  ==========  ===  ===============
MIM (um)   switch (um)  nf   pitch (um)
=========  ==========  ===  ===============
4.8        14           3    13.3 x 21.49
5.0        14           3    13.7 x 21.49
5.6        17           3    14.9 x 21.49
5.6        17           4    14.9 x 21.49
=========  ==========  ===  ===============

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
with buses of the same net. Each unit's partner across the centre then sees its
unit turned half a turn, tank_p for tank_n. The tank buses are met5 at the
minimum width of 1.6 um, one over each MIM column, and leave the dummy columns
bare. tank_p's buses rise to a header above the array and tank_n's fall to one
below it, so both nets see the same wire. Drawn 4 um wide over every column
and all alike (an early draw at the 4.8 um unit), the buses gave 136 fF between
tank_p and tank_n and 113 fF from each to vss. At the 5.4 um unit the bank now
extracts to 22 fF between the tank nets and 56 and 61 fF from tank_p and tank_n
to vss. The header below the array sits next to the drivers' tracks, so tank_n
carries about 5 fF more to vss than tank_p.

The spare is drawn like a unit but with every node on vss: the switch's
strips, its gate, the bias ends and both plates of each MIM (the top plate
through via3 onto its own bottom plate). Each of its devices then has all its
terminals on one net and LVS drops it. The dummies of the ring hold only their
two MIMs, with both plates on vss in the same way, besides their slice of the
channel and the substrate tie. The MIMs are what must match. Drawn as full
units, the ring added 84 switch fingers and 392 resistor bars, and one span run
at tt took 64 s with the extracted bank against 21 s with the extracted core. The schematic
needs no line for the spare or the ring.

A spine of met3 lines on the array's left picks up each channel line in every
row and runs down to the drivers. Under the array, in one row, sit the five
bit drivers (abelia_bank_select, one single-gate device per finger), the enable
buffer, the divider of four 3 um bars with the tap between bars 2 and 3, and
the 14 um decap. The pass gates of bits 3 and 4 are 1 and 2 um wide, drawn as
parallel fingers. Their nets run on met2 tracks between the nmos and the pmos
row.

=============  =====  ===================================
Port           Metal  Where
=============  =====  ===================================
tank_p         met5   header above the array
tank_n         met5   header below the array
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

Reduced netlist
---------------

Magic's netlist of the bank holds every switch finger and every resistor bar
as a device, about 710 devices and 3,500 capacitors, which made a run of the VCO
five times slower than the schematic. ``layout/reduce_extracted.py`` writes the
netlist that ``signoff/abelia.toml`` simulates (key ``extracted``). It merges
the fingers of each transistor into one instance with nf and the summed
junctions, cuts each chain of resistor bars into three pieces and shares each
dropped node's capacitance between the two nearest kept nodes by its place
along the chain, and puts every coupling under 1 fF to ground at both ends.
Every capacitance of Magic's netlist is kept, and the devices still match the
schematic. The span bench reads within 3.2 MHz of Magic's own netlist at every
corner, and the layout configuration keeps simulating Magic's netlist as a
check on the reduction.
