Design review
=============

The plan was reviewed before design work by reading and arithmetic against the specification and its
locked rows. Each fault below was shown with a concrete failing case, and the plan was changed. No limit
was eased. A second reading of the plan added the cases in the second table. The tests and runs named in
the last column are the ones in this repository; a row that names a part not built yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At coarse 0 the line is a copy of the set path, so its edge reaches the PD on the PD's own sampling
       edge. An offset of one sign reads 1 at code 0 and 0 at code 1, the walk stores ``Nc = 0``, the set
       and reset pulses overlap and ``dl_span_err`` never fires.
     - high
     - The coarse walk starts at code 1, and ``Nc`` is the last code of the first run of 1s after a 0.
       Running out of codes, or ``Nc`` below 4, is a span error.
     - ``tests/test_calib.py`` (PD offset of either sign, a line too short, ``Nc`` below 4); the ``lane``
       bench computes its codes with this walk. The logic bench cases come with the logic.
   * - 2
     - An edge error ``e`` moves the even UI by ``+e`` and the odd UI by ``-e``. With a 4 ps fine step and a
       4 ps PD offset at ss the mismatch from quantisation and offset alone is 11.6 ps.
     - high
     - Budget restated as UI difference. 7-bit fine bank with a step of at most 1.5 ps at ss, midpoint
       searches, both PD positions averaged, rebuilt clock carried on the rising edges of Q and QB.
     - ``dline`` bench (``fine_step_ps``, ``fine_cover``), ``tests/test_calib.py`` (averaging cancels a
       PD offset), ``lane`` bench ``even_odd_ps`` at the final 2:1 output (3.6, 3.0 and 2.7 ps at tt, ss
       and ff with identical coarse cells; cell mismatch is the second review's case 3, still open).
   * - 3
     - The pull-down replica on the ``zq`` node can never reach VDD/3, and a one-sided search stacks the
       pull-up's error onto the pull-down (55.05 ohm at ff).
     - high
     - Replica B over six pull-down copies on an internal node at the VDD/3 tap, same comparator input,
       half-step leg during each search.
     - Comes with the impedance calibration and the logic (``zcal`` bench). Pending.
   * - 4
     - The half period drifts about 1 ps/K after training, 2 ps of UI difference per kelvin, and a busy
       port never idles to recalibrate.
     - high
     - Master line with its own PD tracks in bursts and moves the live fine code.
     - Comes with the master line, the logic and the model. Pending.
   * - 5
     - ``ck500`` and ``ck1g`` start from the same rising edge of ``ck`` through paths of similar depth, so the
       4:2 outputs change inside the setup window of the retiming latch.
     - medium
     - The divider that makes ``ck500`` runs on the falling edge of ``ck``.
     - ``lane`` bench ``retime_margin_ps``; ``prbs_errors_tt``.
   * - 6
     - The 8:4 stage takes half of each word 2 ns after launch, while the logic's outputs can arrive 2 to
       2.5 ns after launch at ss.
     - medium
     - Master-slave capture flops on the rising edge of ``ck250`` at the 8:4 input.
     - ``lane`` bench, whose words are launched by kit flip-flops on the lane's own ``ck250``. The flow's
       port budgets come with the logic.
   * - 7
     - An open or shorted ``zq`` pin still ends the binary search on a code, so ``ready`` asserts with no
       error.
     - medium
     - The neighbouring code must flip the comparator; a code at 0 or 15 without that flip sets ``zq_err``.
     - Comes with the logic and the model. Pending.
   * - 8
     - The resistor spread (1.44:1 from ff to ss) and the switch spread use up a 1.60:1 trim range.
     - low
     - Each switch carries at most 15% of its leg, one step is at most 5% of the slice, range at least
       1.7:1.
     - Driver sweep in ``benches/driver.py`` (``tests/test_driver.py``); the ``lane`` bench prints the
       chosen codes. The codes over mismatch come with the ``zcal`` bench.
   * - 9
     - On repeated bits the post slices oppose the main slices, so the driver draws 23.4 mW at the
       strongest preset, not 16.5 mW.
     - low
     - The driver is budgeted at the strongest preset, and energy is measured at the trained preset.
     - ``lane`` bench ``energy_pj_per_bit`` at tt.

Second review
-------------

A second reading of the plan found five more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tracking starts the master at the period code, whose fine part can sit anywhere from 0 to ``Nf``. At
       ``Nr = 2`` and 1.5 ps per step the master needs a code below 0 after about 2 K of heating, and the
       live line stops with it. The live line has only ``Nf/4`` of room either way, about 10 ps at ff
       against some 145 ps of drift from -40 to 105 C, and no flag is raised.
     - high
     - Both lines must trade one coarse step for ``Nf`` fine steps during data, without a glitch, before a fine
       code reaches its end, and the master's start code is normalised like the live one. A temperature ramp
       over the whole range runs in the model.
     - Not built yet (master line, logic, model); listed as ``tracking_handover`` in ``signoff/pending``.
   * - 2
     - With its inputs swapped the PD samples the set path on the line's edge, so it reads 1 for
       ``D`` in ``(0, Th)`` and ``(T0, T0 + Th)``. The unswapped search rules then find the wrong edge (a
       false span error at ff, a half period near 625 ps at ss).
     - high
     - The swapped read is inverted, and both rest searches use one common ``Nc``. The PD's truth table is
       simulated in both positions on transistors.
     - ``tests/test_calib.py`` (the swapped read left uninverted gives a wrong ``H``); ``dline`` bench
       ``pd_normal_errors`` and ``pd_swapped_errors`` at every corner.
   * - 3
     - Calibration measures all ``Nc`` cells but uses about half of them, so the half period carries the
       mismatch of the first half against the second (about 10 ps of UI difference at 3 sigma at ss with
       1% per cell), which identical cells in the lane deck never show.
     - medium
     - Coarse-cell mismatch belongs in the even/odd budget, with the cells sized for it, and calibration must
       be run over fixed-seed mismatch samples in the ``dline`` bench against the 10 ps limit.
     - Not built yet; listed as ``coarse_mismatch`` in ``signoff/pending``.
   * - 4
     - The master line has its own PD, never swapped while tracking. A PD2 offset plus line mismatch of
       15 ps walks the master ten fine steps from the period code at constant temperature, and the live
       code follows by 7.5 ps, 15 ps of UI difference, after the 150 ns lane deck has ended.
     - high
     - After each calibration the master settles on its own PD with the live code frozen, that code is
       stored as the reference, and the live code moves only with later changes from it.
     - Not built yet (master line, logic); listed as ``tracking_reference``.
   * - 5
     - The host clears idle half-way through a periodic recalibration, while the live line is being searched.
       Stopping at once leaves a coarse code near 3 in the line (a reset edge 120 to 380 ps after the set
       edge), and finishing first loses the host's words for microseconds.
     - medium
     - On an idle exit the search aborts, the saved codes are restored, the line settles, and only then is
       ``ready`` asserted. Data is sent only while ``ready`` is high. The case joins the logic bench.
     - Not built yet (logic); listed as ``recal_idle_exit``.
