Clocking
========

Rebuilt half-rate clock
-----------------------

The rising edge of ``ck`` sets an SR latch through the set path, and the same edge, sent through the live
delay line, resets it. The set path (``dl_setpath``) is a one-stage copy of the line's zero-code path, so only
the programmed delay separates the two edges. Each latch input has its own ``pulse_gen`` (125 ps at tt),
``ck1g`` rises one gate after the set pulse and ``ck1g_b`` one gate after the reset pulse, and both are
buffered alike by ``ck1g_buf``.

The live line (``dl_line``) has 31 coarse cells with the clock broadcast to every cell, so one coarse step is
two NAND gates. A thermometer code selects where the edge turns back. A 7-bit fine bank of switched MOS gate
loads follows the chain, and it scales with the coarse step over the corners.

.. list-table:: Delay line, schematic, ``dline`` bench with the kit's process corners and nominal passives
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Coarse step (ps)
     - 73.1
     - 97.7
     - 56.7
   * - Coarse span (ps)
     - 2269
     - 3035
     - 1761
   * - Largest fine step (ps)
     - 0.97
     - 1.31
     - 0.82
   * - Fine range (coarse steps)
     - 1.61
     - 1.61
     - 1.64

Calibration
-----------

The calibration arithmetic is in ``bobsled/calib.py``. The coarse walk starts at code 1, and ``Nc`` is the
last code of the first run of 1s that follows a 0. Running out of codes, or ``Nc`` below 4, is a span error.
The rest search (coarse at ``Nc``) and the fine search (set path with its cell switched in, line at coarse 0)
are binary searches taken at the midpoint between the last 1 and the first 0. Each search runs in both PD
positions. The swapped PD samples the set path on the line's edge, so its read is inverted before the search
uses it, and both rest searches use the one ``Nc`` of the normal walk. The half period is
``H = (Nc*Nf + Nr)/2``, rounded to the nearest step and loaded as coarse ``floor((H - Nf/4)/Nf)`` with the
remainder in the fine bank.

Tracking and periodic recalibration
-----------------------------------

The master line, its PD and the logic that runs them are not built yet. They must keep these rules.

- Both lines trade one coarse step for ``Nf`` fine steps during data, without a glitch, before a fine code
  reaches either end, and the master's start code is normalised in the same way as the live one.
- After each calibration the master settles on its own PD with the live code frozen. That code is stored as
  the reference, and the live code moves only with later changes of the master from it.
- A periodic recalibration runs only in idle. If idle is cleared during it, the search aborts, the saved codes
  are restored, the line is given time to settle, and only then is ``ready`` asserted. Data is sent only while
  ``ready`` is high.
- A temperature ramp over the whole range, with tracking on, runs in the model.
