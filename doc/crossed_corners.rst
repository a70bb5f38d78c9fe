Crossed corners
===============

The locked corners pair slow transistors with the hot end of the junction range and fast transistors with the
cold end, and they move the kit's resistors and capacitors with the transistors. We also run each block's
shortest bench once at the crossings that the specification's ranges allow (1.71 to 1.89 V, -40 to 105 C),
so that a block which depends on temperature or on its passives the other way round is found before the
corners are closed. The crossings are not part of CI and do not change the locked corners.

``corners/crossed.toml`` includes the lane's own configuration and adds only the four crossings below, so the
benches, cells and rows are those of the lane. ``make crossed`` runs ``python3 -m benches.crossed``, which
calls ``signoff sim corners/crossed.toml BENCH --corner NAME`` for the ``dline``, ``deemph``, ``model``,
``zcal``, ``skew``, ``clock``, ``clock_corner`` and ``code_step`` benches at every crossing, one bench at a
time. ``zcal`` and
``clock`` run two mismatch samples, because signoff takes no single sample. Each row is judged by signoff
against the lane's own limits, and the figures of the ``skew`` bench and the model's bit errors, which no row
reads, are held to the row that judges the same quantity in the lane. A bench that stops is a failure. The
table is written to ``build/crossed/results.md``.

=============== ======= ====== ======== ======== ================================================
Crossing        Process Supply Junction Passives Why
=============== ======= ====== ======== ======== ================================================
ss_cold         ss      1.71 V -40 C    high     slow thresholds raised further by the cold, at
                                                 the low supply
ff_hot_low      ff      1.71 V 105 C    low      fast transistors with the hot and low-supply
                                                 slow-down
ss_passive_low  ss      1.71 V 105 C    low      weak switches against low resistors
ff_passive_high ff      1.89 V -40 C    high     strong switches against high resistors
=============== ======= ====== ======== ======== ================================================

What failed, and the mend
-------------------------

- The first pass stopped the ``dline`` and ``model`` benches at ss_cold. The fine bank's 0.42 um pfet load
  switches work near their threshold as the node falls, and at ss, 1.71 V and -40 C they no longer let the
  gate loads follow. The bank covered 1.07 coarse steps (103.7 ps against a 96.6 ps step), where the load of
  half a period can leave up to 1.25 steps in the fine bank, so the calibration arithmetic found 119 fine
  steps in a coarse step, needed fine code 140 and reported a span error. The switches are now 0.84 um. The
  bank then covers 1.63 steps at ss_cold and 2.51 at ss, with a largest step of 2.17 ps at ss (limit 4 ps),
  and the project row ``dl_fine_load`` holds the cover to 1.25 steps at the locked corners.
- The ``clock`` bench's even/odd misses its 10 ps row at ff_hot_low (13.9 ps, one of two samples), from the
  live line's coarse-cell mismatch that reaches the half period open loop. It is the miss listed for the
  locked corners (``lane:spec:clock_even_odd``), with the same cause and the same next step.
- The intra-pair skew read -35.4 ps at ss_cold in the first pass, before the predrivers were balanced, and
  -16.3 ps after it (row 20 ps).
- The ``clock`` bench stopped at ff_passive_high sample 1: its two runs of the sample disagreed at a
  fingerprint node (0.958 against 1.006), so it could not show that they carried the same mismatch. One
  run's operating point was false: the receiver's bias node sat at 0.10 V, where 100 uA into its diode
  device needs about 0.75 V, and with the same deck the false point came and went with ngspice's
  ``bypass``. The fingerprint op is now solved with bypass off, and the bench ran both samples there (third
  pass below).
- The ``clock_corner`` bench showed the retiming latch's setup at 162 ps at ss_cold, above the 150 ps limit
  of the retime rows, where the margin itself was 385 ps.
- With the predrivers balanced, the ``deemph`` bench put the post edge 13.2 ps after the main edge at
  ss_passive_low (preset 4), over the 10 ps of ``post_tap_timing``, which CI holds at ss. The post route's
  dummy load in ``drv_ctrl`` is now six predriver inputs in place of eight, and the worst preset reads 5.1 ps
  late there and within 6.3 ps at every other crossing and corner (third pass).
- ``code_step`` joined the crossings with the fine flops' delayed clock and has run only at ss_cold so far
  (signoff sim on the tree of commit d175f19): 172 ps from the previous edge leaving the fine bank to the
  first fine move and 112 ps from the last move to the next edge entering it, against 50 ps rows. With the
  fine flops on ``ck`` itself (the latch of commit 455f7f1) the same crossing read 82 and 196 ps, more room
  on the early side than the 18 ps of the locked ss corner.

Results
-------

Schematic, on this machine on 2026-12-20. The first pass ran every bench at commits 437b627 to 160f177 (the
``zcal`` and ``skew`` runs and the ``dline`` run at ss_cold on a clean copy of 160f177). The second pass, after
the fine bank's switches were widened and the predrivers balanced, ran ``dline``, ``model``, ``clock``,
``clock_corner`` and ``skew`` (ss_cold and ff_hot_low only) on a clean copy of commit a830ab2. The third pass
ran ``clock`` at ff_passive_high on a clean copy of commit ac1f96f, after the fingerprint fix, ``zcal`` at
every crossing on a clean copy of commit 4632273, and ``deemph`` at every crossing with the six-copy dummy
load of commit 293312e.

============================================  ==============  ==============  ==============  ==============  ==============
Figure                                        Limit           ss_cold         ff_hot_low      ss_passive_low  ff_passive_high
============================================  ==============  ==============  ==============  ==============  ==============
Delay-line span (dline, second pass)          1200 ps min     2999 ps         2166 ps         2989 ps         1806 ps
Largest fine step (dline, second pass)        4 ps max        1.34 ps         1.74 ps         2.17 ps         1.16 ps
Fine range in coarse steps (second pass)      1.25 min        1.63            2.98            2.60            2.35
Wrong PD reads (second pass)                  0               0               0               0               0
Model impedance, pull-up (model)              45 to 55 ohm    50.7 ohm        50.2 ohm        50.6 ohm        50.4 ohm
Model even/odd after calibration (model)      10 ps max       2.7 ps          1.0 ps          5.8 ps          0.3 ps
Model eye height (model)                      250 mVppd min   810 mVppd       822 mVppd       813 mVppd       910 mVppd
Even/odd over two samples (clock)             10 ps max       2.2 to 6.8 ps   4.8 to 13.9 ps  1.8 to 3.7 ps   2.0 to 4.3 (3rd)
Retime margin, both duties (clock)            150 ps min      385 ps          320 ps          415 ps          254 ps (3rd)
Missing or extra ck250 edges (clock_corner)   0               0               0               0               0
Retiming latch setup (clock_corner)                           162 ps          104 ps          142 ps          86 ps
Intra-pair skew (skew)                        20 ps max       -16.3 ps        -5.1 ps         -13.9 ps (1st)  -19.0 ps (1st)
De-emphasis, strongest preset (deemph, 3rd)   6 dB min        9.51 dB         9.51 dB         9.48 dB         9.53 dB
Smallest preset step (deemph, 3rd)            0.1 dB min      1.57 dB         1.58 dB         1.56 dB         1.58 dB
Post edge lead, presets 1 to 4 (deemph, 3rd)  10 ps max       6.0 to -0.8 ps  3.3 to -1.9 ps  1.8 to -5.1 ps  5.2 to 1.6 ps
Pull-up after calibration (zcal, 3rd)         45 to 55 ohm    49.9 to 50.2    49.0 to 50.8    47.9 to 49.6    48.5 to 50.5
Pull-down after calibration (zcal, 3rd)       45 to 55 ohm    50.4 to 50.5    50.0 to 50.1    47.7 to 49.5    49.5
============================================  ==============  ==============  ==============  ==============  ==============

A bench run at a crossing covers two mismatch samples at most, and the ``skew`` bench 48 bits, so these runs
find a block that stops working; they prove no yield.
