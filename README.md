# bobsled-lane

bobsled-lane is a 2 Gb/s NRZ source-series-terminated (SST) transmitter slice on SKY130 at 1.8 V, for the
ports of a network switch or retimer. A 16-bit word enters at 125 MHz, the logic serialises it to two 8-bit
streams at 250 MHz (main and post-cursor), transistor latch-mux trees finish 8:1 on a rebuilt half-rate clock,
and twelve SST slices per side drive the pads through a 7 dB channel.

The half-rate clock is rebuilt from rising edges alone. The rising edge of the received 1 GHz clock sets an SR
latch through a set path, and the same edge sent through a calibrated delay line resets it half a period
later, so the duty error of the bench clock (45/55) never reaches the output UI.

The lane trains itself: the SystemVerilog logic in `rtl/` runs the impedance calibration against an external
50 Ω resistor on `zq`, then the delay-line calibration, then loads the de-emphasis preset, and the Python
package `bobsled` models the whole lane bit by bit.

```
 ckp/ckn ─► clk_rx ─► ck ─┬─► dl_setpath ──────────────► pulse_gen ─► S ┐
                          ├─► dl_line (coarse + fine) ─► pulse_gen ─► R ┴► sr_latch ─► ck1g_buf ─► ck1g, ck1g_b
                          ├─► pd_bb (line against set path, calibration only)
                          └─► clk_div: ÷2 ─► ck500 ─► ÷2 ─► ck250 ─► ÷2 ─► word_clk ─► ÷2 (zcal) ─► comparator clock
 main[7:0] ─► ser_flop ─► 8:4 (ck250) ─► 4:2 (ck500) ─► fin_mux, lvt (ck1g) ─► main_p/n ┐
 post[7:0] ─► ser_flop ─► 8:4 (ck250) ─► 4:2 (ck500) ─► fin_mux, lvt (ck1g) ─► post_p/n ┴► predrv ─► 12 drv_slice/side ─► txp/txn
 zq ─► replica A / replica B ─► zcal_comp (StrongARM) ─► rtl/ impedance search ─► trim codes
```

## Getting started

On a fresh clone, with the tools of *Running* below on the machine:

```
make lane     # sets up build/venv, then the whole transistor lane at tt (about 30 minutes on one core pair)
make test     # sets up build/venv, then the unit tests, the pending list and signoff run whole
```

`make lane CORNER=ss` runs another corner, and `make logic` the logic bench alone (about 15 seconds).


## Results

Every figure below is from schematic simulations; no layout is drawn yet. Unless a row says otherwise, the
figures come from the spec phase of one whole `.ci/run` of commit b198a3c on a clean clone on this machine
(8 cores) on 2026-12-21, which was stopped in its fault phase once the spec rows had been judged. At each
corner the `lane` bench measures the delay line and the driver, builds the model's parameters from them, runs
the logic's bring-up in Icarus against that model, and sets the lane to the codes the logic leaves. The whole
transistor lane then carries PRBS7 from the capture flops through the driver, pads and channel to the far-end
pads, in two runs of 128 bits from the same start state, the first with the bench clock at 45% duty and the
second at 55%. Each run ends with a periodic segment (1100 in the first, 0110 in the second) for the even/odd
figure at the pads. The model columns are the `bobsled` model on the same 256 bits and codes, with the same
corner's block figures.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bits compared at the far-end pads | 256 | 256 | 256 | 254 or more |
| Bit errors among them | 0 | 0 | 0 | 0 |
| Far-end eye height (smaller run) | 814 mVppd | 760 mVppd | 849 mVppd | 250 at ss |
| Far-end eye width at 0 V (smaller run) | 0.850 UI | 0.842 UI | 0.846 UI | 0.6 at ss |
| Model eye height, error against the transistors | 865 mVppd, 6.3% | 814 mVppd, 7.2% | 912 mVppd, 7.4% | 20% |
| Model eye width, error against the transistors | 0.896 UI, 5.4% | 0.898 UI, 6.7% | 0.900 UI, 6.4% | 20% |
| Even/odd UI difference at the near-end pads (segments) | 3.0 ps | 1.4 ps | 5.3 ps | 10 ps |
| Even/odd UI difference at the final 2:1 output (PRBS) | 1.8 ps | 1.9 ps | 4.5 ps | (for comparison) |
| Halves of `ck1g` and `ck1g_b`, difference | 2.1 ps | 4.0 ps | 4.7 ps | |
| Intra-pair skew at the near-end pads, txp less txn | -8.7 ps | -16.8 ps | -19.1 ps | ±20 ps (project row) |
| Common-mode swing at the near-end pads | 264 mVpp | 357 mVpp | 248 mVpp | |
| Energy, calibration idle, all lane supply current | 16.2 pJ/bit | 15.1 pJ/bit | 17.3 pJ/bit | 35 at tt |
| Least time from a 4:2 change to a `ck1g` edge, 45% / 55% duty | 309 / 309 ps | 399 / 398 ps | 258 / 257 ps | 150 ps (project rows, `clock` bench) |
| Delay-line code found by the logic (coarse/fine), its half-period error | 6/42, -0.44 ps | 4/51, 1.06 ps | 8/50, 0.44 ps | |
| Trim codes found by the logic (pull-up/pull-down) | 7/7 | 11/13 | 3/2 | |
| Post-cursor slices (the preset register's reset value) | 1 | 1 | 1 | |
| Bring-up time, RTL on the model of the corner | 3.03 µs | 2.87 µs | 3.25 µs | 10 µs (stretch) |
| ngspice CPU per simulated bit, lane runs | 6.7 s | 6.5 s | 6.8 s | goal 5 s |
| Peak memory of one lane run | 447 MB | 447 MB | 448 MB | goal 0.5 GB |

The other benches, schematic, from the same run unless the row names another.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Pull-up impedance after calibration, 10 mismatch samples a corner | 48.0 to 51.7 Ω | 45 to 55 Ω | `zcal` bench |
| Pull-down impedance after calibration, same samples | 47.9 to 51.3 Ω | 45 to 55 Ω | the same run |
| Trim codes found over the samples (pull-up, pull-down) | 7 to 8 at tt, 11 to 13 and 12 to 14 at ss, 2 to 3 at ff | 1 to 14 (project row) | the same run |
| Comparator offset at the compared node, over the 30 samples | -6.8 to +2.4 mV | 12 mV at 3 sigma (budget) | the same run |
| Even/odd at the final mux, each mismatch sample at its own calibrated code | 1.1 to 24.5 ps at tt (1 of 10 over 10 ps), 0.6 to 16.1 ps at ss (3 of 10 over), 0.5 to 11.1 ps at ff (1 of 7 over) | 10 ps (project row, listed) | `clock` bench; 3 ff samples stopped on the fingerprint op, mended after (commit ac1f96f) |
| Least retime margin over the samples, both duties, tt / ss / ff | 295 / 381 / 252 ps | 150 ps (project rows) | the same run |
| Retiming latch setup at tt / ss / ff | 105 / 144 / 85 ps | | `clock_corner` bench |
| `ck250` edges missing or extra through a calibration and a reset | 0 at every corner | 0 (project row) | `clock_corner` bench |
| De-emphasis at the strongest preset, ss | 9.51 dB | 6 dB or more | `deemph` bench |
| Smallest step between presets, ss | 1.57 dB | 0.1 dB or more | the same run |
| Post edge lead at the pads over presets 1 to 4, tt / ss / ff | 4.1 to -1.4 / 6.3 to 0.2 / 1.9 to -2.0 ps | ±10 ps at ss (project row) | `deemph` bench at each corner, commit 293312e (six dummy loads on the post route) |
| Model impedance at the logic's codes, ss | 50.2 and 50.1 Ω | 45 to 55 Ω (project rows) | `model` bench |
| Model even/odd after the logic's calibration, tt / ss / ff | 0.87 to 2.1 ps | 10 ps (project row) | `model` bench, before the open-loop chain term; with it, 0.94 ps at tt (`signoff sim` at commit ac1f96f) |
| Logic bench cases, failures, unknown outputs after reset | 34, 0, 0 | 10 or more, 0, 0 | `logic` bench |
| Delay-line span at ff | 1728 ps | 1200 ps or more | `dline` bench |
| Largest fine step at ss | 2.17 ps | 4 ps | the same run |
| Fine range over the corners | 2.46 to 2.51 coarse steps | 1.25 or more (project row; the specification asks 1) | the same run |
| Channel loss at 1 GHz | 7.00 dB | 7.0 dB | `python3 -m benches.channel_spice --check` |
| Channel near end behind an ideal 50 Ω source at the lane's step | 3.6 mVpp, 0.5 ps | 5 mVpp, 2 ps | the same check |

![Far-end eye at tt, first run of 128 bits, lane bench in the whole CI run of commit b198a3c, schematic](doc/plots/eye_tt.png)

A few hundred bits prove no low error rate: the counts above are the bits simulated and compared, and ngspice's
devices carry no noise in a transient. The blocks' shortest benches were also run once at four crossings of
process, supply, temperature and passives (`make crossed`, results in `doc/crossed_corners.rst`). Rows of the
specification that are not built or not met yet are listed, with their reasons, in `signoff/pending`.

## Blocks

| Block | File | What it is |
|---|---|---|
| `clk_rx` | `circuits/clk_rx.sp` | 50 Ω per side of kit poly to a decoupled centre tap, lvt NMOS pair biased from `iref` through a 1:10 mirror, CMOS output `ck` |
| `div2` | `circuits/div2.sp` | master-slave divider; `clk_div` makes `ck500`, `ck250` and `word_clk`, each stage on the rising edge of the one before, starting from `ck` |
| `dl_coarse_cell` | `circuits/dl_coarse_cell.sp` | one coarse step of the live line, two NAND gates, with the clock broadcast to every cell |
| `dl_fine_bank` | `circuits/dl_fine_bank.sp` | 7-bit binary bank of switched MOS gate loads |
| `dl_out_buf` | `circuits/dl_out_buf.sp` | output stage shared in shape by the line and the set path |
| `pd_bb` | `circuits/pd_bb.sp` | bang-bang phase detector with matched swap switches |
| `pulse_gen`, `sr_latch`, `ck1g_buf` | `circuits/*.sp` | set and reset pulses, NAND latch, matched `ck1g` and `ck1g_b` buffers |
| `ser_flop`, `ser_latch`, `ser_mux2`, `ser_ckbuf` | `circuits/ser_*.sp` | capture flops on `ck250`, 8:4 on `ck250` and 4:2 on `ck500` latch-muxes |
| `fin_latch`, `fin_mux` | `circuits/fin_*.sp` | retiming on `ck1g`, and the final 2:1: clocked inverters with lvt NMOS stacks that drive each output both ways in a window after their own clock's rising edge |
| `drv_ctrl`, `predrv` | `circuits/drv_ctrl.sp`, `circuits/predrv.sp` | slice data select (main, post, idle) and the trimmed gate drivers of each leg |
| `drv_slice` | `circuits/drv_slice.sp`, drawn by `layout/drv_slice.py` | one SST slice, a base leg and trim legs of weight 1, 2, 4 and 8, each a kit poly resistor shared by its pull-up and pull-down switch; the lane simulates its extraction |
| `pad_esd` | `circuits/pad_esd.sp` | ESD diodes and pad metal, 200 fF per pad |
| `zcal_pu_unit`, `zcal_pd_unit`, `zcal_half_pu`, `zcal_half_pd` | `circuits/zcal_*.sp` | replica legs with the slice's own resistors and switches, and the half-step legs |
| `zcal_leg_drv`, `zcal_ladder`, `zcal_select`, `zcal_comp`, `zcal_ctrl` | `circuits/zcal_*.sp` | replica gate drivers, the VDD/3 ladder of kit resistors, the matched input selector, the untrimmed StrongARM comparator and the replica enable decoder |
| logic | `rtl/*.sv` | sequencer with time-outs, impedance and delay-line searches, PRBS7 and PRBS15, 16:8 serializer, registers, periodic recalibration in idle |
| model | `bobsled/` | channel, driver, calibration blocks and the bit-by-bit lane; `python3 -m bobsled --params FILE` |

The parents (`clk_div`, `clk_rebuild`, `dl_line`, `dl_setpath`, `ser_tree`, `drv_side`, `driver`, `zcal`,
`lane`) are in `circuits/assembly/`. The channel (`benches/channel.sp`, generated by `benches/channel_spice.py`
from the equations in `bobsled/channel.py`) and the far-end load (`benches/far_end.sp`) belong to the
testbench. The Python benches that drive ngspice and Icarus are the package `benches/`, kept apart from the
model, which installs with numpy alone (`pip install .`).

## Running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Magic and Netgen (which the
sign-off command calls for the drawn slice), Python 3 (the virtual environment that `make` builds takes numpy,
pytest, matplotlib, cocotb and gdstk from `requirements.txt`), and the sign-off command `signoff`. It judges
two configurations: `signoff/slice.toml` holds the drawn slice to DRC, LVS and its impedance row at the
corners of `signoff/slice.limits.toml`, and `signoff/lane.toml` runs the lane's benches at the corners of
`signoff/lane.limits.toml`, with the slice extracted wherever a bench holds it. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`.

The test command is `make test`. It runs the unit tests (`pytest`), prints `signoff/pending`, builds the
slice's GDS from `layout/drv_slice.py` (`make layout`), and runs `signoff run` whole on both configurations. The CPU of each bench in the spec phase of the whole CI run of commit
b198a3c is below (the fault runs are estimated from the same figures). The whole of CI comes to about 350 CPU
minutes, over the 240 that a 2-core machine would need to finish inside two hours, and most of it is the lane
and the mismatch samples. On this 8-core machine the spec phase took 41 minutes; the last CI run on record
took 68 minutes.

| Bench | CPU a run | Runs in CI | CPU minutes in CI |
|---|---|---|---|
| `lane` | 2980 to 3170 s | 3 | 154 |
| `clock` | 140 to 190 s a sample | 30 | about 84 (75 for the 27 samples that ended) |
| `zcal` | 33 to 184 s a sample | 30, and 30 again for its fault | 38, and about 38 |
| `model` | 180 to 250 s | 3, and 3 again for its fault | 10, and about 10 |
| `dline`, `deemph`, `clock_corner`, `logic` | 60 to 330 s | 8, and 1 again for the logic fault | about 18 |

While designing, `signoff sim signoff/lane.toml BENCH --corner tt` runs one bench at one corner (`skew` is a
bench that no row reads, so it runs only that way). `make tables` regenerates the device tables and
`make plots` the plots in `doc/plots/`.

Design notes, the failures met and their fixes are in `doc/design_notes.rst`, and the review of the plan and
of the first lane in `doc/design_review.rst`.
