Design review
=============

The plan was read for faults before any design work, and it was fixed as the
table shows (R1 to R10). A second reading of the plan, with nothing simulated,
added S1 and S2. The first cut was then read as netlists and waveforms and run
at tt, at the crossings and for 1.5 us after enable, which added R11 to R18.
A third reading, of the built specification, added R19 to R40 (below).
Each case names the row or run that covers it. Rows are judged by
``signoff run signoff/abelia.toml`` (the drawn core and bank extracted) and
``signoff run signoff/abelia_layout.toml``; ``doc/corners.rst`` holds the
crossing, ramp and mismatch runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - high
     - At ss_cold and 1.62 V the complementary stack leaves the tail device in
       triode, so start-up and phase noise fail there.
     - pfet_01v8_lvt pair at L 0.35 and nfet_01v8_lvt pair at L 0.15 (the
       lowest Vgs and a third of the gate capacitance of L 0.35), tail mirror
       at L 0.5, and a 200 um lvt steering switch that drops about 10 mV.
       After the drawn parasitics the pairs were cut to 180 and 100 um (R13,
       R18), which leaves the tail about 25 mV of saturation margin.
     - ``tail_headroom`` row on the startup bench at ss_cold (Vds minus Vdsat
       of the tail device, enable high, no oscillation).
   * - R2
     - high
     - A model from 1/(2 pi sqrt(LC)) reads 0.5 to 1.4% high.
     - The model finds the zero of the whole tank's susceptance with the
       coil's lumped two-port at the corner's temperature, and adds the
       Groszkowski shift from a third harmonic balanced across the tank
       (``doc/model.rst``).
     - ``model_agreement`` on the model bench at codes 0, 8, 16, 24 and 31 at
       every corner, which prints each term's share (``coil_loss_term``,
       ``groszkowski_term``).
   * - R3
     - medium
     - Off switch nodes biased to vdd see 2.42 V at ff_hot.
     - Off-state bias at vdd/2, not 0.7 vdd: with the kick when enable falls a
       0.69 vdd tap still reached 2.14 V at ff_hot in the bank bench.
     - ``bank_switch_stress`` row on the bank bench, every corner, on the
       first unit of each bit of the extracted bank.
   * - R4
     - medium
     - The tail filter is not settled at enable, and a drain switch kicks its
       gate.
     - Filter resistor bypassed while rst_n is low and for a one-shot of about
       90 ns after enable (R11). Enable steers the output current between the
       core and a narrow path to vdd.
     - ``make ramps``: the whole circuit from a supply ramp at ss_cold and
       ff_hot, with the tail current over the first and last window
       (``corners.rst``).
   * - R5
     - medium
     - The common-mode step at enable turns the followers off for 1 to 3 R C.
     - Follower gate bias from a 40 kOhm Thevenin per side, R C under 5 ns.
     - ``clock_input_startup`` row, settling from disabled behind the real core
       and buffer.
   * - R6
     - medium
     - An nfet_01v8 follower clips at ss_cold, and the clock input was sized
       for 0.4 V.
     - nfet_01v8_lvt followers biased at 0.75 vdd (1.35 V at 1.8 V). Both
       inverters of the clock input are lvt, because standard devices sit near
       subthreshold at the trip point at ss_cold.
     - clock_input bench at codes 0 and 31.
   * - R7
     - medium
     - With the full MIM expression code 31 lands at 2.28 to 2.30 GHz at ff_hot.
     - Every unit uses the kit's cap_mim_m3_1 model, and the band was widened
       (R18).
     - ``span_bottom`` at ff_hot and at ff_hot_highrc (``corners.rst``).
   * - R8
     - medium
     - selfcal runs past the default 30-minute limit.
     - The bench sets ``minutes = 120``. Its run time is cut at its cause
       (R17).
     - Run time of selfcal in the README's results.
   * - R9
     - low
     - .noise at the balanced point cannot see the tail device's noise.
     - F includes a tail term from the tail device's noise at twice the
       carrier, weighted as derived in ``phase_noise.rst``.
     - noise bench prints ``f_core``, ``f_tail`` and ``f_total``.
   * - R10
     - low
     - A window of 0 or a dead oscillator ends the search at code 0 with done.
     - A window of 0 never starts and raises error. A window with no edge
       stops the search with error high and done low.
     - ``logic_bench`` on the logic testbench (``sim/abelia_cal_tb.sv``,
       ``doc/logic.rst``), with the cases window 0, ratio 0, enable falling
       mid-window and no divided clock.
   * - S1
     - medium
     - The span rows can pass on the schematic while the drawn core, with its
       extra wiring capacitance, misses the band.
     - The core and bank are drawn, and every bench of the macro simulates
       them extracted.
     - ``span_top`` and ``span_bottom`` in ``signoff/abelia_layout.toml``
       (Magic's netlist) and in ``signoff/abelia.toml`` (the reduced one).
   * - S2
     - medium
     - With ibias removed and enable low, the self-biased clock input still
       conducts from vdd to vss.
     - abelia_clock_input has an enable that cuts the first inverter's current
       and parks its output at vdd, and the divider has keepers. The bias
       dividers of the buffer and of the bank's off-state tap hang from their
       own enable buffers, so they draw nothing while disabled.
     - ``power_down_current`` row on the clock_input bench (whole macro, enable
       low, ibias removed), every corner and crossing.
   * - R11
     - high
     - The filtered tail gate was kicked about 10 mV at enable and relaxed with
       the 0.9 us filter, so the carrier moved by 1% and the supply current by
       4% over the first 1.5 us, while span, power and noise read 30 to 55 ns
       after enable.
     - A one-shot in abelia_tail (a res_high_po and MIM delay and a few gates)
       holds the bypass closed for about 90 ns after enable. Every bench reads
       frequency, amplitude and power from 150 ns after enable.
     - ``tail_settle`` row (gate within 0.5 mV of the diode 150 ns after
       enable, every corner), ``tail_bypass_release`` (opens before 150 ns),
       and the drift to 1 us printed beside them.
   * - R12
     - high
     - The 4 um nfet_01v8 bypass switch was subthreshold at ss_cold (56 ns for
       the 4.4 pF).
     - A 6 um nfet_01v8_lvt in a p-well of its own, tied to the diode node,
       with a complementary dummy for its charge. The one-shot lasts more than
       five bypass time constants.
     - ``tail_bypass_tau`` (10 ns at most) and ``tail_bypass_length`` (five
       time constants at least) on the bypass bench, every corner and
       crossing.
   * - R13
     - high
     - The drawn core and bank add capacitance that the schematic did not
       carry, and the tank route belongs to neither cell.
     - A unit and a core slice were drawn and extracted first; the full
       extraction then showed about 260 fF more than the schematic, and the
       core was narrowed and the bank unit enlarged (``failures.rst``).
       abelia_vco carries an estimated 30 fF a side for the tank route.
     - ``span_top`` on the extracted blocks at every corner; the unit and
       slice figures in ``layout.rst``.
   * - R14
     - medium
     - The tail device's noise at twice the carrier reached the pairs (F_tail
       7.4 of 13.1 at ff_hot and 1.62 V).
     - A 3.1 pF MIM from the tail node to vss.
     - ``phase_noise`` and the stretch row at tt; ``startup_envelope`` (no
       squegging); with and without the capacitor in ``phase_noise.rst``.
   * - R15
     - medium
     - An ideal source held the tail fixture's output, so the noise bench
       could not see a tail capacitor.
     - The tail's short-circuit noise is read from a held copy and its share
       into the pairs through a 0 V sense source into a core fixture.
     - noise bench, ``make noise-without-tail-capacitor``.
   * - R16
     - medium
     - A tail capacitor moves the carrier, so a model fitted with the core
       biased some other way loses its budget.
     - The model's fit drives abelia_vco without its coil, so the core is
       biased through the real abelia_tail and its capacitor.
     - ``model_agreement`` at every corner (model bench).
   * - R17
     - high
     - CI took 49 to 82 minutes, selfcal alone 45 to 80, because ngspice lowers
       trtol to 1 in any deck with an XSPICE device.
     - search and selfcal run with ``set xtrtol=7`` and every oscillator
       transient at a 7 ps maximum step; the drawn blocks are simulated from a
       reduced extraction that runs as fast as the schematic.
     - CI wall time and selfcal's run time in the README's results.
   * - R18
     - high
     - The passive crossings squeeze the band from both ends.
     - The band was widened with a larger bank step against less fixed
       capacitance (5.4 um units with 19.5 um switches, narrower pairs).
     - ``make crossings``: span at ss_cold_lowrc and ff_hot_highrc, extracted
       and settled, with 157 and 68 MHz of margin (``corners.rst``).

Third round
-----------

The built specification was read again as netlists, layout and waveforms, with
runs of its own (DRC and LVS of both drawn cells, lumped resistors in the
extracted netlists, both passive crossings, an independent logic testbench, the
flow re-timed at both fast Liberty files, and one-line changes to the model).
R19 to R24, R35, R36, R39 and the band's part of R40 are built; the others
wait for the work that the plan orders after the layout, and say so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - R19
     - high
     - Capacitance-only extraction simulated no contact or via resistance;
       8.7 ohm a plate took the bank's Q at code 31 at tt from 54.7 to 39.0.
     - Arrays of cuts on every via, two licon columns on the inner switch
       strips, wide met5 buses. The layout script estimates each plate's
       series resistance from its drawn cut counts (5.9 ohm a plate against
       17.7 with the old buses), and the reduced netlists carry it as lumped
       resistors in every bench (``layout.rst``).
     - ``bank_q`` at every corner with the estimate: 49.9, 43.5 and 53.3 at
       tt, ss_cold and ff_hot.
   * - R20
     - medium
     - The core's gates were contacted at one end: 43 ohm a side on the nmos
       pair and 15 on the pmos pair.
     - Both ends strapped with rows of licons: 9.9 and 4.8 ohm, lumped into
       the gates of the reduced core in every bench.
     - The estimate in ``layout.rst``; ``phase_noise`` with it; span and
       noise without it (``make capacitance-only``) recorded beside the
       signed-off figures.
   * - R21
     - medium
     - The bank's tank buses were not mirrored: 197.5 and 204.6 fF.
     - tank_p's header reaches further past its ring row, to match the fringe
       of tank_n's half buses at the array's ends: 193.0 and 192.2 fF.
     - ``bank_tank_balance`` and ``core_tank_balance`` rows (1% at most) in
       ``signoff/abelia_layout.toml``.
   * - R22
     - medium
     - No guard ring round either pair.
     - A closed ptap ring round the nmos pair and a closed ntap ring in the
       pmos pair's well, each with met1 all round.
     - DRC and LVS in ``signoff/abelia_layout.toml``; the layout picture.
   * - R23
     - low
     - The layout fault was caught by 9 fF at one corner.
     - A new slip: the bank's tank headers drawn alike, which leaves tank_n
       3.5% heavier than tank_p.
     - The fault ``tests/faults/tank_headers_alike.patch``, caught by
       ``bank_tank_balance`` (3.53% against 1%, read once at tt, since Magic's
       wiring capacitance is the same at every corner; CI's run of bb32701).
   * - R24
     - high
     - One code near 2.44 GHz moved the tank by 24 to 29 MHz, and the search
       could land up to 42 MHz high.
     - The bank's step comes from a smaller MIM alone (5.03 um, switch kept).
     - span at every corner and crossing (``corners.rst``); the model bench
       prints the step near 2.44 GHz and the worst search error over a sweep
       of the target.
   * - R25
     - high
     - Standby draws 2.06 mA and loses the code.
     - Not built yet; the standby work follows the layout.
     - None yet.
   * - R26
     - medium
     - Nothing measures the tail's flicker noise upconverted.
     - Not built yet.
     - None yet.
   * - R27
     - high
     - A code held through a rising enable over-stresses the on switches.
     - Not built yet. Today the code is 0 whenever enable is low, so no
       bench holds a code through enable.
     - None yet.
   * - R28
     - medium
     - The disabled clock input on out_n parks its bias node above vdd.
     - Not built yet; the clock path work follows the layout.
     - None yet.
   * - R29
     - low
     - The divider bench is not driven through the real clock input.
     - Not built yet.
     - None yet.
   * - R30
     - medium
     - The count's decision is taken combinationally across clock domains.
     - Not built yet.
     - None yet.
   * - R31
     - low
     - The edge counter wraps.
     - Not built yet.
     - None yet.
   * - R32
     - medium
     - Six one-line changes to the model pass its tests.
     - Not built yet.
     - None yet.
   * - R33
     - low
     - Hold is timed at one fast Liberty file.
     - Not built yet.
     - None yet.
   * - R34
     - medium
     - Records name runs that did not make them.
     - Not built yet, beyond the figures of this round, which name their runs.
     - None yet.
   * - R35
     - high
     - Shrinking the switch with the unit raises code 31 over 2.30 GHz.
     - The switch stays at 19.5 um; code 0's capacitance at tt is 343.4 fF
       against 340.3 fF before.
     - span at every corner and both passive crossings, extracted.
   * - R36
     - high
     - Licon sets a floor of about 5.4 ohm a plate, and the buses added 7.
     - Two licon columns on the two inner strips (3.25 ohm); vias and buses
       come to 2.3 ohm, not the plan's 1.5, because wider buses and met4
       straps cost off-state capacitance.
     - ``bank_q`` at every corner. At ff_hot_highrc it reads 39.1 and is
       listed in ``signoff/pending``.
   * - R37
     - medium
     - A slot that ends mid-search would keep a trial code.
     - Not built yet (standby).
     - None yet.
   * - R38
     - medium
     - The 344-cycle search needs longer decks.
     - Not built yet (the count's crossing).
     - None yet.
   * - R39
     - medium
     - CI's 30-minute aim cannot be met with a 36-minute selfcal, and more
       benches add to it.
     - signoff starts the runs in the order of the locked rows, and the 30
       carries samples come before selfcal, so the project cannot start it
       first. The carries bench leaves out the divider, which halves each
       sample, so selfcal starts 6 minutes in rather than 10; the selfcal deck
       uses KLU (13% less time, the same figures); the model's fit runs four
       runs at a time at the lowest priority; the unit tests and the layout
       configuration, at a lower priority, run beside the macro's. No new
       extraction was added. The 30-minute aim stays unmet.
     - CI's run of commit bb32701: 57 minutes, selfcal 46.4 minutes from 6.2
       minutes in (README).
   * - R40
     - medium
     - With the coil's Q at 5.5, code 31 at ss_cold_lowrc rises.
     - The MIM is 5.03 um, so code 31 there reads 2.2637 GHz with that coil
       (``make low-q-coil``). Noise and start-up with that coil are not run
       yet.
     - ``corners.rst``.
