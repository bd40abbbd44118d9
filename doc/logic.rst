Calibration logic
=================

abelia_cal (``rtl/abelia_cal.sv``) picks the bank code at power-up. It counts
the divided clock against the 32 MHz reference over a window of reference
cycles and compares the count with a target, one code bit at a time from bit 4
down to bit 0. We check it in Icarus around the real-number VCO model
(``model/abelia_vco_model.sv``), so every expected count comes from the model's
own frequency.

==========  =========  ====================================================
Port        Direction  Use
==========  =========  ====================================================
ref_clk     in         32 MHz reference
rst_n       in         asynchronous reset, active low
enable      in         starts the search, through two flip-flops
div_clk     in         oscillator over 16, counted by a 10-bit counter
window      in         counting window in reference cycles (7 bits)
ratio       in         target as f / (16 x 32 MHz) x 64 (12 bits), 305 for
                       2.44 GHz
code        out        bank code (5 bits)
done        out        the search has ended with a code
error       out        the search has stopped without one
count       out        the last window's count (10 bits)
==========  =========  ====================================================

The search
----------

Counting rising edges of ref_clk from the first one after enable rises, the
first two move enable through the synchroniser and the next four are the wait.
The first trial, code 16, appears on the sixth edge. Each bit then takes
window + 3 cycles: one for the code to settle, the window itself, and two for
the count to cross back. On the last of them the count is latched and the bit
is kept when

    count x 64 > ratio x window

which means the oscillator is too fast and needs more capacitance. The next
trial sets the next bit below, and after bit 0 done rises and the code holds
until enable falls. With the product's window of 64 the search ends on the
341st edge after enable (the 2 synchroniser edges plus 339), and with a window
of 2 on the 31st.

The gate reaches the edge counter through two flip-flops on div_clk, so each
window counts within one edge of f x window / (16 x 32 MHz). At 2.44 GHz and a
window of 64 that is 305, and one edge is 8 MHz.

Special cases
-------------

- A target above the band keeps no bit and ends at code 0, one below it keeps
  every bit and ends at code 31, both with done. Ratio 0 and ratio 4095 are
  such targets.
- A window of 0 never starts. error rises on the third edge after enable and
  stays until enable falls.
- A window that counts no edge stops the search with error high, done low,
  count 0 and the code holding the bits kept so far.
- When enable falls, the search runs on for two more edges and the third
  clears code, done and error. count keeps its last value.
- rst_n clears every output at once. Once it is released with enable high, the
  search starts again as if enable had just risen.

The testbench
-------------

``sim/abelia_cal_tb.sv`` holds one model instance for each corner
(``tests/cases/model_tt.params``, ``model_ss_cold.params`` and
``model_ff_hot.params``), all driven by the logic's code, and div_clk comes
from the corner under test. A second, idle instance of each corner gives the
bench its frequency table, code by code. Each model's enable stands for the
macro's enable, so a dead oscillator is simply a model left disabled. Before
each search the bench parks every divided clock low, so a search always starts
from the same divider phase and repeats its counts exactly.

The reference is written from the rules above and is checked on every falling
edge of ref_clk, half a cycle after the edge that set the outputs:

- code 0, done 0, error 0 and the old count for the first five edges, then
  code 16 on the sixth;
- in each window, the trial code and the previous count held throughout;
- at each decision, the count within one edge of the model's frequency at the
  trial code times window / (16 x 32 MHz);
- the next trial (or the final code and done) from that count by the rule;
- the final outputs held for 8 cycles.

The decision is judged from the count that the logic actually latched, and
after each decision the reference follows the trial that the logic set, so one
wrong decision counts as one failure. Where the bench also knows the answer
from the frequency table (the table, the corner and window cases), it compares
the final code with the table's, unless some trial on the way lies so close to
the target that a count one edge off would turn its decision.

=====================  ========================================================
Case                   What it checks
=====================  ========================================================
CORNER_w64_r305        the product search at 2.44 GHz, at each corner
CORNER_w2_r305         the 2-cycle window of the transistor benches
CORNER_table           31 targets, one between each pair of neighbouring codes
CORNER_above_band      a target 3% above code 0 ends at code 0
CORNER_below_band      a target 3% below code 31 ends at code 31
tt_w1_r305             the shortest window
tt_w127_r305           the longest window
ratio_0, ratio_0_w1    ratio 0 ends at code 31
ratio_4095             ratio 4095 ends at code 0, also at window 127
window_0               error without a start, cleared when enable falls
enable_drop            enable falls 30 cycles into the second window and rises
                       again 8 cycles later
reset_mid_search       rst_n falls 20 cycles into the third window, away from
                       either clock edge, and is released 3 cycles later
dead_oscillator        no divided clock, error in the first window
oscillator_stops       the oscillator stops after the second window
on_count_w64           a target placed exactly on the first trial's count
on_count_w2            the same with a window of 2
=====================  ========================================================

The on_count cases run the search once to learn the first trial's count, then
again with ratio = count x 64 / window, so that count x 64 equals
ratio x window. The rule drops bit 4 there. A decision taken with >= keeps it,
which is the planted fault ``tests/faults/decision_ge.patch``.

The bench prints a line for each case, a ``FAIL`` line naming the case for each
failed check, and ``failures = N`` at the end. It stops with a non-zero exit
when a parameter file is missing or unreadable, when the model's frequency sits
at either end of its 1 to 4 GHz bisection (a parameter it never read), or after
100,000 reference cycles.

The reset test
--------------

``sim/abelia_cal_reset_tb.sv`` asserts rst_n with every input unknown from
power-up, from high impedance, and in the middle of a search with the inputs
at x, z, 0 and 1. While rst_n is low it toggles both clocks between 0 and 1,
x and 1, and 0 and z, and after each edge counts the output bits (code, done,
error and count, 17 in all) that are not 0 or 1. It also releases rst_n with
enable low and checks for 8 cycles. It prints ``unknown_outputs = N``. Its own
test (``tests/test_logic.py``) removes count from the reset branch with
``tests/faults/count_not_reset.patch`` and expects a non-zero figure.

The search top
--------------

``sim/abelia_cal_model_search.sv`` runs one search from reset around the model
for the calibrate bench. ``make logic`` builds it, and it runs from a folder of
its own, for example at tt::

    mkdir -p build/calibrate/tt && cd build/calibrate/tt
    vvp -n ../../logic/abelia_cal_model_search.vvp \
        +params=../../../tests/cases/model_tt.params +window=64 +ratio=305

which prints, with the files that ``make model`` wrote on commit 74fadca::

    window 1: trial 16, count 294
    window 2: trial 8, count 313
    window 3: trial 12, count 303
    window 4: trial 10, count 308
    window 5: trial 11, count 306
    code = 11
    done = 1
    error = 0
    count = 306
    freq_ghz = 2.444394

freq_ghz is the model's frequency at the final code. The model takes its file
as a parameter, so the top copies the +params file to
``abelia_cal_model_search.params`` in the working folder before the model reads
it. Runs that share a folder share that copy, which is why concurrent runs need
folders of their own.

``+ref_half_ps=N`` moves the reference's half period from its 15,625 ps. The
model bench uses it to sweep the target between the ratio pin's 8 MHz
steps: it runs the search once for every ratio whose target lies in the
model's band and for half periods of 15,625, 15,612, 15,599 and 15,587 ps
(about 2 MHz apart at 2.44 GHz), and prints the largest distance of the chosen
code's frequency from its target (``search_error_worst_mhz``), the same over
targets of 2.30 to 2.60 GHz only (``search_error_band_mhz``), and the model's
step between the two codes either side of 2.44 GHz (``step_near_target_mhz``).
The search keeps a bit only when its count beats the target, so it lands above
the target by up to one code step and one count edge; the sweep's worst case
lies just above the frequency of a code.

Running
-------

``make -s logic`` (``sim/run_logic.sh``) builds both benches and the search top
into ``build/logic``, runs the two benches and prints their logs. It fails when
a bench stops before its end or does not print its figure exactly once. It is
signoff's ``logic`` bench, which ``signoff sim signoff/abelia.toml logic``
runs alone.

=========================  ===========  =======  ================
Figure                     Row          Limit    Measured
=========================  ===========  =======  ================
logic.failures             logic_bench  0        0 (2,250 checks)
logic.unknown_outputs      logic_reset  0        0 (84 checks)
logic.failures, >= fault   faults       above 0  69
=========================  ===========  =======  ================

All three come from ``make -s logic`` with the parameter files that ``make
model`` wrote on commit 74fadca, the fault's on a copy of the tree with
``tests/faults/decision_ge.patch`` applied. The whole run took 92 s of one
core on commit 74fadca, compilation included.

The parameter files are the model fit's at each corner
(``tests/cases/model_*.params``, written by ``make model``). With them the
searches at ratio 305 and a window of 64 end at code 11 at tt, 9 at ss_cold and
12 at ff_hot. The bench takes every expectation from the model's output, so it
needs no change when ``make model`` rewrites them.
