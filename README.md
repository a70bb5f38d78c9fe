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

Every figure below is from schematic simulations; no layout is drawn yet. The lane figures come from the
`lane` bench, run by `signoff sim signoff/lane.toml lane --corner C` at each corner on this machine on
2026-12-20 with commit 584eb29; the whole CI run of commit 618173d printed the same lane figures. At
each corner the bench measures the delay line and the driver, computes the delay-line code with the
calibration arithmetic that the logic also runs and the trim codes from the driver's impedance sweep, and then
the whole transistor lane carries PRBS7 from the capture flops through the driver, pads and channel to the
far-end pads, in two runs of 128 bits from the same start state. Each run ends with a periodic segment
(1100 in the first, 0110 in the second) for the even/odd figure at the pads. The model columns are the
`bobsled` model on the same 256 bits and codes, with the same corner's driver figures.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bits compared at the far-end pads | 256 | 256 | 256 | 254 or more |
| Bit errors among them | 0 | 0 | 0 | 0 |
| Far-end eye height (smaller run) | 786 mVppd | 717 mVppd | 826 mVppd | 250 at ss |
| Far-end eye width at 0 V (smaller run) | 0.836 UI | 0.826 UI | 0.838 UI | 0.6 at ss |
| Model eye height, error against the transistors | 799 mVppd, 1.6% | 725 mVppd, 1.2% | 864 mVppd, 4.6% | 20% |
| Model eye width, error against the transistors | 0.884 UI, 5.7% | 0.882 UI, 6.8% | 0.888 UI, 6.0% | 20% |
| Even/odd UI difference at the near-end pads (segments) | 2.6 ps | 0.3 ps | 3.9 ps | 10 ps |
| Even/odd UI difference at the final 2:1 output (PRBS) | 2.6 ps | 0.5 ps | 3.5 ps | (for comparison) |
| Halves of `ck1g` and `ck1g_b`, difference | 2.8 ps | 0.6 ps | 3.4 ps | |
| Intra-pair skew at the near-end pads, txp less txn | -12.1 ps | -26.8 ps | -30.3 ps | ±20 ps (project row) |
| Common-mode swing at the near-end pads | 286 mVpp | 370 mVpp | 289 mVpp | |
| Energy, calibration idle, all lane supply current | 16.1 pJ/bit | 15.0 pJ/bit | 17.2 pJ/bit | 35 at tt |
| Least time from a 4:2 change to a `ck1g` edge | 175 ps | 71 ps | 239 ps | |
| Delay-line code (coarse/fine), its half-period error | 6/66, 0.19 ps | 4/82, 0.92 ps | 8/74, 0.12 ps | |
| Trim codes (pull-up/pull-down) | 7/7 | 11/13 | 3/2 | |
| Post-cursor slices chosen | 1 | 1 | 1 | |
| ngspice CPU per simulated bit, lane runs | 6.2 s | 6.3 s | 6.7 s | goal 5 s |
| Peak memory of one lane run | 442 MB | 442 MB | 441 MB | goal 0.5 GB |

The intra-pair skew misses its project row at ss and ff and is on the pending list. The driver alone brings
its pad up 12 to 53 ps ahead of its fall from ss to ff, and the final mux's own lead, which grows toward ss,
can balance ss against ff but not remove both (see *Design notes*, serializer).

The other benches, schematic. The `zcal` ranges come from `signoff run` of its rows alone on this machine, and
the CI run of commit 618173d printed the same worst samples (48.26 and 47.99 Ω); the rest are the CI run's.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Pull-up impedance after calibration, 10 mismatch samples a corner | 48.3 to 51.4 Ω | 45 to 55 Ω | `zcal` bench, tt, ss, ff |
| Pull-down impedance after calibration, same samples | 48.0 to 51.3 Ω | 45 to 55 Ω | `zcal` bench |
| Trim codes found over the samples (pull-up, pull-down) | 7 and 7 at tt, 11 to 13 and 12 to 14 at ss, 2 to 3 at ff | 1 to 14 (project row) | `zcal` bench |
| Comparator offset at the compared node, over the 30 samples | -7.3 to +3.8 mV | 12 mV at 3 sigma (budget) | `zcal` bench |
| De-emphasis at the strongest preset, ss | 9.51 dB | 6 dB or more | `deemph` bench |
| Smallest step between presets, ss | 1.58 dB | 0.1 dB or more | `deemph` bench |
| Logic bench cases, failures, unknown outputs after reset | 34, 0, 0 | 10 or more, 0, 0 | `logic` bench |
| Bring-up time, RTL on the model, tt / ss / ff parameter sets | 3.03 / 2.87 / 3.25 µs | 10 µs (stretch) | `logic` bench |
| Delay-line span at ff | 1728 ps | 1200 ps or more | `dline` bench |
| Largest fine step at ss | 1.31 ps | 4 ps | `dline` bench |
| Fine range at ss | 1.58 coarse steps | 1 or more | `dline` bench |
| Channel loss at 1 GHz | 7.00 dB | 7.0 dB | `python3 -m benches.channel_spice --check` |
| Channel near end behind an ideal 50 Ω source at the lane's step | 3.6 mVpp, 0.5 ps | 5 mVpp, 2 ps | the same check |

![Far-end eye at tt, first run of 128 bits](doc/plots/eye_tt.png)

A few hundred bits prove no low error rate: the counts above are the bits simulated and compared, and ngspice's
devices carry no noise in a transient. The bring-up times come from the logic bench's typed parameter sets for
each corner, not yet from block runs in the same bench. Rows of the specification that are not built or not
met yet are listed, with their reasons, in `signoff/pending`.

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
| `drv_slice` | `circuits/drv_slice.sp` | one SST slice, a base leg and trim legs of weight 1, 2, 4 and 8, each a kit poly resistor shared by its pull-up and pull-down switch |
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

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Python 3 (the virtual
environment that `make` builds takes numpy, pytest, matplotlib and cocotb from `requirements.txt`), and the
sign-off command `signoff`, which runs the benches of `signoff/lane.toml` at the corners of
`signoff/lane.limits.toml` and judges every row. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

The test command is `make test`. It runs the unit tests (`pytest`), prints `signoff/pending`, and runs
`signoff run signoff/lane.toml` whole. On this machine (8 cores) the whole `.ci/run` of commit 618173d, on a
clean clone with an empty HOME, took 40 minutes (2368 s of `make test`): 485 unit tests passed, the spec rows
took 28 minutes, most of it the lane decks (six at once, 442 MB each), and the two faults 10 minutes, most of
it the impedance fault's rerun of 30 `zcal` samples. It printed the figures above and ended `SIGNOFF OPEN`.
While designing, `signoff sim signoff/lane.toml BENCH --corner tt` runs one bench at one corner (`skew` is a
bench that no row reads, so it runs only that way). `make tables` regenerates the device tables and
`make plots` the plots in `doc/plots/`.

Design notes, the failures met and their fixes are in `doc/design_notes.rst`, and the review of the plan and
of the first lane in `doc/design_review.rst`.
