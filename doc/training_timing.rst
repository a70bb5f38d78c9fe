Training timing
===============

The sequencer in ``bobsled_logic`` trains the lane after the reset is released. It runs on ``ck250`` (4 ns a
cycle), and the settle and sample counters of the searches count every cycle. Each step is a fixed number of
cycles except the coarse walk, whose length follows ``Nc``, the rest searches, which run twice when the
boundary rule redoes them, and the half-period load, whose division takes one subtraction per coarse code.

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
     - Computes ``H`` by shift and add and divides it into the coarse and fine codes by repeated
       subtraction. Each wide sum takes three cycles, so the load takes 31 to 34 cycles.
   * - Taps
     - ``S_TAPS``
     - Holds the new codes for 32 cycles so the line and the serializer settle, then enters ``S_READY``.
       Ready rises one cycle later from its output flop.

Times at the corners
--------------------

Every figure below comes from the logic in Icarus on the model (``python3 -m benches.training``), with the
PD and comparator models answering from each corner's block figures. The block figures are the parameter sets
that the ``model`` bench wrote from its runs (``signoff sim`` of bench ``model`` at tt, ss and ff, tree at
commit 59322ad, 2026-12-21, the slice extracted and every other block from its schematic). The logic is the RTL of commit 8136f9c.

A step runs from the entry of its state or search mode to the entry of the next. The fine searches end at the
edge that takes their last PD read, the taps step ends at the rise of ``ready``, and the bring-up runs from
the reset release to the rise of ``ready``, so the steps add up to the bring-up.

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
     - 124
     - 124
     - 136
   * - Taps and ready
     - 136
     - 136
     - 136
   * - Bring-up
     - 3282
     - 3898
     - 3518
   * - Periodic recalibration
     - 3016
     - 3632
     - 3252
   * - Idle exit to ready after an abort
     - 152
     - 152
     - 152
   * - Rest searches run
     - 2
     - 4
     - 2
   * - PD reads in the bring-up
     - 336
     - 424
     - 368

The walk is longest at ff, where the coarse step is shortest and the walk ends at ``Nc = 17``, against 13 at
tt and 10 at ss. At ss the swapped rest search at ``Nc = 10`` ends at its lowest code, so the logic redoes both rest
searches at ``Nc = 9``, as the model's calibration does. The redo costs 196 cycles (784 ns) and makes ss the
slowest corner.

Recalibration and its abort
---------------------------

With idle and recalibration enable set in ``CTRL``, the sequencer leaves ``S_READY`` after ``INTERVAL``
units of 256 cycles and runs the impedance and delay-line steps again. New trim codes are held until the
line also passes. A recalibration skips the bias wait and ends in ``S_SETTLE`` (32 cycles) in place of the
taps step, so it takes the bring-up less the reset step. The run used an interval of 1 and timed the
recalibration from the sequencer leaving ``S_READY`` to the return of ``ready``. The recalibration ended
without an error flag at every corner.

An idle exit during a recalibration aborts both searches and restores the codes in use before it. In the
run the exit was written while the delay-line step was in its rest searches, and ``ready`` returned 136 ns
after the ``word_clk`` edge that took the write: the stages that bring the request to ``ck250``, the
32-cycle settle on the restored codes and the ready flop. The abort sets ``CAL_STATUS.recal_aborted``, and
the result registers keep the figures of the codes in use (see the register map).

Budget
------

The architecture's budget (bobsled-lane architecture, Budgets) gives the bring-up 4 us before the
half-period trim is added, and the specification's stretch row asks for 10 us in the model. The slowest
corner in this run is ss at 3.90 us, with the boundary redo, which leaves 0.10 us of the 4 us and 6.10 us of
the stretch row's 10 us. tt takes 3.28 us and ff 3.52 us.

Trace
-----

.. figure:: plots/training_trace.png

   Bring-up at tt, logic at commit 8136f9c on the model with the tt block figures: replica codes and
   comparator decisions (top), line codes with the sw and PD-position controls (middle) and the
   synchronised PD reads that the search uses (bottom). The vertical lines mark the steps of the table.

Running it
----------

The parameter sets are the ``training/corner.json`` files of the ``model`` bench's run folders, copied to one
folder as ``tt.json``, ``ss.json`` and ``ff.json``.

.. code-block:: sh

   python3 -m benches.training --sets build/timing/sets --out build/timing/run

The command builds the RTL, runs ``benches/logic/timing.py`` at each corner and writes the traces
(``trace-<corner>.json``), the table (``timing.txt``) and the plot (``doc/plots/training_trace.png`` unless
``--plot`` names another file). The state and mode names are read from the enums in the RTL, and a trace
whose steps are missing or out of order fails the run.
