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
``zcal``, ``skew``, ``clock`` and ``clock_corner`` benches at every crossing, one bench at a time. ``zcal`` and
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

Results
-------

Schematic, on this machine on 2026-12-20. The first pass ran every bench at commits 437b627 to 160f177 (the
``zcal`` and ``skew`` runs and the ``dline`` run at ss_cold on a clean copy of 160f177). The second pass, after
the fine bank's switches were widened and the predrivers balanced, ran ``dline``, ``model``, ``clock``,
``clock_corner`` and ``skew`` (ss_cold and ff_hot_low only) on a clean copy of commit a830ab2. The third pass
ran ``clock`` at ff_passive_high on a clean copy of commit ac1f96f, after the fingerprint fix. The ``deemph``
and ``zcal`` figures are from the first pass.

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
De-emphasis, strongest preset (deemph, 1st)   6 dB min        9.51 dB         9.51 dB         9.48 dB         9.53 dB
Pull-up after calibration (zcal, 1st)         45 to 55 ohm    49.6 to 50.1    48.8 to 50.6    49.5 to 50.2    49.1 to 50.3
Pull-down after calibration (zcal, 1st)       45 to 55 ohm    50.4 to 50.5    50.1            49.5 to 49.6    49.4 to 49.5
============================================  ==============  ==============  ==============  ==============  ==============

A bench run at a crossing covers two mismatch samples at most, and the ``skew`` bench 48 bits, so these runs
find a block that stops working; they prove no yield.
