Calibration logic through the OpenROAD flow
===========================================

``flow/flow.py`` takes ``rtl/abelia_cal.sv`` from RTL to a routed sky130hd
layout with the stock OpenROAD-flow-scripts in ``$FLOW_HOME``, then times the
result at each corner on its own and prints the figures that the ``flow_*``
rows of ``signoff/abelia.limits.toml`` judge::

    python3 flow/flow.py          # or: make flow
    signoff sim signoff/abelia.toml flow

==========================  ==================================================
File                        Use
==========================  ==================================================
``flow/config.mk``          the flow's design configuration
``flow/abelia_cal.sdc``     clocks, port delays, crossings, the derate
``flow/flow.py``            runs the flow and the timing, prints the figures
``flow/sta.tcl``            one Liberty corner in OpenROAD: slack or power
``flow/reports.py``         reads the flow's metrics and ``sta.tcl``'s logs
==========================  ==================================================

What the script does
--------------------

1. It empties ``build/flow`` and runs ``make -f $FLOW_HOME/Makefile`` with
   ``DESIGN_CONFIG=flow/config.mk`` and ``WORK_HOME=build/flow``. All the
   flow's logs, reports and results go there. The run goes from synthesis
   through floorplan, placement, clock tree, global and detailed routing and
   fill to the final report and GDS. The flow's ``make lvs`` can't read the
   kit's cell netlists, so the script leaves it out, and it runs no DRC deck.
2. It runs ``flow/sta.tcl`` in OpenROAD three times on ``6_final.odb`` with
   the flow's ``6_final.spef``. Each run reads ``flow/abelia_cal.sdc`` with
   propagated clocks and loads one Liberty file only: the slow and the fast
   corner for the worst setup and hold slack, then the typical one for the
   power. ``check_setup`` must come out clean in each run.
3. ``flow/reports.py`` reads the route violations from the flow's
   ``5_2_route.json``, the cells and their area from ``6_report.json``, and
   the slacks and power from the three logs. A missing, cut-short or garbled
   report stops the script with a non-zero exit, and it then prints no
   figure.

Synthesis reads the SystemVerilog with Yosys's built-in ``read_slang``
(``SYNTH_HDL_FRONTEND = slang``). With the platform's adder map, the edge
counter's increment became a ripple chain of half-adder cells. That chain met
the divided clock at the slow corner with only 0.007 ns to spare, against
1.078 ns with ABC's own logic, so ``ADDER_MAP_FILE`` is empty.

Limits are counts, not times: two threads for every OpenROAD step
(``NUM_CORES = 2``; the timing runs take one), and at most 16 detailed-routing
iterations. If routing has not converged by then, the violations left are
counted and the ``flow_routing`` row fails. The detailed router's seed is fixed
(``OR_SEED = 1``), and two runs, one on all eight cores of the machine and one
held to two by ``taskset``, gave the same figures.

Corners
-------

The flow repairs at two corners (``CORNERS = slow fast``), with 0.1 ns of
setup and hold margin (``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``). The
Liberty files are from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`` and
stand for the macro's ss_cold and ff_hot corners:

=======  =================================  =================================
Corner   Liberty                            Why
=======  =================================  =================================
slow     ``sky130_fd_sc_hd__ss_n40C_1v60``  ss, -40 C, 1.60 V; slower than
                                            ``ss_100C_1v60`` at this supply
fast     ``sky130_fd_sc_hd__ff_100C_1v95``  ff, 100 C, 1.95 V; faster than
                                            ``ff_n40C_1v95`` at this supply
typical  ``sky130_fd_sc_hd__tt_025C_1v80``  power only
=======  =================================  =================================

Both timing runs use the flow's single OpenRCX extraction
(``rcx_patterns.rules``, nominal wiring). No corner has its own maximum or
minimum RC yet.

Clocks and constraints
----------------------

``ref_clk`` runs at 32 MHz (31.25 ns). ``div_clk`` is the oscillator over 16.
At code 0 at the fast hot corner it runs at about 171 MHz, and at 2.733 GHz / 16
at the worst crossing. The SDC gives it 5.0 ns (200 MHz) for margin.

The two clocks are asynchronous to each other (``set_clock_groups
-asynchronous``). Each path between them is a crossing that the logic makes
safe:

* the gate enters the ``div_clk`` domain through two flip-flops
  (``gate_sync``);
* the count is read in the ``ref_clk`` domain only after the gate has been
  closed for two reference cycles, so ``edges`` is static when it is sampled;
* the counter is cleared asynchronously from the ``ref_clk`` domain
  (``counter_reset_n = rst_n & ~clear``) while the gate is closed.

``rst_n`` is an asynchronous reset of both domains, with a false path from
the port. It is released while enable is still low, as the macro's power-up
order requires. Every register then already holds its reset value, so none
changes at the release.

The static pins (``enable``, ``window``, ``ratio``) have input delays and the
outputs (``code``, ``done``, ``error``, ``count``) have output delays against
``ref_clk``. Each is 20% of the period (6.25 ns) at most and 0 at least. A
``sky130_fd_sc_hd__buf_2`` drives every input, and each output carries 10 fF.
The delays count from the clock's edge at the port, not from its mean arrival
at the registers. A derate of 5%, early 0.95 and late 1.05, applies to cell
and net delays in the SDC itself. The flow repairs with it, and the timing
runs judge with it. On the slow corner's setup path, it takes the slack from
1.269 ns (SDC without the derate) to 1.078 ns.

Power is OpenSTA's ``report_power`` at typical during a counting window. The
static pins hold still (input activity 0). Both clocks run at the SDC's
rates: ref_clk at 32 MHz and div_clk at 200 MHz, which is faster than the
oscillator's 152.5 MHz at 2.44 GHz. The edge counter counts on every
``div_clk`` cycle and the window timer on every ``ref_clk`` cycle: bit *i* of
each makes 2\ :sup:`-i` transitions per cycle of its clock. Outside a window
the counter stops, so the figure is the block's power while it counts.

Figures
-------

These were measured with ``python3 flow/flow.py`` on the tree of this commit,
on a machine with eight cores. ``signoff sim signoff/abelia.toml flow`` gave
the same figures and met all five ``flow_*`` rows.

======================  ==========  ==============================================
Figure                  Value       Source
======================  ==========  ==============================================
route_violations        0           ``5_2_route.json``, after the last iteration
setup_slack_slow_ns     1.0781      ``div_clk``, edges[0] to edges[9]
hold_slack_slow_ns      0.5246
setup_slack_fast_ns     3.8110
hold_slack_fast_ns      0.1399      input ``window[6]`` to ``timer[6]``
cell_count              906         standard cells, 211 well taps included,
                                    1493 fill cells not
area_um2                6433.67     their area; die 16329 um^2, 42% utilised
power_mw                0.4301      typical, counting window as above
======================  ==========  ==============================================

The flow's own final report, which loads both corners in one session, gave
1.078 ns of setup and 0.134 ns of hold slack.

The whole script took 112 s and 118 s of wall time in two runs on eight cores
(make 110 s in the first, the three timing runs about 2 s). Held to two cores
with ``taskset -c 0,1``, it took 122 s, and ``signoff sim`` took 129 s.
