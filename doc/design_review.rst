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
       bench computes its codes with this walk. ``logic`` bench cases ``pd_offset_plus``,
       ``pd_offset_minus``, ``setpath_late``, ``setpath_early``, ``line_short`` and ``nc_below_4`` on the RTL.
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
     - ``logic`` bench cases ``comparator_offset_plus`` and ``comparator_offset_minus`` (±12 mV) on the RTL
       around ``bobsled/zq.py``. The ``zpu`` and ``zpd`` rows over mismatch come with the ``zcal`` bench.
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
     - The divider that makes ``ck500`` runs on the falling edge of ``ck``. Finding 10 undid this: the rebuild
       path is about 390 ps longer than the divider path, so with every divider on the rising edge the change
       sits 235 to 377 ps from any ``ck1g`` edge at both duties.
     - Rows ``retime_margin_45`` and ``retime_margin_55`` (``clock`` bench); ``lane`` prints both margins.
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
     - ``logic`` bench cases ``zq_open``, ``zq_short``, ``comparator_stuck_high`` and
       ``comparator_stuck_low``: ``zq_err`` set and the previous codes kept.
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
     - Not built yet. The plan now tracks with the duty detector and never trades a coarse step in data
       mode; listed as ``dl_tracking`` and ``tracking_range_flag`` in ``signoff/pending``.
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
     - ``logic`` bench case ``recal_idle_exit`` (abort, saved codes restored, 32 cycles of settling, then
       ``ready``).

Review of the first lane
------------------------

The first lane (schematic, tt, ss and ff, 256 PRBS7 bits a corner) was read with its waveforms, and the plan
revised after it was read once more. The numbers follow on from the plan's own list of findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - ``ck500`` comes from the falling edge of ``ck``, so each 4:2 change lands a fixed rebuild delay after
       a ``ck1g`` edge, on the hold side, and 100 ps earlier at 45% duty. At ss and 45% it reaches the
       closing edge of the retiming latch.
     - high
     - The serializer's timing moves so that each change sits near the middle of the ``ck1g`` period at
       every corner and both duties, from a clock that never stops or glitches during calibration.
     - All three dividers of ``clk_div`` turn on the rising edge of ``ck``. Rows ``retime_margin_45`` and
       ``retime_margin_55`` (150 ps, above the retiming latch's 144 ps setup at ss) over 10 samples at every
       corner in the ``clock`` bench; the lane's first run goes at 45% duty and its second at 55%, and it
       prints both margins.
   * - 11
     - The pulse generators, latch halves, ``ck1g`` buffers and mux clock devices follow the loop open, about
       11 ps of UI difference at 3 sigma, and identical cells never show it.
     - high
     - A ``clock`` bench over 10 fixed-seed mismatch samples at every corner, with the chain sized for it or
       the loop closed around the rebuilt clocks.
     - Row ``clock_even_odd`` over 10 samples at every corner in the ``clock`` bench, each sample at its own
       calibrated code. The chain was widened and its share is within 1.9 ps; the live line's coarse-cell
       mismatch still gives 10.3 to 24.5 ps in 5 of 27 samples (whole CI run of commit b198a3c), so the row
       is listed with its attempts and a loop closed around ``ck1g`` and ``ck1g_b`` comes next. The model's
       clock adds the chain's own even/odd at its corner (``benches/chain.py``).
   * - 12
     - ``dline`` printed the PD truth-table errors but no row held them, and the lane's codes never read
       the PD.
     - medium
     - ``pd_normal_errors`` and ``pd_swapped_errors`` are project rows (at most 0). The logic reads the PD
       model ``calib.read``.
     - Rows ``pd_normal_errors`` and ``pd_swapped_errors`` at every corner. The ``lane`` and ``model`` benches
       run the logic's bring-up on the model built from their corner's ``dline`` run (with its measured PD
       offsets in both positions) and use the codes it leaves (``benches/train.py``).
   * - 13
     - Even/odd was taken at the final mux, and a 1010 pattern at the pads would mix in rise against fall.
     - medium
     - Two periodic segments at the pads, 1100 and 0110, after each run's PRBS.
     - ``lane`` bench ``even_odd_ps`` from the segments, ``even_odd_mux_ps`` beside it;
       ``tests/test_measure.py`` and ``tests/test_lane.py``.
   * - 14
     - The lane cost 16 CPU s per bit and 2.8 GB per run, 50 minutes of CI on 8 cores.
     - high
     - Per-run models with only the used bins, a channel of fewer and longer lines, words from sources timed
       by one kit flop.
     - ``tests/test_spice_bins.py`` (byte-identical waveforms); the ``lane`` bench prints
       ``lane_cpu_s_per_bit`` and ``lane_peak_rss_mb`` (6.5 to 6.8 s and 447 MB at tt, ss and ff in the whole
       CI run of commit b198a3c, against a goal of 5 s and 0.5 GB; the miss is listed as ``ci_cpu``).
   * - 15
     - On a fresh clone ``make test`` stopped at a missing pytest.
     - low
     - ``make lane`` and ``make test`` build their own virtual environment first.
     - The README's two commands, run on a fresh clone.
   * - 16
     - Each side of the final mux pulled up only when the other clock fell, so the pair switched 120 ps
       apart with a 0.44 V common-mode bump.
     - medium
     - The true and complement sides switch together.
     - Row ``pair_skew`` (±20 ps at the near-end pads) at every corner. With the predrivers balanced the
       ``skew`` bench reads -9.0, -17.2 and -19.1 ps at tt, ss and ff; ``common_mode_mvpp`` printed.
   * - 17
     - The near end rang at the channel's 6.6 ps lines under the lane's 10 ps step, 220 mVpp.
     - medium
     - The channel's lines are 9.9 ps and longer, and the channel check holds the near end behind an ideal
       50 ohm source at the lane's solver settings.
     - ``python3 -m benches.channel_spice --check`` (near-end ripple 3.6 mVpp, limit 5) and
       ``tests/test_channel.py``.
   * - 18
     - The eye width floated its threshold.
     - medium
     - The width is taken at 0 V.
     - ``tests/test_measure.py`` (an offset eye, width UI less half the edge).
   * - 19
     - A serializer clock from ``ck1g_b`` or the live set path stops or glitches during calibration.
     - high
     - One divider chain from a clock whose code never changes; ``sw`` written only while ``ck`` is low.
     - The dividers run on ``ck``, whose code never changes. Row ``ck250_edge_errors`` (0) from the
       ``clock_corner`` bench: a calibration's sequence of codes and a reset in the middle of one at every
       corner.
   * - 20
     - The pad figure as first written read half the UI difference.
     - high
     - Twice the departure of the phase difference from one UI.
     - ``tests/test_measure.py`` (odd boundaries 6 ps late read 12 ps, either sign and order).
   * - 21
     - A comparator offset moves no row of the model, because replica B cancels it.
     - medium
     - The ``model`` bench prints the model's own figures at its corner, and the fault that must move a model
       row is aimed at one of them.
     - Rows ``model_zpu``, ``model_zpd``, ``model_even_odd`` and the model's eye at ss, from the ``model``
       bench at the logic's codes; the fault ``slice_base_leg`` (the slice's base leg drawn at 1.41 um, now in
       ``layout/drv_slice.py``) turns ``model_zpu`` from 50.2 to 82.1 ohm at ss (``signoff sim`` of the
       ``model`` bench on the patched extraction) and is caught in the fault phase of the whole CI run of
       commit 39bd93d.
   * - 22
     - 5 CPU s per bit and 30 minutes of CI do not follow from the fixes alone.
     - medium
     - Each bench's CPU at one corner is measured before its rows land; the whole of CI stays under about
       240 CPU minutes.
     - The README's CPU table and the CI time: about 370 CPU minutes, and 57 minutes in the whole CI run of
       commit 39bd93d, over the budget, listed as ``ci_cpu`` in ``signoff/pending``. 340 CPU minutes in the
       whole CI run of commit 4b49aa1 (finding 37).

Review of the trained lane
--------------------------

The lane as trained by its own logic, with the slice drawn and extracted, was read again with runs on copies
at one corner at a time, and the plan was revised for what it found. The rows below are the logic's share,
the proofs' cost, the half-period trim and the order of the remaining work. Findings 31 to 36 belong to
the driver and the model package, and their rows come with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - ``Nc`` comes from the walk in the normal PD position alone. When the offset is larger than the gap
       between ``Nc`` coarse steps and one period, the swapped rest search ends at its lowest code and the
       average keeps the offset: 7.1 to 7.7 ps of half-period error over ±15 ps of PD offset and ±5% line
       speed at every corner.
     - high
     - When either rest search ends at its lowest code, both are redone one coarse code lower, in the logic
       (``rtl/bobsled_dl_cal.sv``) and in the model (``bobsled/calib.py``) alike.
     - Row ``model_half_period_sweep`` (2.5 ps) and ``model_half_period_sweep_failures`` (0) from the
       ``model`` bench, which sweeps PD offset and line speed on its corner's measured line: 1.25 ps at tt on the line of a ``signoff sim`` run of
       the ``model`` bench (tree of commit 15d851a), and 0.80, 1.19 and 0.83 ps on the typed tt, ss and ff sets,
       against 7.14, 7.15 and 7.69 ps without the redo.
       ``logic`` bench cases ``boundary_*`` on both sides of the boundary at three corners' line figures,
       each holding the logic's codes to the model's and the loaded half-period error to 2.5 ps. The fault
       ``logic_boundary_rule`` (the redo removed from the RTL) is caught by them: 7 of 43 cases fail with it (the three ``*_above`` cases, ``bringup_ss``,
       ``pd_offset_walk``, ``recal_success`` and ``recal_idle_exit``; logic bench on a patched copy of commit
       8136f9c).
       ``tests/test_calib.py`` and ``tests/test_model_bench.py`` hold the rule's arithmetic by hand-worked
       answers.
   * - 24
     - The stock flow on the logic failed setup by 8.4 ns at the slow corner: the ``Nc*Nf`` multiply and
       compare of the load in one cycle, the 20-bit time-out compare ahead of every branch, the binary
       searches and the read-back.
     - high
     - The half-period load is shift-and-add over several cycles, the time-out compare and the majority
       decision are registered, and the read-back mux feeds a register. No multicycle path is used.
     - Rows ``flow_drc``, ``flow_slack_slow`` and ``flow_slack_fast`` from the ``flow`` bench
       (``flow/run.sh``): 0 violations, worst slack +0.167 ns at the slow corner
       (setup) and +0.099 ns at the fast corner (hold), 5,234 cells after synthesis, on the RTL of commit
       8136f9c. The first trial on the older logic read -8.53 ns.
   * - 25
     - ``idle`` reached the slice select while the data still had a capture flop and the latch tree to pass,
       so entering idle cut the last word and leaving it sent the pipeline's bits first.
     - medium
     - The driver's idle is asserted only when the bytes launched one and two cycles earlier were both
       quiet (``IDLE_DELAY`` = 1), so it covers whole idle bytes at every corner.
     - The ``idle`` bench (whole transistor deck from the clock receiver to the pads, streams recorded from
       the RTL): the serializer's latency is 7.76, 8.00 and 7.57 ns at tt, ss and
       ff, which leaves 0.81 to 0.89 ns at the entry and 3.1 to 3.3 ns at the exit with ``IDLE_DELAY`` = 1.
       The undelayed idle cut one word at tt, and ``IDLE_DELAY`` = 2 cut the first word after the exit at every
       corner (runs of the bench with the streams given by the rule). Driven from the RTL of commit b69809d at tt
       (``signoff sim``, 1144 CPU s): 0 words cut or split, 0.84 ns of margin at the entry and 3.20 ns at
       the exit, 0.008 mV of differential in idle. ``logic`` bench case ``idle_latency`` (the driver's idle against the rule every cycle, and every data
       span whole words) and ``electrical_idle``.
   * - 26
     - After a failed recalibration the result registers read 0, and after an idle-exit abort they read
       partial values with no flag, while the old codes stay in use.
     - medium
     - The search results are latched with the codes they produced. An aborted recalibration sets its own
       flag in ``CAL_STATUS``, which also holds the fields reserved for the half-period trim.
     - ``logic`` bench cases ``recal_failure`` (the result registers keep the old figures)
       and ``recal_idle_exit`` (the abort flag is set, the results are kept, and the flag clears on a
       training request and on a later recalibration that applies its codes).
   * - 27
     - Overrides of the line, trim and preset codes took effect while data flowed, line codes reached the line
       unretimed (a fine change from 63 to 64 or a coarse change with an edge in the line moved the reset
       edge by up to 186 ps or made a runt), and two time-outs could never fire at their reset values.
     - high
     - Overrides and preset changes reach the outputs only while the driver idles with no data in the
       serializer. Each time-out's reset value sits at least twice above its step's longest run at any
       corner's figures. The line's 40 code lines pass ``dl_code_latch``: the coarse lines and ``sw`` a latch
       open while ``ck`` is low, the fine lines and ``fh`` flops of their own on ``ck`` delayed by two
       inverters, so each group moves when its own part of the line holds no rising edge. The slice select
       that breaks before it makes comes with the driver.
     - ``logic`` bench cases ``codes_wait_for_idle``, ``override_readback`` and ``timeout_margin``, with
       ``timeout_reset``, ``timeout_impedance``, ``timeout_delay_line``, ``timeout_taps`` and ``trim_dither``
       each firing. The ``code_step`` bench (codes launched 430 ps after ``ck`` as the logic's flops launch
       them, fine 63 and 64 both ways, coarse up and down, the half unit and one fine code, at 55% and 45%
       duty): rows ``code_step_edge_errors`` and ``code_step_runts`` at 0 and ``code_step_reset_jump_fine``
       (5 ps), and ``code_step_window_early`` and ``code_step_window_late`` (50 ps) on the fine bank's free
       window. In runs of the bench by signoff sim on the tree of commit d175f19 without mismatch it found no
       missing or extra edge and no runt at tt, ss and ff, the reset edge at most 0.15, 1.14 and 0.02 ps
       beyond its step on fine and half-unit changes (0.22, 3.31 and 0.04 ps on coarse changes, which come
       only with a calibration in idle), and window margins of 181 and 249 ps, 113 and 131 ps and 248 and
       309 ps.
   * - 28
     - Even/odd over mismatch came from the live line's loaded coarse cell, which calibration never measures:
       5 of 30 samples over 10 ps, 24.5 ps at worst.
     - high
     - A half-period trim closes the loop after the PD search: the duty detector (``dcd``, a matched
       selector on ``main_p`` and ``main_n``, two RC stages a side, a chopper and a StrongARM) reads a 1010 and
       a 0101 pattern in both chopper positions, and the logic trims the live fine code and the half unit to
       its null (``rtl/bobsled_trim.sv``, ``bobsled/trim.py``).
     - Row ``clock_even_odd`` over 10 samples at tt, ss and ff, each sample at the code that the trim leaves
       on the model with the sample's own line, chain share and PD, simulated on transistors, with the figure
       before the trim from the model beside it. In the whole CI run of commit 04733d2 the 30 samples read
       0.03 to 0.94 ps at tt, 0.74 to 6.08 ps at ss and 0.25 to 1.02 ps at ff after the trim on transistors,
       where 14 of them were over 10 ps before it on the model (43.4 ps at worst). The least ``ck1g`` overlap
       was 108, 151 and 79 ps (row ``clock_ck1g_overlap``, 50 ps). Rows ``clock_trim_stuck`` and ``clock_trim_range``
       at 0, ``model_even_odd`` and ``model_trim_flags`` from the ``model`` bench, the ``dcd`` bench's rows
       ``dcd_null`` (1 ps), ``dcd_normal_errors``, ``dcd_swapped_errors``, ``dcd_settle``, ``dcd_start`` and
       ``dcd_ripple``, and the fault ``dcd_chopper_stuck`` (the chopper left in one position, 32 of 32 reads
       wrong in the swapped position at every corner). ``logic`` bench cases ``trim_plus``, ``trim_minus``,
       ``trim_stuck_high``, ``trim_stuck_low``, ``trim_range``, ``trim_dither``, ``trim_restart`` and
       ``trim_in_recal``, each holding the logic's trim to ``bobsled/trim.py`` and the UI difference left to
       one half step of the best code, with the faults ``logic_trim_read``, ``logic_trim_settle`` and
       ``logic_trim_handoff``.
   * - 29
     - The fine step measured 1.47 ps at tt and 2.0 ps at ss against 0.93 and 1.25 ps in the comments, so one
       code moves the UI difference by 2.9 to 4.0 ps.
     - low
     - A unit of half the weight of bit 0 (``fh``) gives the trim half steps; the comments quote the bench.
     - Row ``dl_half_ratio`` (0.3 to 0.7 of bit 0) from the ``dline`` bench. In the whole CI run of commit 14338b3: 0.51, 0.42 and 0.54 of bit 0 at tt, ss and ff.
   * - 30
     - The clock bench calibrated with a perfect PD.
     - medium
     - Each sample's PD is measured in both positions by a short deck that begins with the same devices as
       the sample's other decks, and the search takes its offsets through the logic's rules.
     - ``pd_offset_normal_ps`` and ``pd_offset_swapped_ps`` printed for every sample of the ``clock`` bench.
       In the whole CI run of commit 04733d2: normal -10.8 to 9.2 ps and swapped -5.8 to 13.1 ps over the 30
       samples.
   * - 37
     - Every unit of work added CPU to a CI that a 2-core machine could not finish: about 410 CPU minutes
       with the flow, against 240.
     - high
     - One shared bench entry prints each bench's own CPU, and ``make ci-cpu`` sums it from a whole run.
       The block runs take pruned models and a short line measurement in ``lane`` and ``model``, the zcal
       fault runs against a row without mismatch, the lane starts settled with a shorter pre-roll and tail,
       the pad diodes' ``rs_int`` is 0, the clock bench's runs end where their figures end, and the flow
       runs on one thread with jemalloc. Each bench's time-out is three times its CPU.
     - The whole CI run of commit 4b49aa1 on a clean clone: 340 CPU minutes with the faults
       (``make ci-cpu``), 52 minutes on 8 cores, the costliest run the lane at ff at 39.8 CPU minutes, every
       row met before still met with the same bits, samples and corners. 340 is over 240, so ``ci_cpu``
       stays in ``signoff/pending`` with its attempts; the clock bench (108) and the lane (114, 4.6 to
       5.2 CPU s a bit) are most of it.
   * - 38
     - A register map and training timing written before the trim would miss its codes and flags, and
       ``err[3:0]`` was already full.
     - medium
     - The order of work is the logic and flow, the proofs' cost, the half-period trim, then the model
       package, driver and datasheet. The trim's flags and search step sit in ``CAL_STATUS``, its code and
       half bit in ``TRIM`` (0x0e) and its time-out in ``TRIM_TIMEOUT`` (0x0f).
     - ``doc/register_map.rst`` (generated from ``rtl/regmap.toml``, ``tests/test_regmap.py``) and
       ``doc/training_timing.rst`` with the trim step. Bring-up from the logic on its typed corner sets with the trim: 8.95, 9.57 and 9.19 µs at tt, ss and ff (``benches.training``), against the stretch row's 10 µs.
   * - 39
     - Running the sequencer on one cycle in four would push bring-up past 10 µs.
     - medium
     - The settling and sample counters stay at full rate; only the arithmetic, the time-out compare and the
       read-back became registered steps.
     - Bring-up from the logic on the model at each corner's block figures: 3.28, 3.90 and 3.52 µs at tt, ss and ff
       (``doc/training_timing.rst``), against a budget of 4 µs before the trim and the stretch row's 10 µs.
   * - 40
     - A coarse trade in data mode brings in another cell's turn gate, about 7.9 ps sigma of UI difference,
       which the trim had removed.
     - medium
     - No coarse trade in data mode. The load leaves the fine code in ``[3Nf/4, 7Nf/4)``, so the trim and
       later tracking have room either way, and the trim's resolution comes from the half unit rather than a
       finer step.
     - Row ``dl_fine_load`` (2.1 coarse steps, for the load, 16 codes of trim and the half unit) from the
       ``dline`` bench, and ``tests/test_calib.py`` for the load rule. Tracking itself is not built
       (``dl_tracking`` in ``signoff/pending``).

Review of the half-period trim
------------------------------

The trim as landed was read again by reading and arithmetic, with each finding checked against the files it
names. The findings not listed here are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The fine lines moved 40 to 180 ps after ``ck`` rose while the previous edge stays in the fine bank until
       about 140 ps after ``ck`` at ss. The ``clock`` bench read the bank at ss with a bit-weight scale of
       0.64 to 0.86, one sample gave no value, and the ss samples landed at +1.4 to +6.2 ps after the trim,
       all of one sign.
     - high
     - The fine flops run on ``ck`` delayed by two inverters, so the bank's switch gates move inside its
       free window at every corner. The misread itself came from the bench: its walk was read in the cycle
       right after each coarse change, which put one code up to 25 ps slow at ss. Each walk code is now held
       two cycles and read in the second.
     - Rows ``code_step_window_early`` and ``code_step_window_late`` (50 ps) from the ``code_step`` bench: in
       the whole CI run of commit 04733d2, 181 and 249 ps at tt, 113 and 131 ps at ss and 248 and 309 ps at
       ff, against 18 ps on the early side at ss with the fine flops on ``ck``; 172 and 112 ps at ss with
       -40 C by signoff sim (``make crossed`` runs the bench at every crossing). In the same CI run every
       ``clock`` sample gave a value, the scale read 1.002 to 1.018, and the ss samples read -2.3 to +6.1 ps
       after the trim.
