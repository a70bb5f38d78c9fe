Training timing
===============

The sequencer in ``bobsled_logic`` trains the lane after the reset is released. It runs on ``ck250`` (4 ns a
cycle), and the settle and sample counters of the searches count every cycle. Each step is a fixed number of
cycles except the coarse walk, whose length follows ``Nc``, the rest searches, which run twice when the
boundary rule redoes them, the half-period load, whose division takes one subtraction per coarse code, and
the half-period trim, whose decisions read again on every tie of the duty detector.

Steps
-----

.. list-table:: Bring-up steps, in order
   :header-rows: 1
   :widths: 18 22 60

   * - Step
     - State
     - What it does
   * - Reset
     - ``S_RESET``
     - Releases the reset synchronisers, then waits 64 cycles for the reference current and the replica bias
       and for the first word on ``word_clk``.
   * - Impedance
     - ``S_IMPEDANCE``
     - Searches the pull-up code on replica A, then the pull-down code on replica B with the found pull-up.
       Each search takes four binary decisions and two neighbour checks, eight cycles a decision, and the
       pull-up search starts with one window that only lets the replica settle.
   * - Coarse walk
     - ``S_DELAY_LINE``
     - Steps the coarse code from 1 to ``Nc + 1``. Each code gets 5 settle cycles and 8 PD samples, and the
       majority of the eight is registered before it decides (14 cycles).
   * - Rest searches
     -
     - Two 7-bit searches of the fine code at coarse ``Nc``, normal and swapped PD, 14 cycles a bit. When
       either ends at its lowest code, both are redone at ``Nc - 1``.
   * - Fine searches
     -
     - The same two searches on the set path with its cell switched in and the line at coarse 0.
   * - Half-period load
     -
     - Computes ``H`` by shift and add and divides it into coarse ``c = floor((H - 3 Nf/4)/Nf)`` and fine
       ``f0``, which lies in ``[3 Nf/4, 7 Nf/4)``, by repeated subtraction. Each wide sum takes three cycles,
       so the load takes 33 to 36 cycles.
   * - Half-period trim
     - ``S_TRIM``
     - Enables the duty detector, sends 1010 and then 0101 on ``main_o`` and runs four 6-bit searches of the
       trim ``t`` on the live fine code and half unit, one for each pattern and chopper position. Each
       decision is the majority of 8 synchronised detector samples. The four results are combined into
       ``t``, and the line takes ``f0 + floor(t/2)`` and the half unit ``t mod 2``.
   * - Taps
     - ``S_TAPS``
     - Holds the new codes for 32 cycles so the line and the serializer settle, then enters ``S_READY``.
       Ready rises one cycle later from its output flop.

Times at the corners
--------------------

Every figure below comes from the logic in Icarus on the model (``python3 -m benches.training``), with the
PD, comparator and duty detector models answering from each corner's block figures. The block figures are
the parameter sets that the ``model`` bench wrote in the whole CI run of commit 4b49aa1 (the slice extracted
and every other block from its schematic). The detector is each corner's nominal detector in
``bobsled/dcd.py``, whose figures are placeholders until the detector bench reports them, with no chain
share. The logic is the RTL with the half-period trim and a settling count of 44, in the tree after commit 76e998b.

A step runs from the entry of its state or search mode to the entry of the next. The fine searches end at the
edge that takes their last PD read, the load ends at the entry of ``S_TRIM``, the taps step ends at the rise
of ``ready``, and the bring-up runs from the reset release to the rise of ``ready``, so the steps add up to
the bring-up.

.. list-table:: Step times in ns, logic on the model
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - tt
     - ss
     - ff
   * - Reset (bias wait)
     - 266
     - 266
     - 266
   * - Impedance searches
     - 404
     - 404
     - 404
   * - Delay-line coarse walk
     - 788
     - 620
     - 1012
   * - Rest searches
     - 784
     - 1568
     - 784
   * - Fine searches
     - 780
     - 780
     - 780
   * - Half-period load
     - 132
     - 132
     - 144
   * - Half-period trim
     - 5660
     - 5660
     - 5660
   * - Taps and ready
     - 136
     - 136
     - 136
   * - Bring-up
     - 8950
     - 9566
     - 9186
   * - Periodic recalibration
     - 8684
     - 9300
     - 8920
   * - Idle exit to ready after an abort
     - 156
     - 156
     - 156
   * - Rest searches run
     - 2
     - 4
     - 2
   * - PD reads in the bring-up
     - 336
     - 424
     - 368
   * - Trim decisions in the bring-up
     - 24
     - 24
     - 24

The walk is longest at ff, where the coarse step is shortest and the walk ends at ``Nc = 17``, against 13 at
tt and 10 at ss. At ss the swapped rest search at ``Nc = 10`` ends at its lowest code, so the logic redoes both rest
searches at ``Nc = 9``, as the model's calibration does. The redo costs 196 cycles (784 ns) and makes ss the
slowest corner before the trim.

The trim takes the same 1415 cycles at every corner, since no decision tied in these runs. Its 24 decisions
each take 57 cycles: ``TRIM_SETTLE_CYCLES`` (44 at reset) from the code reaching ``dl_fine_o`` to the first
sample, 8 samples, and 5 cycles for the registered sum of the code, the synchroniser, the decision and the
reload of the count. The first decision after the enable and after the change to 0101 waits
``TRIM_START_CYCLES`` (64 at reset) in place of the 44, which adds 40 cycles, and the combine and the final
code take 7 more. A tie of four reads 8 more
samples at once (9 cycles) without a new settle.

.. list-table:: Trim step in cycles
   :header-rows: 1
   :widths: 60 20

   * - Part
     - Cycles
   * - 24 decisions of 44 + 8 + 5 cycles
     - 1368
   * - Start settling after the enable and the pattern change, 2 x (64 - 44)
     - 40
   * - Combine, final code and done
     - 7
   * - Trim step
     - 1415

Recalibration and its abort
---------------------------

With idle and recalibration enable set in ``CTRL``, the sequencer leaves ``S_READY`` after ``INTERVAL`` units
of 256 cycles and runs the impedance and delay-line steps and the half-period trim again. The trim is part of
the delay-line calibration, so a recalibration re-trims the line on the new load, with the pattern words on
``main_o`` while the driver stays in idle. New impedance codes are held until the line also passes, and the
line codes, the trim and its flags are applied together when the trim ends. A time-out of the trim keeps the
old codes and sets ``recal_failed``, as the other steps do. A recalibration skips the bias wait and ends in
``S_SETTLE`` (32 cycles) in place of the taps step, so it takes the bring-up less the reset step. The run used
an interval of 1 and timed the recalibration from the sequencer leaving ``S_READY`` to the return of
``ready``. The recalibration ended without an error flag at every corner.

An idle exit during a recalibration aborts the searches and the trim and restores the codes in use before it.
In the run the exit was written while the delay-line step was in its rest searches, and ``ready`` returned
156 ns after the ``word_clk`` edge that took the write: the stages that bring the request to ``ck250``, one cycle
for the busy flags of the aborted search to clear, the 32-cycle settle on the restored codes and the ready
flop. The abort sets ``CAL_STATUS.recal_aborted``, and the result registers keep the figures of the codes in
use (see the register map).

Budget
------

The architecture's budget (bobsled-lane architecture, Budgets) gives the bring-up 4 us before the
half-period trim and 3 us for the trim, 7 us in all, and the specification's stretch row asks for 10 us in the
model. Before the trim the slowest corner is ss at 3.91 us, with the boundary redo, which leaves 6.09 us of the
stretch row. The trim adds 5.66 us at every corner, so ss reaches 9.57 us, tt 8.95 us and ff 9.19 us, and
0.43 us of the 10 us are left at ss. The trim's part exceeds the architecture's 3 us for the trim.

The settling count of 44 comes from the detector bench, where the detector settles to within 0.5 ps of E in
148 ns at ss (37 cycles), so the count leaves 19% over it. While the start count is the larger, the trim's
time grows by 22 x 4 ns for each cycle of ``TRIM_SETTLE_CYCLES`` and by 2 x 4 ns for each cycle of
``TRIM_START_CYCLES``. With the start count at 64, the stretch row holds at ss for a settling count of up to
48 cycles. ``TRIM_TIMEOUT`` at reset (n = 8, 4096 cycles) is 2.9 times the 1415-cycle step. Ties lengthen
the step by 9 cycles each.

Trace
-----

.. figure:: plots/training_trace.png

   Bring-up at tt, logic with the half-period trim on the model with the tt block figures: replica codes
   and comparator decisions (top), line codes with the sw, PD-position and detector enable controls
   (middle) and the synchronised PD reads and detector decisions that the searches use (bottom). The
   vertical lines mark the steps of the table. The plot is made by ``benches/training.py``.

Running it
----------

The parameter sets are the ``training/corner.json`` files of the ``model`` bench's run folders, copied to one
folder as ``tt.json``, ``ss.json`` and ``ff.json``. A set written before the trim has no ``trim`` section,
so we added ``"trim": {"detector": "<corner>"}`` to each to take the corner's nominal detector.

.. code-block:: sh

   python3 -m benches.training --sets build/timing/sets --out build/timing/run

The command builds the RTL, runs ``benches/logic/timing.py`` at each corner and writes the traces
(``trace-<corner>.json``), the table (``timing.txt``) and the plot (``doc/plots/training_trace.png`` unless
``--plot`` names another file). The state and mode names are read from the enums in the RTL, and a trace
whose steps are missing or out of order fails the run.
