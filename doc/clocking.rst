Clocking
========

Rebuilt half-rate clock
-----------------------

The rising edge of ``ck`` sets an SR latch through the set path, and the same edge, sent through the live
delay line, resets it. The set path (``dl_setpath``) is a one-stage copy of the line's zero-code path, so only
the programmed delay separates the two edges. Each latch input has its own ``pulse_gen`` (125 ps at tt),
``ck1g`` rises one gate after the set pulse and ``ck1g_b`` one gate after the reset pulse, and both are
buffered alike by ``ck1g_buf``.

The odd retiming master of each final stage runs on ``ck1g`` and its slave on ``ck1g_b``, each open while its
clock is low. Both clocks must therefore be high together at every hand-over, so that master and slave are
never open at once. The project holds this overlap at 50 ps or more over the clock bench's mismatch samples
(row ``clock_ck1g_overlap``).

The live line (``dl_line``) has 31 coarse cells with the clock broadcast to every cell, so one coarse step is
two NAND gates. A thermometer code selects where the edge turns back. A 7-bit fine bank of switched MOS gate
loads follows the chain, with a unit of half the weight of bit 0 (``fh``) for the trim, and it scales with the
coarse step over the corners.

.. list-table:: Delay line, schematic, ``dline`` bench, whole CI run of commit 14338b3
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Coarse step (ps)
     - 73.2
     - 99.9
     - 55.7
   * - Coarse span (ps)
     - 2269
     - 3098
     - 1728
   * - Largest fine step (ps)
     - 1.53
     - 2.19
     - 1.16
   * - Half unit's step (ps), over bit 0's
     - 0.77, 0.51
     - 0.77, 0.42
     - 0.61, 0.54
   * - Fine range (coarse steps)
     - 2.48
     - 2.51
     - 2.46

Line codes
----------

The line is longer than a period (the set path alone takes 454 to 755 ps over the corners), so an edge is
always somewhere inside it, and its 40 code lines pass ``dl_code_latch`` on fixed phases of ``ck``. The
coarse lines and ``sw`` pass a latch open while ``ck`` is low: a coarse code raised while ``ck`` is high makes
a runt, while with ``ck`` low a change only drives return nodes that are already low. The fine lines and ``fh``
pass flops of their own, clocked by ``ck`` delayed by two inverters, and the bank's switch gates move inside
the bank's free window, after the previous rising edge has left the bank and before the next one enters it.
The latches are dynamic, so ``ck`` must run whenever the codes matter.

The ``code_step`` bench writes codes as the logic's flops launch them (430 ps after ``ck``) while the line
carries edges: the fine code across 63 and 64 both ways, the coarse code up and down by one, the half unit and
one fine code, at 55% and 45% duty. It also reads the free window, from the previous edge leaving the bank
(``fine_out`` falling) to the next one entering it (the first stage's driver input rising), against every
move of a switch gate. The table gives the bench in the whole CI run of commit 04733d2, schematic, without
mismatch.

.. list-table:: Code steps while the line carries edges, ``code_step`` bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit (project rows)
   * - Missing or extra edges, runts
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Reset edge beyond its step, fine and half-unit changes (ps)
     - 0.15
     - 1.14
     - 0.02
     - 5
   * - The same on coarse changes, which come only with a calibration in idle (ps)
     - 0.22
     - 3.31
     - 0.04
     -
   * - Switch gates move after ``ck`` rises (ps)
     - 183 to 380
     - 258 to 525
     - 133 to 282
     -
   * - Margin to the previous edge leaving the bank (ps)
     - 181
     - 113
     - 248
     - 50
   * - Margin to the next edge entering it (ps)
     - 249
     - 131
     - 309
     - 50

With the fine flops on ``ck`` itself the switch gates moved 110 to 313 ps after ``ck`` at tt and 164 to
435 ps at ss, 18 ps after the previous edge had left the bank at ss. At the crossing of ss with -40 C the
delayed flops leave 172 and 112 ps (signoff sim on the tree of commit d175f19).

Calibration
-----------

The calibration arithmetic is in ``bobsled/calib.py`` and ``rtl/bobsled_dl_cal.sv``. The coarse walk starts at
code 1, and ``Nc`` is the last code of the first run of 1s that follows a 0. Running out of codes, or ``Nc``
below 4, is a span error. The rest search (coarse at ``Nc``) and the fine search (set path with its cell
switched in, line at coarse 0) are binary searches taken at the midpoint between the last 1 and the first 0.
Each search runs in both PD positions. The swapped PD samples the set path on the line's edge, so its read is
inverted before the search uses it, and both rest searches use the one ``Nc`` of the normal walk. The half
period is ``H = (Nc*Nf + Nr)/2``, rounded to the nearest step and loaded as coarse ``floor((H - 3Nf/4)/Nf)``
with the remainder in the fine bank, which leaves the fine code between ``3Nf/4`` and ``7Nf/4`` and the trim
room either way.

Half-period trim
----------------

The search measures only cell ``Nc`` and cell 0, while each code's delay holds its own turning cell's gate,
and the pulse generators, latch, buffers and final stage add their own share. The trim removes both. After
the PD search the duty detector (``dcd``) reads the main final stage's outputs ``main_p`` and ``main_n``
through a matched selector, averages each in two RC stages, and compares the averages in a StrongARM
(``dcd_comp``) on ``ck250`` behind a chopper. On a 1010 pattern the difference of the averages is
``VDD (UI_even - UI_odd) / T`` plus the pair's own rise and fall term, about 1.9 mV per ps, and on 0101 the
first term changes sign and the second does not. The logic (``rtl/bobsled_trim.sv``, the same rules in
``bobsled/trim.py``) runs four 6-bit searches on the trim ``t`` in half fine steps, -32 to 31, one for each
pattern and chopper position, and loads fine ``f0 + floor(t/2)`` and ``fh = t mod 2``, with ``t`` the mean of
the four midpoints. Searches pinned at opposite ends of one pattern set ``trim_stuck``, any other pinned search
``trim_range``, and either keeps ``t = 0``. The logic waits 44 cycles of ``ck250`` after each code (the
detector settles within 0.5 ps of E in 96 to 148 ns) and 64 after the enable and each pattern change.

.. list-table:: Duty detector, schematic, ``dcd`` bench, runs of the bench by signoff sim without mismatch on the detector as committed
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Null over both patterns and chopper positions (ps of E)
     - 0.06
     - 0.08
     - 0.15
   * - Gain (mV per ps of E)
     - 1.90
     - 1.72
     - 1.96
   * - Settling within 0.5 ps of E after 50 ps (ns)
     - 116
     - 148
     - 96
   * - Ripple at the worst sampling phase (mV)
     - 0.15
     - 0.11
     - 0.46

The ``clock`` bench runs each mismatch sample through the trim as the lane would: the sample's PD in both
positions from a short deck, the line and the chain's share from the line run, the search and the trim on the
model with that sample's figures, and the rebuilt clock and final stage on transistors at the code that the
trim leaves. The line run walks the coarse codes with each code held two cycles and read in the second,
because the cycle right after a coarse change read up to 25 ps slow at ss. The fine bits are then scaled onto
the chain code's own delay, a scale of 1.002 to 1.018 over every sample.

.. list-table:: Even/odd at the main final mux over 10 mismatch samples a corner, ``clock`` bench, whole CI run of commit 04733d2
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - After the trim, transistors (ps)
     - 0.03 to 0.94
     - 0.74 to 6.08
     - 0.25 to 1.02
     - 10 (project row), 5 (goal)
   * - Before it, the model with each sample's figures (ps)
     - 0.02 to 19.0
     - 0.12 to 43.4
     - 0.03 to 26.2
     -
   * - Least ``ck1g`` and ``ck1g_b`` high overlap (ps)
     - 108
     - 151
     - 79
     - 50 (project row)
   * - Least retime margin, both duties (ps)
     - 292
     - 379
     - 245
     - 150 (project rows)

Two ss samples miss the 5 ps goal (samples 1 and 2, 5.08 and 6.08 ps), and the trim's flags stayed clear in
all 30. The lane itself still takes its trim from the block runs' clock and
reads 3.4, 3.0 and 7.8 ps at the near-end pads at tt, ss and ff in the same run.

Tracking and periodic recalibration
-----------------------------------

Data-mode tracking is not built yet. The plan takes it from the same detector on ``ck1g`` and ``ck1g_b``
(its second input pair) against the reading stored at the end of training, moving the live fine code one
step at a time through the code latch and never trading a coarse step in data mode, which would bring back
another cell's turn gate. Near an end of the fine range the lane raises a flag asking for a recalibration.
Until then a periodic recalibration, which runs only in idle and includes the trim, is the only drift
correction. If idle is cleared during it, the search aborts, the saved codes are restored, the line is given
time to settle, and only then is ``ready`` asserted.
