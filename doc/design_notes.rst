Design notes
============

These notes keep each design failure met while the lane was built: what failed, the cause and the fix.
Figures are from schematic simulations at the typical corner (tt, 1.8 V, 27 C) unless a note says otherwise.

Device tables
-------------

- The pfet gm/ID resampling stopped the generator. The curve was taken in sweep order, which runs VSG
  backwards, and the short pfet has a second gm/ID peak (about 22) at picoamp currents. The generator now
  sorts by VGS and walks down from strong inversion to the first peak, so the pfet tables stop early (gm/ID
  15 at tt for l = 0.15 um).
- The model's own operating-point Cgg leaves out overlap and fringe capacitance (0.86 against 1.25 fF/um for
  the short nfet), which would put fT about 45% high. Cgg is taken from the gate charge under a ramp instead.

Channel
-------

- With the DC resistance left free in the skin-effect fit, DC came out at twice ``r_dc`` and one RL branch went
  negative. The fit now holds ``r_dc`` exactly, places its poles three times past both ends of the band and
  uses a non-negative least-squares fit.
- Four and sixteen segments gave 0.38 dB of error at 4 GHz, because the loss is lumped between T lines and the
  error falls as 1/N². Twelve and twenty segments give 0.085 dB.
- The skin-effect tail folded back into a 16 ns FFT window (0.4% peak error). The window is 64 ns.
- The first lengths (20 and 80 mm) gave a package route whose R exceeded ωL at 1 GHz. The route is 25 mm and
  the breakout 100 mm.
- The scaling term of the wideband Debye dielectric was wrong in the first cut. A test now holds G/ωC equal to
  tan δ at 1 GHz.

Clock receiver, dividers and rebuild
------------------------------------

- The receiver's tail device ran in triode (0.11 V) because the bias device needed 1.1 V of VGS at
  50 uA/um. The pair is lvt at 40 um, the mirror is l = 0.3 um at 20/200 um, and the tail sits at 0.21 V.
- A 6 um pfet mirror load balanced the first stage at 0.49 V, far below the inverter threshold. At 24 um it
  balances at 0.81 V.
- ``mult=`` on a kit MOS subcircuit scales only its mismatch in ngspice, not its current. Wide single devices
  (or ``m=``) are used.
- A maximum step of 1 ps stopped a bench with "timestep too small" at a pulse-source breakpoint. The benches
  use 1.5 or 2 ps.
- The first divider took 312 ps from ck to ck500 (three-stage output buffer, weak clock inverter, minimum
  slave stack). The output is now one stage after q, and ck to ck500 is 216 ps.
- Five delay inverters made a 183 ps pulse. Three make 125 ps.
- The first ck1g buffer took 130 ps. It was upsized to 113 ps.

- ``ck500`` came from a divider on the falling edge of ``ck``, so each 4:2 change moved 100 ps with the
  duty of the bench clock and landed 61 ps after a ``ck1g`` edge at ss. All three stages of ``clk_div``
  now turn on the rising edge of ``ck``. The least time from a change to a ``ck1g`` edge is 263 to 288 ps
  at tt, 340 to 377 at ss and 235 to 237 at ff, at both duties (``clock`` bench, 10 samples at tt and ss,
  2 at ff). A tracking delay would only move the change toward the next edge, so none was added. The
  retiming latch's setup is 105, 144 and 85 ps at tt, ss and ff and its hold is negative, so the rows
  ``retime_margin_45`` and ``retime_margin_55`` hold the margin to 150 ps.
- The ``clock`` bench first read even/odd of 20 and 27 ps at tt, mostly from the open-loop rebuild chain.
  On the worse sample the reset side was 2.0 ps slower through ``sr_latch``, 4.4 ps through the first
  stage of ``ck1g_buf`` and 7.1 ps through its output stage, whose input fell 14 ps more slowly. We made
  the timed devices of ``pulse_gen`` and ``sr_latch`` four times wider, doubled the first stage of
  ``ck1g_buf`` and widened its output stage by 1.4. The chain's share is now within 1.9 ps.
- What is left is mostly the coarse-cell mismatch of the live line. The search counts the period in steps
  of the set path's own cell, so the half period loaded into the first cells is off by their mismatch,
  by up to 8.3 ps (16.6 ps of UI difference at tt sample 10). Return-path NANDs four times wider in the
  coarse cell, tried in a copy, broke the calibration (48 and 54 ps). Closing the loop around ``ck1g`` and
  ``ck1g_b`` would remove the line's and the chain's terms together, and is the next step. Three of the 24
  samples run miss the 10 ps row, which is listed. With the fine bank's wider switches, the whole CI run of
  commit b198a3c missed in 5 of 27 samples (24.5 ps at tt, up to 16.1 ps at ss, 11.1 ps at ff).
- The bench's line run first used a 10 ps time step, which misread the fine bank's range by 10% at ff and
  moved the calibrated code by seven steps. It now runs at 5 ps, within one step of a 2 ps run. A sample
  costs 104 to 170 CPU s.
- Both runs of a sample now end where their figures end (the line run 0.5 ns after the last code's cycle,
  the rebuild run 50 ps after the 45% window), and each deck saves only what it writes. The time steps up to
  the new ends are the same, so every figure is unchanged to six digits on 13 samples over the corners, and
  the CPU fell by 10% at tt and ss and 16% at ff.
- A 10 ps cap on the tt line run took 73 CPU s against 125, but moved the line's delay by 1.9 ps at code 0
  and 6.9 ps at code 17, moved the set path by 1.8 ps and changed the fine code from 42 to 41. Resampling
  the 5 ps waveform at 10 ps moved the figures by 0.56 ps at most, so the shift is the integration's error,
  not the crossings' interpolation. If that error grows with the square of the step, the 5 ps delays are
  about 0.6 to 2 ps from a converged answer. The cap stays at 5 ps.
- On a 12 ns cut of the line run, ``vntol=1e-4`` with ``abstol=1e-10`` saved 17% of the CPU and 24% with
  ``reltol=2e-3`` as well, but moved the falling edges of ``ck`` by up to 0.76 ps and ``set_out`` and
  ``line_out`` by up to 1 ps. Starting the first window at 3 ns would save 5% of the rebuild run, but at ss
  the crossings still drift by 0.06 ps every 2 ns. Neither was taken.
- ``ck250`` kept one edge per four ``ck`` periods through a calibration's sequence of line codes (each held
  for one ``ck`` cycle, fewer than the logic holds them) and a reset in the middle of one, at every corner
  (``clock_corner``).
- At the ff_passive_high crossing the ``clock`` bench stopped on sample 1, because its two runs' operating
  points disagreed at the receiver (0.958 against 1.006 V). The op of one run had settled with the
  receiver's bias node at 0.10 V, where 100 uA into its diode device needs about 0.75 V: a false solution,
  and with the same deck it came and went with ``bypass``. We solve the fingerprint op with bypass off (the
  transient keeps it, and leaves a false start within its warm-up cycles: the bias node read 0.75 V by 3 ns
  in a rerun). Both runs of each sample then gave the same op, and the crossing's two samples read 2.0 and
  4.3 ps of even/odd (``python3 -m benches.crossed --bench clock --corner ff_passive_high`` on commit
  ac1f96f, schematic).

Serializer
----------

- The first local ck250 buffers took about 200 ps from the pin, and the capture flops sat on a further delayed
  clock, so their master closed only 46 ps after the launching flops' data changed. The buffers are stronger,
  the capture flops sit on the first local clock, and the flop has two more output inverters to keep the hold
  margin of the 8:4 latches.
- The final mux pull-up (2 + 2 um PMOS) took 137 ps, so outn fell 125 ps after outp rose. It is 10 um.
- A data PMOS next to vdd left a stack node whose charge depended on the previous bit, giving 5.5 ps of
  pattern jitter. The clock PMOS now sits at vdd and the data PMOS at the output. The spread is 0.5 ps.
- ``pfet_01v8_lvt`` has no model at l = 0.15 um, so the final mux pull-ups use ``pfet_01v8``.
- An output route capacitor repeated the route that each predriver input already carries (2 fF per slice).
  It was removed.
- The final mux pulled each output up only when the other clock fell, one latch gate after its own clock
  rose, so the rising output led by 68 ps at tt, the rising pad by 112 ps, with 0.48 V of common mode at the
  pads. At ss and ff it also left a runt on an output. Each side is now two clocked inverters, even and odd,
  that drive both ways during a window of 180 to 330 ps after the rising edge of their own clock. A weak
  cross-coupled pair holds ``yt`` and ``yc`` between windows.
- Five window inverters at l = 0.5 um took over 500 ps, so the window opened late. They are minimum length.
- With 7/9 um output inverters the outputs fell 37 ps ahead at tt and the pads read 19, 70 and 9 ps of skew
  at tt, ss and ff (``skew`` bench). The mux lead grows at ss, while the driver alone brings its pad up ahead
  of its fall by 12, 33 and 53 ps at ss, tt and ff. The output inverters are 9/8 um, and the pads read 12, 29
  and 31 ps, so ss and ff still missed the 20 ps row. The rest came from the driver's own rise against fall,
  which the predrivers now balance (see *Driver and predrivers*).
- The new mux's output delay moves 7 to 10 ps with the bits before it (``ser_bench`` clock-to-output spread,
  0.45 ps before), and the final stages take about 0.43 mW more a tree. It loads ``ck1g`` with 15 fF a tree
  instead of 32 fF.

Driver and predrivers
---------------------

- A transient with ``.tran 1p`` capped the step at 1 ps and ran for over 30 minutes. The driver benches use a
  5 ps step and save only the vectors they read.
- ``m=6`` on a ``drv_slice`` instance is not six copies in ngspice (5.4 times in DC, 5.3 to 7.2 times in AC),
  so the assemblies keep twelve explicit slices. ``m=`` on the kit's own MOS instances agrees with ``nf``.
- Gate drivers sized by logical effort alone let the two switches of one leg, which share its resistor, overlap
  by 17 and 48 ps. The turn-off devices were widened (NOR nfet 1 to 3 um, NAND pfet 4 to 8 um).
- The 0.42 um trim nfets carried 14.3% of their leg. They are 0.5 and 0.9 um.
- The pull-down step from code 0 was 5.04% at ss. The weight-1 leg was made 2% weaker.
- A separate idle-forcing NAND cost a stage. Idle is folded into the data select stage.
- The pad fall time rose to 46 ps after that change. The NOR pull-up stack was widened (44.6 ps).

- Driven alone by sharp complementary inputs, the driver brought its pad up 28 ps ahead of its fall at ss
  and 55 ps at ff. The rising edge passed the nfet stacks of the AOI and the NAND and the falling edge their
  pfet stacks, so the difference followed the corner's n to p ratio. A weaker NAND and a stronger NOR balanced
  ff but left 38 ps between ss and ff, and AOI nfets of 0.75 um let the pad fall 140 ps early at ss. The
  buffer after the AOI is now 1.8/3.6 um (from 3/6) and each AOI pull-up branch has its data pfet at the
  output. The driver's rise lead is then 40 ps at ss and 43 ps at ff, and the final mux's fall lead cancels
  most of it: the ``skew`` bench reads -9.0, -17.2 and -19.1 ps at tt, ss and ff, against -11.8, -29.3 and
  -30.5 ps before.
- In the first AOI the main data pfet sat at vdd and also charged the shared stack node, while the post data
  pfet sat at the output. With the loads matched, that alone put the post edge 25 ps ahead at ss. With both
  data pfets at the output the post edge is within 2 ps of the main edge at preset 1.
- ``main_p`` carried twelve predriver inputs and ``post_p`` four, so the post edge led the main one by 24 ps
  at ff, 37 ps at tt and 55 ps at ss (``deemph`` bench). Eight copies of a predriver's post input (gates and
  route share) now hang on ``d_post`` in ``drv_ctrl``. In layout they belong beside slices 0 to 7, with the
  post route run past all twelve slices. The post edge now trails by 1.4 to 8.2 ps at ss, 3.1 to 8.0 ps at tt
  and 3.3 to 6.6 ps at ff over presets 1 to 4, more with every post slice, because the dummy copies a
  deselected input, which loads the route less than a selected one. The bench prints ``post_lead_ps``.
- Plain Newton fails at every trim code of the impedance sweep at ff, even with ``itl1=400``, and ngspice's
  gmin stepping then took 91 CPU s. Source stepping (``gminsteps=0``) takes 57 s and lands within
  0.0007 ohm, and tt and ss converge without stepping and are unchanged. The ``rl`` bench's operating points
  step the same way, and its run at ff fell from 181 to 125 CPU s with the same figures. A DC sweep of the
  code through behavioural sources took 397 CPU s at ss against 19 and was up to 2.6 ohm off, and a nested
  ``.dc`` over two trim bits still stepped at every point at ff, so neither is used.
- At the ss_passive_low crossing (ss, 1.71 V, 105 C, low passives) the post edge trailed by 13.2 ps at
  preset 4, over the 10 ps of ``post_tap_timing``. A ninth dummy copy, tried first, made it worse (12.6 ps
  at ss), so the lag grows with the dummy and does not come from a short load. We cut the dummy to six
  copies. Over presets 1 to 4 the post edge now leads by 4.1 to -1.4 ps at tt, 6.3 to 0.2 ps at ss, 1.9 to
  -2.0 ps at ff and 5.2 to 1.6 ps at ff_passive_high, and trails by up to 5.1 ps at ss_passive_low
  (``deemph`` bench at each corner, the crossings by ``benches.crossed``, schematic). The pair skew at ff
  stays at -19.2 ps (``skew`` bench).
- At ff the ``skew`` bench's pad window opened between the two sides of one transition, so ``txp`` had a
  crossing with no partner and the bench stopped. Each pair is now read from mid-bit after its first
  differential crossing (``measure.mid_bit_after``), in the lane as well.

Drawn slice
-----------

The slice is drawn by ``layout/drv_slice.py`` with gdstk, and CI builds its GDS from that script. The five legs
stand side by side, each a column with its nfet at the bottom, its pfet in the shared n-well above and its
resistor on top. Every pad end of the resistors is level under the pad bus, so the legs of different length
reach down to their switches on third metal. The supplies run across on second metal over the switches, with
taps at both ends of the slice. The cell is 17.3 by 27.3 um.

- The first LVS run failed on the schematic's wire stand-in, a MIM capacitor with no drawn counterpart. We
  removed it, since the extraction now carries the pad bus.
- The first DRC run found five faults, all mended in the script:

  - Separate p+ poly implants around neighbouring resistors sat closer than their 0.84 um spacing (rpm.2).
    One implant now covers every resistor.
  - Contact arrays centred on an odd 2.5 nm gave cuts of 0.175 and 0.145 um once each edge was snapped to the
    grid (ct.1, ct.2, via.1a). The array origin is snapped and the exact cut size added to it.
  - A single finger's gate strap of 0.33 by 0.23 um had less than the first metal's 0.083 um² (m1.6). Such
    straps are widened to 0.5 um.
  - The pfet gate-bar contacts sat 0.19 um off the p-diffusion, inside the 0.235 um that Magic asks of a poly
    contact beside a p+ implant (licon.9 with psdm.5a). The pfet bar is now 0.155 um off its diffusion, as
    the kit's own pfet has it.
  - The tap contacts sat 0.06 um from the end of their local interconnect (li.5). They are 0.1 um in.

- The first pad connection ran full-width bars of second, third and fourth metal under the pad bus. They gave
  8.56 fF from the pad to ground per slice (``signoff extract`` of commit ff2db70). Each pad head now climbs
  alone to the bus through its own landing, which gives 6.02 fF (the same, on commit ee5d005). Halving the
  length of one resistor body in a copy left the pad's figure unchanged, since the body's own capacitance is
  in the kit's resistor model, so most of the rest is the resistor heads.
- With the slice extracted, the lane's pair skew read -20.6 ps at ff (limit ±20 ps), -10.6 at tt and -14.8
  at ss (whole CI run of commit ee5d005). At ff the pad's rise leads its fall, while at ss the fall leads,
  because the final mux's fall lead grows from 19 ps at ff to 41 ps at ss and the driver's own rise lead
  does not. A uniform change of the gate drivers moves both corners the same way, so it can only trade one
  for the other (base pull-up stack 5.5 to 4.5 um: ff -16.8 ps, ss -23.4 ps, ``skew`` bench). The trim codes
  differ between the corners, and we used that. At ff the pull-up code is 3, so the weight-8 leg is off and
  the base leg carries more of the edge, while at ss the code is 11 and leg 3 is on. The base pull-up stack
  is now 5 um and the weight-8 leg's 3.3 um (from 2.2), which gives -17.5 ps at ff and -13.2 ps at ss in the
  ``skew`` bench.
- Magic extracts each resistor under its fixed-width name (``res_high_po_0p35`` and so on). We ran both names
  at each width and length of the slice at tt, ss and ff, and they gave the same resistance to five digits,
  so the schematic keeps the generic device.
- The junction areas of the schematic's switches were the single-finger estimate (0.29 um of diffusion per
  finger). They are now the extracted ones per finger, with the shared drains on the leg side.
- The ``slice`` bench holds one slice's gates at DC levels with its pad loaded by 600 Ω to VDD/2, so the pad
  sits where twelve slices put it. On the extraction the resistance nearest 600 Ω is within 0.11, 0.61 and
  1.49% at tt, ss and ff, at codes 7/7, 12/13 and 3/2 (whole CI run of commit 39bd93d).
- The ``rl`` bench holds the driver at DC levels, each pad on 50 Ω to VDD/2 behind a 1 H bias tee, and reads
  Zdd from a differential AC current. Each pad's impedance depends only on its own conducting bank, so the
  pads of 32 runs are added to give every pair of pull-up and pull-down codes. Runs with the banks at 0/15
  and 15/0 agree with that sum within 0.005%.
- The worst return loss on the extraction is 12.6, 10.7 and 12.8 dB at tt, ss and ff, always at 2 GHz and
  at code 0 (code 15 at ff) of both banks (same CI run). At ss, code 0 is 164 Ω differential and at ff
  code 15 is 64 Ω already at 50 MHz, because the trim range must span the corners, so the stretch row
  cannot hold at every code whatever the pad capacitance.
- The kit's ESD diodes have a series resistance near 1e-11 Ω, which leaves a rounding current of tens of
  microamps in the operating point (30.5 µA in a lone reverse-biased ``pw2nd`` diode at 1.35 V, 1.5 pA with
  a larger series resistance in a copy of the model). The driver's impedance sweep, run by hand at tt,
  reads 49.45 Ω at code 7 with the diodes and 50.05 Ω without them. The slice bench has no pad and is not
  affected. ``pad_esd`` now sets the diodes' ``rs_int`` to 0 (see *Lane cost and measurements*).
- At ff every operating point of the driver needs gmin stepping, so ``rl`` took 146 CPU s there against 24 s
  at tt. Source stepping now takes over (see *Driver and predrivers*).

Delay line and phase detector
-----------------------------

- A coarse cell of a buffer and a 2:1 selector measured 176 ps per step at tt. With a step that large the
  7-bit fine bank cannot cover 1.5 coarse steps at ss with its own step at 1.5 ps or less. The clock is now
  broadcast to every cell, as in the multiplexer chain of *All-Digital Standard-Cell Based Audio Clock
  Synthesis*, section 4.2, and one step is two NAND gates (73 ps at tt). Each line input loads ``ck`` with
  about 50 fF.
- An inverting NAND chain gave steps alternating 82 and 107 ps, because the rise delay from a NAND's bottom
  input differs from the top one. The step is a non-inverting pair of gates.
- A fine bank on two nodes did not settle inside the 450 ps high time at ss, so its steps shrank at high codes
  and its range stopped tracking the coarse step. The loads are spread over four identical nodes.
- nfet switches with pfet loads on a rising node under-scaled at ss, because the load leaves inversion near the
  switching threshold, and transmission gates doubled the load. The bank uses pfet switches and nfet gate
  loads on falling nodes.
- One minimum driver per bit made the step from code 63 to 64 twice the LSB. Each unit load has its own
  driver.
- Switched-out loads floated and shared charge with the node when the code changed. A small pfet holds them at
  vdd.
- The PD flip-flop was first netlisted with gate and drain swapped on its transmission gates. The truth-table
  check in the ``dline`` bench caught it.
- A weak local ``swapb`` driver let the line's delay move by about 1 ps with the PD position. Strong local
  inverters fixed it.
- The PD showed about 10 ps of hysteresis, because the slave's old level pushed an undecided master back. A
  separate inverter now feeds the slave, and the offsets are within 1 ps in both positions.
- A 20 ps bench step moved a coarse step by 2 ps (the bench uses 5 ps), fine-code changes collided with bank
  edges at ss (moved to phase 0.15 of the cycle), ``q`` was read before its clock-to-output time at ss (now
  500 ps after the sample), and toggling the PD position every cycle disturbed the edges (each walk keeps one
  position).
- The delay-line measurement cost about 240 CPU s and ran in the ``dline``, ``lane`` and ``model`` benches
  at every corner, 70% of it the 128-code fine walk. Its decks now take the pruned model file, which left
  every figure and every wrdata file of the ``dline`` bench at tt byte for byte the same. The ``lane`` and
  ``model`` benches walk only code 0, the seven single-bit codes and code 127, and fit a parabola through
  them. A table that sums the single-bit steps, as the ``clock`` bench builds it, reads 1.8, 2.8 and 2.1 ps
  high at code 127 at tt, ss and ff, because each load slows the bank less once others are in, and at ff it
  moved the trained fine code from 50 to 49. The parabola lies within 0.45 ps of the whole walk at every code
  and within 0.2 ps over codes 32 to 64, and the codes that the logic trains are the same from both at tt,
  ss and ff. The PD offsets come from windows of four steps either side of their crossings. The
  measurement fails when a single-bit code lies more than 0.5 ps off the parabola (0.22 ps at most on the
  unfaulted line). The ``dline`` bench keeps the whole walk for its rows.
- A ``.save`` of only the five vectors that the fine deck reads gave byte-identical output and no gain.

Lane deck
---------

- The first lane deck used a 2 ps maximum step and the default Sparse solver, and 6 ns of the lane took more
  than five CPU minutes. A probe deck of the clock path, the delay line and one serializer tree spent most of
  its time loading the kit's BSIM4 devices (about 6 ms per Newton iteration). KLU (``.options klu``) made the
  same deck 1.6 times faster, and device bypass (``bypass=1``) about 1.45 times faster again. The lane deck
  uses both, with a 10 ps maximum step, and the step is still cut by truncation error at every edge.
- With the driver removed, the same lane ran about three times faster, so the 1492 MOS of the driver and the
  activity it sends down the channel set the cost. Replacing the channel's 128 short T lines by lumped LC
  sections was 1.3 times faster, but its pulse response missed the channel check (1.4% peak error against a 1%
  limit, 9.5 ps of peak time against 5 ps), so the channel keeps its T lines.
- A single run of 288 bits took well over an hour of CPU at tt. The lane bench cut the PRBS into three runs
  of 96 bits, simulated in parallel from the same start state, and summed their bit compares. The eye height and
  width it reports are the smallest of the runs.
- The 288-bit run at tt took 9314 CPU seconds of ngspice for three runs of 70 ns, about 22 CPU seconds per bit
  simulated, in 55 minutes of wall time.
- The first whole CI run failed after an hour, on a spec check that the end of its log does not name. Each
  ngspice process of the lane deck holds about 2.8 GB: every kit MOS instance expands the 48 binned models of
  its subcircuit, about 0.8 MB an instance (1000 kit inverters alone took 1.6 GB). Signoff runs the three
  corners at once, so nine lane decks ran together and needed 25 GB of this machine's 23 GB. A rerun of the
  lane bench here at ss, ff and tt side by side, nine decks again, had the kernel kill one ff deck for lack of
  memory (its log in ``dmesg``), the likely cause. The bench now cuts the PRBS into two runs of 128 bits (256
  in all, two PRBS7 periods), so six decks run at once, and a deck killed by a signal is reported as such.
- The even/odd figure from near-end crossings moved by about ±30 ps between runs of 96 bits, and a short run
  at ss read 86 ps. In the three 96-bit runs at ss the pad crossings sat 14 to 16 ps rms about their grid, and
  the three runs gave -25, +12 and -1 ps. Comparing even and odd crossings only within groups of the same
  direction and the same earlier bits did not bring the runs together, nor did a least-squares fit of each
  crossing on its ten earlier bits (8 to 12 ps rms left): the pad crossings carry the channel's reflections
  from further back. The clock was not the cause: ``ck1g`` held its period and high time within 0.5 ps in all
  three runs, and the clock path alone at ss with the calibrated code (4/82) gave ``ck1g`` and ``ck1g_b``
  halves of 499.6 and 500.4 ps. The even/odd figure is now taken at the final 2:1 output (``main_p`` less
  ``main_n``), where the rebuilt clock sets each boundary; the predrivers and slices treat every bit alike
  and add no even/odd term. The pad figure is printed beside it (``even_odd_pads_ps``), as are the halves of
  ``ck1g`` and ``ck1g_b`` (``clock_even_odd_ps``). Crossings of all runs are put on one grid before the
  classes are named; measured apart, a run whose boundaries sit at the grid's wrap point names the other
  class even (a test in ``tests/test_lane.py`` holds this).
- The energy window of a run could end a few femtoseconds past its last saved point, which stopped the bench.
  The window now ends one bit before the last point.

Lane cost and measurements
--------------------------

- Every kit MOS instance carried all the binned models of its subcircuit, and the lane deck held 2.8 GB a
  run. The bench now writes the corner's FET models for each run with only the bins that the netlist's sizes
  select (``benches/spice.py``, ``pruned_header``). A size on a bin edge keeps both neighbours, so ngspice's
  own choice is always there, and a size that is not a plain number keeps every bin of its device. A small
  deck gives byte-identical waveforms with and without (``tests/test_spice_bins.py``). A lane run now holds
  430 MB.
- The channel's 6.6 ps T lines held the lane's time step near 4.5 ps and rang at the near end (234 mVpp of
  departure from the equations behind an ideal 50 ohm source at the lane's 10 ps step). Back-to-back halves
  of each segment are now one line, and the package has 8 segments and the board 32, so the shortest line is
  9.9 ps. The near-end departure is 3.6 mVpp away from the edges and 0.5 ps at them, and the far end stays
  within 2.4 mV (``python3 -m benches.channel_spice --check``). Package and board at 8 and 20 segments gave
  0.124 dB of ladder error against the equations, over the 0.1 dB that the ladder's own test holds, so the
  board has 32.
- The 16 kit flip-flops that launched the words took about a fifth of the lane's CPU. The words now come from
  sources through 200 ohm, timed from one kit flop on ``ck250`` in the short clock run: its clock-to-output
  time and edge of each direction (207 and 182 ps, 63 and 34 ps of ramp at tt).
- The first clock run loaded ``ck`` with the receiver and dividers alone, and the lane's ``ck250`` came 42 ps
  later than the run that placed the words. ``ck250`` follows the falling edge of ``ck`` through two
  dividers, so ``ck``, ``ck500`` and ``ck250`` carry their lane loads in the clock run (set path, live line at
  the lane's codes, both serializer trees). The two now agree within 1 ps, and the lane checks it to 5 ps.
- With a load capacitor on a ``word_clk`` net outside the clock subcircuit, the clock run's operating point
  found a floating node, failed under KLU and, without KLU, started the ``ck250`` divider in the other
  phase. The capacitor sits on the divider's own output now.
- The eye width floated its threshold. It is now taken at the 0 V threshold that decides the bits; at tt the
  lane's width read 0.774 UI where the floating threshold had read 0.838 UI on the first lane.
- Even/odd at the pads is taken from two periodic segments that follow each run's PRBS, 1100 in the first
  and 0110 in the second. Their mean crossing phases, rising and falling averaged, differ by one UI less the
  edge error, and the figure is twice the departure from one UI. The first 8 bits of each segment are left
  out while the PRBS's reflections die away.
- The lane deck took 6.5 Newton iterations a time point (a 14 ns cut at tt, 50 rejected steps), against 4.2
  with the pad diodes' series resistance set to 0 or raised to 1 ohm (no rejected steps). The kit's diode
  subcircuit sets ``rs_int`` to 981e-12 ohm, a 1e9 S branch at each pad whose rounding also gave about
  100 uA of false current: the driver's pull-up read 49.45 ohm at tt code 7 with it and 50.05 ohm with
  ``rs_int=0``, the same as with no diodes at all. The pads are reverse biased, so the diodes' own current
  is negligible. ``pad_esd`` now sets ``rs_int=0``, as the kit's own ESD diode wrappers do. On a 14 ns cut at
  tt from the settled start below, the deck took 142 CPU s against 267, and the differential crossings moved
  by 0.84 ps at most at the pads and 0.91 ps at the far end (0.37 and 0.26 ps on average), the same order
  as the moves of internal clock edges that the diodes cannot reach (1.2 ps on ``ck1g``), which come from
  the changed time steps.
- Left to itself, the operating point put both mux outputs at one level, 0.11 V at tt with both pads at 0 V,
  and 0.8 V at ff with 1.06 A through the driver, and the far-end tap charged from 0 V with a time constant
  of 100 pF times 51.5 ohm, 5.2 ns. The first PRBS bits of each run closed by 30 to 40 mV at tt, and they
  set the eye. The bench now starts with the mux outputs at a bit in flight and the tap at VDD/2. The eye at
  tt rose from 808 to 848 mV and at ss from 753 to 784 mV; over bits 96 to 127, which the old start no
  longer reached, the two agree within 4.1 mV. The common-mode figure fell from 250 to 99 mVpp, having held
  the tap's drift, and the energy from 16.49 to 16.24 pJ a bit, which is the tap's charge inside the window.
  A tap precharge alone raised the cut's CPU by 14%, because the empty start had held the pads at 0 V
  for 2 ns, where the diodes converged easily.
- With the settled start the first word edge is the first ``ck250`` edge after 4 ns, not 8 ns, and the tail
  after the last word is 13 ns, which leaves 2.6 bits of latency in hand after the last segment bit reaches
  the pads. A run is then 94.6 ns against 101.6 ns, about 4% of the lane's CPU. The pad crossings move by
  2.5 ps at most (0.05 ps on average), because the earlier start shifts the 10 ps step grid.
- KLU in the word-clock deck cut it to 0.64 of its CPU, with ``ck250`` edges within 0.06 ps and the launch
  figures within 0.02 ps.

Logic
-----

- An impedance time-out aborted both searches in the cycle in which it started the delay-line search, and
  an abort wins over a start, so the line never ran and timed out in turn (``timeout_impedance``). The
  time-out now aborts only the impedance search when it moves on to the delay line.
- The first reset test released reset before it looked at the outputs, so a planted output flop without
  reset (``ps_o``) passed, because it had been clocked since. Reset is now held from time 0, and the test
  counts unknown bits while in reset and eight cycles after release. The planted bug then gave 4 unknown
  bits.
- A PD settle of one cycle passed every case at first, because the majority of eight out-voted the two
  stale samples. The bench now counts samples taken before the PD model answers for the current line code
  (5.8 ns after a change, from the ``dline`` figures). Settles of 1 and 2 fail, 3 passes, and the logic
  uses 4.
- Register writes in the first cycles after reset were lost, because the ``word_clk`` reset synchroniser had
  not released. The bus takes writes from the third ``word_clk`` edge, and the bench waits for it.
- A set path 80 ps late (more than one coarse step at tt) makes the fine search saturate at ``Nf = 127.5``,
  and ``H`` cannot be loaded. Model and RTL both give ``dl_span_err``. The set-path cases of each sign use
  ±10 ps, and the 80 ps set stays as a span-error case.
- ``weak`` is a SystemVerilog keyword, and Icarus warns on constant selects in ``always_comb``. The signal
  was renamed, and the combinational logic uses continuous assignments and a function.
- The first recalibration-failure case used replicas that found the same trim codes, so committing them by
  mistake went unseen. It now uses the ss replicas with a line that cannot span.
- ``signoff run --only faults`` on its own runs the clean configuration whole first, every lane deck at every
  corner, before it plants a fault. A fault is checked on a copy of the tree with the bench it aims at, and
  in the whole run, where the spec results are shared (the logic fault took 13 s there).

Logic through the flow
----------------------

The logic goes through the stock OpenROAD flow on sky130hd by ``flow/run.sh``, and the ``flow`` bench times
the routed design at the slow and fast corners in separate sessions with the flow's own extraction and a 5%
derate. It runs on one thread with jemalloc and takes about 27 CPU minutes (1624 CPU s and 30 minutes of
wall time in a ``signoff sim`` run here, on a loaded machine).

- The first run on the logic as it stood failed setup by 8.53 ns at the slow corner (ss, 1.60 V, 100 C):
  ``Nc*Nf`` into ``line_swap_o``, the half-period sum, the sequencer's time-out compare ahead of every branch
  (-4.3 ns), the recalibration interval count and the read-back. We moved the load arithmetic to shift and
  add over several cycles, registered the time-out compare as a mask test, registered the majority decision
  and the search outcomes, and registered the read-back mux's inputs. No multicycle path is stated.
- With those steps the slow corner still read -0.47 and then -0.28 ns, on adders. The flow maps every add
  to a ripple of the kit's adder cells, 0.3 to 0.76 ns a bit at the slow corner. The wide sums are now a
  prefix adder whose levels survive synthesis (``rtl/bobsled_adder.sv``), or are split over three cycles
  (``rtl/bobsled_split_adder.sv``). The load arithmetic was checked against ``calib.half_period`` for every
  ``Nc`` from 3 to 31 and every ``Nf2`` and ``Nr2``. The logic of commit 8136f9c then met +0.167 ns at the
  slow corner and +0.099 ns of hold at the fast corner, with no route violation.
- Pin access runs in the global and the detailed route and took about 44% of the flow's CPU, and 43% of
  its time went to glibc's malloc and free. Every OpenROAD session now preloads jemalloc, which cut pin
  access on the same database from 396 to 263 CPU s with the same access points, and the bench from 1928 to
  1624 CPU s. The TBB allocator and larger jemalloc caches were slower.
- On two threads the detailed route's violations after its first pass drifted from run to run (1978 against
  1975), and three runs of the same logic read +0.1646, +0.167 and +0.1705 ns of setup slack at the slow
  corner. Everything before the detailed route repeated exactly. The flow runs on one thread, and a
  repeated detailed route then gave the same log line for line.
- An edit of ``flow/run.sh`` during a run broke that run after the flow had finished, because bash reads a
  script as it runs it, and the timing sessions never ran.
- One route ended with 14 spacing violations on the third metal, where I/O pins met the via stacks of the
  last fourth-metal stripe at the core edge. ``CORE_MARGIN`` of 4 um cleared them.
- The driver's idle went to the slice select on the cycle that the data stopped, while the data still had a
  capture flop and the latch tree to pass (7.57 to 8.00 ns from the launch edge to the pads). We measured the
  latency on the ``idle`` bench's deck at tt, ss and ff and delayed the driver's idle by one cycle, with an AND
  of two adjacent stages so that it covers only whole idle bytes. The first value of two cut the first word
  after the exit by 0.73 to 0.86 ns at every corner.
- The idle request first crossed to ``ck250`` through one flop, which moved the start and end of sending by
  one byte, so a word was cut in half at the entry and at the exit. Two stages keep the crossing on a word
  boundary, and ``idle_latency`` now fails on the one-stage version.
- Entering idle happens in two steps at the pads, because the slices that idle low turn through the
  predriver's weak branch. The pads settle 0.9 to 1.6 ns after the select, with up to 288 mV of differential
  left meanwhile at ss. This is the driver's, and goes with its idle repair.
- The typed ``tt``, ``ss`` and ``ff`` sets of the logic bench hold older line figures (fine step 0.93 ps at
  tt, against 1.43 ps measured today). They still serve as test inputs. The training timing takes its
  parameter sets from the ``model`` bench's own runs.

Training in the benches
-----------------------

- The lane and model benches measure the delay line (the ``dline`` decks) and one side's impedance per trim
  code at their corner, write them as a logic parameter set, and run the RTL's bring-up on it in Icarus under
  cocotb (``benches/train.py``, ``benches/logic/bringup.py``). The codes on the logic's outputs once ``ready``
  is asserted (trim, coarse thermometer, fine, ``sw`` and the preset selects) drive the lane deck, and the time
  from reset release to ``ready`` is printed as ``bringup_us``. At tt the logic found the codes that the
  arithmetic had given before (7/7, 6/66, one post slice) in 3.03 us, and the lane carried 256 bits with no
  error (``signoff sim`` of the lane at tt, schematic).
- The lane's first run now goes at 45% duty of the bench clock and the second at 55%, each with its own clock
  run for the word timing. At tt the retime margin read 74.8 ps at 45% against 174.8 ps at 55%, as the review
  of the first lane predicted for the falling-edge divider.
- The model bench prints its own figures at the logic's codes: the side impedances, even/odd as twice the
  reset edge's departure from half a period at the trained code, and the eye. This even/odd held the
  calibration of the line but not the open-loop rebuild chain. We added a block run of the chain alone
  (``benches/chain.py``: the pulse generators, latch, ``ck1g`` buffers and final stage driven by set and line
  edges exactly one UI apart, through the line's own output buffer), whose even/odd at the final mux the
  model adds to twice the line's error. At tt it reads -0.07 ps without mismatch, and the model's even/odd
  0.94 ps (``signoff sim`` of the model bench at tt, schematic, 11 CPU s for the chain run); with the line's
  edges 5 ps late it read 9.8 ps, so the chain and the line's error add as the model takes them. Over
  mismatch the chain is the ``clock`` bench's.
- ``calib.LineDelays`` refused a fine bank whose delay falls with the code. A wiring slip can make one, and the
  logic then searches over it as it is, so the model takes the delays as measured. With the first stage's
  bit-6 switches driven from bit 5 (``tests/faults/fine_bank_bit6.patch``) the model bench at ss loaded 4/96
  and read 37.1 ps of even/odd against the row's 10 ps. The search absorbs a plain weight error of bit 6:
  by the arithmetic over the typed ss and tt sets, bit 6 at 56 or 48 units moved the half period by under
  4 ps. Once the bank's load switches were widened for the crossed corners (see *Crossed corners*), the same
  slip read 5.2 ps at ss, inside the row. The ``dline`` bench's whole fine walk shows it plainly, a largest
  step of 79.0 ps at ss against the 4 ps row ``dl_fine_step`` (``signoff sim`` on a patched copy), so the
  fault ``fine_bank_bit6`` is aimed at that row. The short line measurement of the ``lane`` and ``model``
  benches also refuses the bank, whose single-bit codes lie 47 to 87 ps off their parabola.
- The binary search of the trim tolerates a trim leg of the wrong weight within a few codes. The weight-8
  leg's resistor drawn with the weight-2 leg's geometry (``tests/faults/trim_leg_weight.patch``) makes the
  impedance rise from code 7 to 8, and the model, which takes a sweep only when it falls with every code,
  stopped at ss, so that slip is a listed miss. The circuit fault on a model row is the slice's base leg
  drawn at the weight-8 leg's 1.41 um width (``tests/faults/slice_base_leg.patch``): no code reaches 50 ohm,
  the search sets ``zq_err`` and keeps the reset code, and the model bench at ss read 82.1 and 89.1 ohm. The
  model bench reports ready with an error flag as a result and prints ``logic_err``, which the row
  ``model_logic_flags`` holds at 0.

Model
-----

- The driver's own PRBS transient cost 437 CPU s for 40 bits and 200 s for 17 bits at tt, the fewest its
  power window accepts, because both sides run at a 5 ps step from a 4 ns lead. The model bench takes its
  edges from one side with one post slice, a 12-bit pattern and a 0.5 ns lead. With no post slice its
  20-80% times (31.7 and 45.6 ps) were within 1 ps of the whole driver's (31.6 and 44.7 ps).
- The pad's 20-80% time includes the pad's own RC (about 25 ohm on 400 fF), so a ramp set equal to it would
  count the RC twice. The ramp is fitted so that the model of the same bench, read by the same functions,
  gives the transistor's figures (46.6 and 71.2 ps of ramp for 27.2 and 40.0 ps at the pad, tt).
- The first model read 840 mVppd and 0.842 UI against 743 mVppd and 0.762 UI for the transistor driver into
  the SPICE channel (60 PRBS7 bits, one post slice, tt). Near-end crossings agreed within 2 ps, a linear
  50 ohm source through the SPICE channel agreed with the model within 1% on height and 2% on width, and up
  to 400 fF of extra output capacitance moved the model's eye by under 1%. The post slices switched 106 ps
  before the main slices. The model now carries this advance, measured in the edge run (91 ps at tt, 132 ps
  at ss, 63 ps at ff), and reads 786 mVppd and 0.830 UI on the same bits.
- The ss fit then failed, because no ramp gave the 49.1 ps pad fall. The model's edges sat on the bit
  boundaries, so the level read 0.9 UI after a boundary fell inside the next ramp. The model's pad is now
  read with the transistor's edge delay (415 ps at tt, 545 ps at ss), and the ramp search stops at 250 ps.
- ``prbs.post_stream`` starts with the inverse of the first main bit, which puts a false post edge at the
  wrap of a repeated pattern. The model uses its own periodic post stream.
- A delay of a fraction of a time step rings up to 2.8 mV at the sampled corners of a linear ramp, so the
  pure-delay test holds the crossings to 1 ps and the waveform to 5 mV.

De-emphasis bench
-----------------

- The first deck ran the five presets in sequence with a 5 ps maximum step and took 924 CPU s at tt (990 s
  with every model bin). The levels are read on flat plateaus, so the step is capped at 20 ps. No preset moved
  by more than 0.01 dB, and the bench takes 260 to 380 CPU s a corner.
- With the 2 and 4 um source inverters of the driver transient bench, the post edge reached the pads 135 to
  141 ps ahead of the main edge at ss, because ``main_p`` carries twelve predrivers and ``post_p`` only four.
  A level read at 0.7 UI then gave 8.45 dB in place of 9.51 dB at the strongest preset. The bench now drives
  its inputs through inverters of the final mux's output size (6 and 12 um) and reads every level at mid-bit,
  where the figure moves by less than 0.04 dB between 0.4 and 0.7 UI at ss.
- The post edge then still led the main edge by 24 ps at ff, 37 ps at tt and 55 ps at ss, for the same load
  difference. The near-end figure does not see it, but the boost of every transition bit ended that much
  early. The loads are matched now (see *Driver and predrivers*), and the project row ``post_tap_timing``
  holds the lead to 10 ps at ss.

Impedance calibration
---------------------

- An nfet_01v8 input pair at VDD/3 (16 um by 0.5 um) left the StrongARM unresolved 8 ns after the clock at
  tt. The pair is now nfet_01v8_lvt, which resolves in about 1 ns.
- A pfet input pair, 32 um by 1 um, pulled its drains 0.7 V below ground with its own channel charge and
  kicked the inputs by 170 mV. It was dropped for the lvt pair, which has a quarter of the gate.
- With a 10 kohm ladder and 0.8 pF on the tap, kickback gave 12 mV of systematic offset, because the tap
  recovered more slowly than the 33 ohm replica node. The ladder is now three 1 kohm resistors with 3.2 pF,
  switched by a pfet and an nfet sized so their drops cancel.
- ngspice ignored an alter of ``zq`` by less than about 0.1 ohm, and each operating point of a bisection cost
  seconds at ff. The offset is now read from a staircase source in series with ``zq``, 0.5 mV a clock
  period, in one transient.
- Bypass gave false operating points at ff (tap at 0.85 V), and without it the transients ran 10 to 60 times
  slower at reltol 1e-4. The fingerprint and the driver's operating points run without bypass. Each table
  sweep and staircase first ran an operating point of its own as well, but a transient solves its own
  operating point under the transient's options, so that one was never used: without it the ff pull-up
  sweep of sample 1 wrote the same wrdata file byte for byte, and we dropped it.
- Cold operating points at ss and ff failed both gmin methods and fell back to ngspice's transient operating
  point. The bench sets rshunt=1e12, and ff still needs stepping, so a sample costs 136 to 155 CPU s at ff
  against about 45 s at tt and ss.
- Operating points of two netlists differed by 0.7 uV at reltol 1e-4, so the fingerprint that proves a shared
  sample across the bench's runs is taken at reltol 1e-6 and compared within 10 uV.
- In the first run of ten samples a corner, ff sample 10 hung in the pull-down run: under KLU its operating
  point failed every gmin and source step and ngspice's transient fallback did not finish in 10 minutes.
  Without KLU the same deck converged at once. The bench runs without KLU, which costs about 15% more CPU at
  tt (53 against 46 s a sample).
- The first whole CI run did not catch the replica fault: with the fault in, the search ends in ``zq_err`` at
  tt and ss, the logic keeps its codes of 8 and 8, and the offset staircase around code 8 never crossed the
  tap, so 17 of 30 runs stopped with an error, which is no catch. The offset is now read only when the search
  succeeds, and a run with ``zq_err`` prints its impedances at the codes that the logic keeps.
- The search first ran in a Python stand-in. It now runs the logic's own search, the RTL in Icarus, over the
  decision tables; the two agreed on every table that flips. The pull-up code is found with a pull-down table
  that flips at code 8, because the logic keeps its old codes, 8 and 8, on any ``zq_err``.
- A replica weight-8 leg drawn with the weight-4 resistor (``tests/faults/zcal_replica_weight.patch``, kept
  as a listed miss) pinned the code at 15 at ss but left ``zpu`` at 45.4 ohm, inside the row, and tt's code 7
  never uses that leg. The fault that is held is the base resistor drawn at 1.41 um
  (``tests/faults/zcal_replica_base.patch``), which drives the pull-up code to 15 and ``zpu`` to 38.8 ohm at
  tt.
- The comparator clock is ``word_clk`` divided by two by a ``div2`` placed in the ``zcal`` assembly, beside
  the comparator. It is not in ``clk_div``, because the loads on that chain's outputs set the serializer's
  retime timing, and no 62.5 MHz route then crosses the lane. The logic no longer makes a comparator clock.
- ``zq_en`` switches the VDD/3 ladder as well as the replicas, so the ladder draws current only during a
  search. ``zcal_ctrl`` decodes ``zq_en`` and ``zq_sel`` into the replica enables, and each half-step leg is
  on whenever its replica is.
- The divider runs free, so its edges fall at any phase of the 32 ns decision window. The decision read at
  phase 2 entered the synchroniser 24 ns after the code moved, and came from a comparator edge at least
  7 ns after it. The logic bench answers a decision taken sooner after a replica change with the wrong
  value. Every case passes, and a 9 ns settle fails the phase whose edge comes 8.4 ns after the code.
- The ``zcal`` bench drives ``word_clk`` at 125 MHz through 50 ohm and two kit inverters, and fails unless the
  comparator clock has a 16 ns period and first rises 7 to 9 ns after a code change (7.74 ns at tt).
- With the divider, bypass let step-to-step ringing on floating stack nodes hold the time step near 2 ps
  for whole half periods of ``word_clk``. A sample cost 424 CPU s at tt, against 50 before. A divider of
  transmission-gate latches cost as much, and Gear integration or bypass off did not help. A trtol of 30
  in the transients brings a sample to 81 to 214 s at tt and 198 s at ff. It moved the offset read by one
  0.5 mV step.
- We read the comparator offset in two staircases in the pull-down run. A coarse staircase steps the node
  by 3 mV from 15 mV below the tap to 15 mV above. The run then places a fine staircase of 0.5 mV steps
  across the coarse bracket, with 1.5 mV of margin on either side, behind one period at the bottom level.
  That is 25 periods at most against 61, and the long staircase was about three quarters of a sample.
- After a 1 the comparator flips about 2 mV lower than after a 0, because the output latch holds its
  last decision. Every fine step therefore follows a 0, as in one long upward staircase, and the offset
  we read is the upward threshold.
- With the same levels the fine staircase repeats the flips of the long one (four samples, within
  0.003 mV). Levels moved by 0.1 to 0.2 mV moved the flip by up to 1.7 mV, and a run at trtol 1 with Gear
  and no bypass put the flip of tt sample 1 at 0.41 mV against 1.25 mV. The offset read is good to about
  1 mV, not to its 0.5 mV step.
- The runs keep only the FET model bins that the decks select and save only the vectors they read. The
  driver deck's operating points skip gmin stepping (``gminsteps=0``), which spent 18 s at ff before
  source stepping found the same point.
- A sample now costs 44 to 49 CPU s at tt, 68 s at ss and 118 s at ff. At ff most of it is step-to-step
  ringing in the pull-up sweep (about 56 s) and in the coarse staircase. Gear integration in the table
  sweeps cut the ff pull-up sweep to 14 s with every decision kept, but it moved the staircase levels and
  with them the offset read, so we do not use it.
- In the first CI run with the two staircases, three of 30 samples at ss read 1 on the first fine level,
  1.5 mV below a level that read 0 in the coarse staircase, and the bench stopped with no impedance. The fine
  run now climbs the coarse levels below the bracket before its fine steps, and where it still finds no
  flip of its own the coarse bracket is kept and ``comparator_offset_step_mv`` reads 3 in place of 0.5. Sample
  2 at ss then read -4.5 mV from the coarse bracket and 51.5 and 49.6 ohm. The cause of the fine run's
  early 1 is not found.
- The fine staircase always ran 21 periods. It now ends half a nanosecond after the last read of the flip
  that the coarse staircase found, and is left out where the coarse staircase did not flip (no offset is
  read then). The waveform is unchanged up to the new end. It removed 1 to 7% of a sample's time points,
  and 33% at ff sample 4, whose last levels rang.
- KLU ran the ff sample 1 pull-up sweep in 20 CPU s against 82, and the staircases in 22 and 21 s against 58
  and 102. With the kit's default series resistance in the ESD diodes (981e-12 ohm, since set to 0 in
  ``pad_esd``), rounding currents on ``zq`` and the pads depended on the solver, and under KLU ``zq`` moved by 0.24 to 0.39 mV and the side impedances by
  up to 0.13 ohm. The codes changed at tt sample 8 (7 and 7 against 8 and 8, a decision 0.08 mV from the
  comparator's flip) and at ss sample 8. With KLU in the staircases alone the codes held but the offset of tt
  sample 8 moved from 1.88 to 0.83 mV, and in the driver deck the fingerprint failed source stepping at ff
  sample 6. Every run stays on the sparse solver.
- On a quiet machine the ff sample 1 driver deck takes 24 CPU s, every operating point failing Newton and
  converging by source stepping. The diodes' series resistance raised a millionfold, for this check only,
  left the deck at 24.4 s and still stepping, so the diodes do not cause it. Most of a sample is in a few
  clock periods where the time step collapses (1948 and 878 points in periods 5 and 9 of the ff sample 1
  pull-up sweep, against about 150 in the others).
- The replica fault first ran against the row ``zpu`` and so reran all 30 samples. It now runs against
  ``zpu_nominal``, the same figure from one run a corner without mismatch, which costs three runs. With the
  fault in, the nominal runs read 47.7 ohm at tt (``zq_err``, codes 8 and 8), 55.6 ohm at ss and 35.5 ohm
  at ff, so ss and ff catch it, against 49.5, 48.8 and 50.7 ohm without (``signoff sim`` on a patched copy).
- With the pad diodes' ``rs_int`` at 0 (see *Lane cost and measurements*) a sample took 50 to 61 CPU s at tt,
  48 to 59 s at ss and 72 to 83 s at ff in the whole CI run of commit 4b49aa1, against 107 to 277 s at ff in
  that of commit 9e42046, and the codes moved with the impedances (ss pull-up 12 to 13 over the samples,
  against 11 to 13). KLU was not tried again after that change.

Half-period trim
----------------

These notes come from block runs with ``signoff sim`` on the tree of the trim's work, one bench at one corner.

Fine bank and half unit

- The bank's comments gave a fine step of 0.93 ps at tt and 1.25 ps at ss. The ``dline`` bench reads bit 0
  at 1.44, 2.0 and 1.08 ps at tt, ss and ff (largest step 1.53, 2.19 and 1.16 ps), so one code moves the UI
  difference by 2.9 to 4.0 ps. We corrected the comments and added a unit of half weight rather than a finer
  step, which would have doubled ``Nf`` and left no room above it in seven bits.
- Bit 0 is already a minimum unit, so the half unit needed a smaller load that still tracks the coarse step.
  A 0.84 um switch with no gate read 0.80 of bit 0, a 0.42 um switch with its gate 0.59 to 0.70, the unit on
  the last node 0.37 at ss, and the unit beside bit 0 0.38. We took a 0.63 um precharge device, 0.42 to 0.54
  over codes 0 and 64 and the corners (``dl_half_ratio``).
- The load now leaves the fine code between ``3Nf/4`` and ``7Nf/4``, so the trim has room either way. The
  typed corner sets of the logic bench still carry fine banks of ``Nf`` 76 to 81 from an older bank, where
  ``7Nf/4`` passes code 127; the bench measures ``Nf`` near 50 and the typed sets need rescaling.

Code latch

- The line is longer than a period (the set path alone is 454 to 755 ps), so an edge is always somewhere in
  it. A coarse code raised while ``ck`` is high makes a runt, because the turning cell's return falls until
  the new cell's edge arrives, while with ``ck`` low every change only drives return nodes that are already
  low. The fine bank holds the rising edge from 650 to 1000 ps after ``ck`` at tt and from 670 to 1140 ps at
  ss, so a fine change made in the low phase lands on it. The coarse lines and ``sw`` pass a latch open while
  ``ck`` is low, and the fine lines and ``fh`` a second latch open while ``ck`` is high.
- A latch with a weak keeper could not be written at ss (the stored node reached 0.59 V), and after widening
  the fight still moved the coarse lines 93 ps after the next rising edge of ``ck``. The latches are dynamic,
  so ``ck`` must run whenever the codes matter. A transmission gate flips on its nfet one stage after ``ck``,
  where a clocked inverter waited for its pfet two stages after, which gained 40 to 60 ps at ss.
- On the first edge after a coarse step at ss with the bench clock at 55% duty, the reset edge sits 3.7 ps
  beyond the span of the two codes' settled delays (1.15 ps with the codes straight from the sources). The
  coarse lines then move about 200 ps before the next rising edge of ``ck``. Coarse steps come only with a
  calibration in idle, so the project holds the figure for fine and half-unit steps (1.33 ps at ss) and prints
  the coarse one. A faster coarse path is the next step if data-mode tracking is built.
- The bank is 294 kit MOS and two MIM caps and adds about a quarter to the CPU of a short deck.

Duty detector

- ``zcal_comp`` kept its last decision over +-3.5 mV (about 1.9 ps of E), because its NAND output latch loaded
  ``outp`` and ``outn`` by the state of ``q``. ``dcd_comp`` is the same StrongARM with an inverter-buffered
  NOR latch, and its reads now dither at the null.
- The 24 um input pair of ``zcal_comp`` took about 50 fC an evaluation, swung the filter's common mode by
  400 mV and bent the sampled transfer. An 8 um pair with 0.1 pF at the comparator brought the swing to about
  125 mV. Its offset (about 5 mV over eight samples at tt) is removed by the chopper.
- With the selector's pfet at twice the nfet, the gate read 1.75 kohm high against 0.83 kohm low, which
  shifted each side's average by about 25 mV, and the mismatch of the first resistor made 1.2 ps of E of it
  in a sample. A pfet 4.2 times the nfet balances it, and the four reads cancel what is left.
- Dropped: a wide first resistor (1.41 um) and large gates took the sample offset to 0.47 ps but loaded each
  input with 9 to 10 fF; later stages of 75 and 50 fF settled in 28 cycles at ss but left 1.06 mV of ripple
  and a 0.49 ps null at ff. Two RC stages settled 1.3 to 1.5 times slower than three at the same ripple.
- In the whole CI run of commit 14338b3 the stuck-chopper fault was not caught: with the switches held, the
  swapped position never turns over the ramp, the bench stopped on the missing flip and exited 1, and a run
  with no value cannot move a row from pass to fail. The bench now prints the truth table of both positions
  first and leaves the transfer's rows without a value when a position has no flip (signoff sim on a patched
  copy at tt: 32 of 32 swapped reads wrong, the null, settling, start and ripple rows not measured).
- The detector settles within 0.5 ps of E in 116, 148 and 96 ns at tt, ss and ff, not the 64 ns that the
  trim first allowed, so the logic waits 44 cycles after each code, and the trim takes most of the bring-up
  budget that the earlier steps left.

Trim in the logic and the model

- When all four searches agree, their midpoints tie and the trim lands on the first half step above the
  null, so the residual is up to one trim step (1.2 to 1.4 ps of E). We kept the rule, because the searches
  give no finer information.
- Without the half unit the trim made nothing better on the model: at tt it took E from 1.17 to 1.70 ps and
  at ss it stayed at 2.07 ps, since a whole fine step (2.9 ps of E) is coarser than the untrimmed error.
- The trim's busy flag first put a four-input NOR ahead of the sequencer's wait counter (-0.92 ns after the
  clock tree, before repair). The busy flags are registered, so a load wait after an abort starts one cycle
  later. The trim's wait counter tested zero through its decrementer (-0.19 ns), and a flop now holds the
  zero state.
- The line fell back to the old trained codes for one or two cycles at each end of the trim. A hand-off
  flag, set one edge early, now holds the search's load and then the trim's code. Decoding the hand-off from
  the state cost -0.54 ns after the clock tree, an OR of three flops as the select -0.28 ns, and reordering
  the multiplexers -0.48 ns, since synthesis shared the thermometer decoder again.

Clock bench with the trim

- Every deck of a sample now begins with the detector and the PD, so a short deck of those two alone draws the
  same mismatch for them. The PD's offset in each position comes from such a deck with ideal edges, and the
  search takes it through the logic's rules. The new order draws different mismatch from the old bench, so
  the old worst sample (24.5 ps at tt sample 10) is not the same circuit any more.
- The line's edge at the code near half a period leaves about 1.08 ns after ``ck``, so a code-0 edge straight
  after it met the previous pulse and was lost. The walk now runs downward from the highest code.
- The receiver missed or delayed its first edges in one deck order, so the warm-up cycles are never read and
  each ``ck`` edge is found within half a period of its source edge.
- The chain's share comes from the fine walk at the corner's calibrated coarse code, with the final stage's
  data at 1010 for half of it and 0101 for the other half, so the pair's own rise and fall cancel. A toggled
  bit shortens its own step by 4 to 15%, so the bit weights are scaled to the code's own delay.
- Measuring each variant against the code and back did not help: the 64-unit return moved the next edge by
  4.5 ps (the half unit read 4.5 ps instead of 0.7).
- The detector's own short deck cost 114 CPU s a sample, so the trim on the model takes the corner's nominal
  detector figures. The sample bench costs about 1.5 times its CPU before the trim, most of it the code latch.

Fine window and the line walk at ss

- The ``clock`` bench's line run read the fine bank at ss with a scale of 0.64 to 0.86 on the bit weights, and
  one sample gave no value. We first measured the bank's free window in the ``code_step`` bench (the switch
  gates ``fb0`` to ``fbh`` against the previous rising edge leaving ``fine_out`` and the next one raising
  ``drive0``). With the fine slaves on ``ck`` the gates moved 110 to 310 ps after ``ck`` at tt and 160 to
  435 ps at ss, where the previous edge leaves the bank about 140 ps after ``ck``: 18 ps of margin at ss and
  82 ps at ss with -40 C (signoff sim, no mismatch).
- We moved the fine masters and slaves onto ``ck`` delayed by two inverters (``ck_f``), so that a code
  launched 430 ps after ``ck`` waits in the closed master. A kit cap of 3 by 3 um behind a minimum inverter
  delayed the gates by 240 ps at tt and 300 ps at ss and ran them into the next edge. Without the cap and
  with both inverters half as wide as now, ss kept 84 ps to the next edge. The drawn sizes leave 181 and
  249 ps at tt, 113 and 131 ps at ss, 248 and 309 ps at ff and 172 and 112 ps at ss with -40 C (early and
  late margins), held by the rows ``code_step_window_early`` and ``code_step_window_late`` at 50 ps.
- The window was not the cause of the misread. With the new latch the ss samples still read scales of 0.69
  to 0.92 and two gave no value. The walk stepped the coarse code every cycle and was read in the cycle right
  after each change. In ss sample 3 the walk put code 4 at fine code 0 at 1181.0 ps, while the chain cycles
  read 1174.8 ps at coarse 4 and fine code 12, which should be about 23 ps above fine code 0. Each walk code
  is now held two cycles and read in the second. The ten ss samples then read scales of 1.010 to 1.018,
  every one gave a value, and the trimmed even/odd spread over both signs (-2.3 to +6.1 ps) where the
  earlier ss samples all landed at +1.4 to +6.2 ps. The scale of 1.04 to 1.15 at tt and ff, which we had put down to a toggle shortening its own
  step, came from the same reading: with the held walk tt reads 1.006 to 1.012 and ff 1.002 to 1.011. We
  did not simulate what disturbs the cycle after a coarse change. The held walk took the ss sample from 114
  to 134 CPU s on average (two runs of the ss samples by signoff sim, not side by side).
