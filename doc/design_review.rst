Design review
=============

The plan was read for faults before any design work, and it was fixed as the
table shows. A second reading of the plan, with nothing simulated, added S1
and S2; each was then run on the shortest bench that shows it. Figures come from the schematic, at the bench and corner named, run
with ``signoff sim signoff/abelia.toml BENCH --corner CORNER``.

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
     - pfet_01v8_lvt pair of 320 um at L 0.35, nfet_01v8_lvt pair of 120 um at
       L 0.15 (the lowest Vgs and a third of the gate capacitance of L 0.35),
       and a tail mirror at L 0.5 rather than 1 um, so that its vdsat stays near
       85 mV.
     - ``tail_headroom`` row on the startup bench at ss_cold (Vds minus Vdsat
       of the tail device, enable high, no oscillation).
   * - R2
     - high
     - A model from 1/(2 pi sqrt(LC)) reads 0.5 to 1.4% high.
     - Not built yet: the model and its bench come later.
     - Pending (``model``, ``model_agreement``).
   * - R3
     - medium
     - Off switch nodes biased to vdd see 2.42 V at ff_hot.
     - Off-state bias at vdd/2, not 0.7 vdd: with the kick when enable falls a
       0.69 vdd tap still reached 2.14 V at ff_hot in the bank bench.
     - ``bank_switch_stress`` row on the bank bench, every corner.
   * - R4
     - medium
     - The tail filter is not settled at enable, and a drain switch kicks its
       gate.
     - Filter resistor bypassed while rst_n is low. Enable steers the output
       current between the core and a narrow path to vdd, which holds the
       output drain near where the core holds it.
     - The benches start with the filter settled. The supply-ramp runs at
       ss_cold and ff_hot are not run yet (pending).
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
     - Every unit uses the kit's cap_mim_m3_1 model. The band was moved down
       after the first span run (see ``failures.rst``).
     - ``span_bottom`` at ff_hot: 2.17 GHz.
   * - R8
     - medium
     - selfcal runs past the default 30-minute limit.
     - The 1.3 us search run was timed first: 10 min at tt. That projects to
       about 85 min for the 11 us selfcal run, so its bench sets
       ``minutes = 120``. ngspice lowers trtol to 1 in any deck with an XSPICE
       device, which doubles the time points (see ``failures.rst``), so the
       projection exceeds the plan's 20 to 40 minutes. In the last CI run of 2026-12-25 it took 45 min.
     - Run time of selfcal in the README's results.
   * - R9
     - low
     - .noise at the balanced point cannot see the tail device's noise.
     - F includes a tail term from the tail device's noise at twice the
       carrier, weighted as derived in ``phase_noise.rst``.
     - noise bench prints ``f_core`` and ``f_total``.
   * - R10
     - low
     - A window of 0 or a dead oscillator ends the search at code 0 with done.
     - A window of 0 never starts and raises error. A window with no edge
       stops the search with error high and done low.
     - The self-checking logic bench with the cases window 0, ratio 0, enable
       falling mid-window and no divided clock is not built yet (pending).
   * - S1
     - medium
     - The span rows can pass on the schematic while the drawn core, with its
       extra wiring capacitance, misses the band.
     - The span rows are meant for the extracted core and bank at every corner.
       Until they are drawn, the schematic figures stand with the layout listed
       as pending, and the top of the band keeps 56 MHz of margin at ff_hot (2.656 GHz).
     - Pending (``layout``, ``extracted_core``).
   * - S2
     - medium
     - With ibias removed and enable low, the self-biased clock input still
       conducts from vdd to vss.
     - abelia_clock_input has an enable that cuts the first inverter's current
       and parks its output at vdd, so the divider's clock rests low, and the
       divider has keepers, so a stopped clock leaves no node at mid-rail. The
       bias dividers of the buffer and of the bank's off-state tap hang from
       their own enable buffers, so they draw nothing while disabled.
     - ``power_down_current`` row on the clock_input bench (whole macro, enable
       low, ibias removed): 0.06 uA at tt, 5.3 uA at ff_hot.
