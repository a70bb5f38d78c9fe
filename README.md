# bobsled-lane

bobsled-lane is a 2 Gb/s NRZ source-series-terminated (SST) transmitter slice on SKY130 at 1.8 V, for the
ports of a network switch or retimer. A 16-bit word enters at 125 MHz, the logic serialises it to two 8-bit
streams at 250 MHz (main and post-cursor), transistor latch-mux trees finish 8:1 on a rebuilt half-rate clock,
and twelve SST slices per side drive the pads through a 7 dB channel.

The half-rate clock is rebuilt from rising edges alone. The rising edge of the received 1 GHz clock sets an SR
latch through a set path, and the same edge sent through a calibrated delay line resets it half a period
later, so the duty error of the bench clock (45/55) never reaches the output UI.

```
 ckp/ckn ─► clk_rx ─► ck ─┬─► dl_setpath ──────────────► pulse_gen ─► S ┐
                          ├─► dl_line (coarse + fine) ─► pulse_gen ─► R ┴► sr_latch ─► ck1g_buf ─► ck1g, ck1g_b
                          ├─► pd_bb (line against set path, calibration only)
                          └─► clk_div: ÷2 on falling ck ─► ck500 ─► ÷2 ─► ck250 ─► ÷2 ─► word_clk
 main[7:0] ─► ser_flop ─► 8:4 (ck250) ─► 4:2 (ck500) ─► fin_mux, lvt (ck1g) ─► main_p/n ┐
 post[7:0] ─► ser_flop ─► 8:4 (ck250) ─► 4:2 (ck500) ─► fin_mux, lvt (ck1g) ─► post_p/n ┴► predrv ─► 12 drv_slice/side ─► txp/txn
```

## Results

Every figure below is from schematic simulations (no layout is drawn yet). The lane figures come from the
`lane` bench run by `signoff sim signoff/lane.toml lane --corner C` at each corner on this machine on
2026-12-20, with the code of the commit that adds this table: the delay-line code, the trim codes and the preset
are computed from block measurements at that corner, then the whole transistor lane carries PRBS7 from the
capture flops through the driver, pads and channel to the far-end pads, in two runs of 128 bits from the same
start state. CI reruns the same bench at every corner and prints its own figures, which `signoff` judges; the
whole `.ci/run` of that commit, on a clean clone with an empty HOME, printed the same figures and ended
`SIGNOFF OPEN` (every failing row on the pending list) in 50 minutes.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bits compared at the far-end pads | 256 | 256 | 256 | 254 or more |
| Bit errors among them | 0 | 0 | 0 | 0 |
| Far-end eye height (smaller run) | 690 mVppd | 639 mVppd | 784 mVppd | 250 at ss |
| Far-end eye width (smaller run) | 0.838 UI | 0.832 UI | 0.868 UI | 0.6 at ss |
| Even/odd UI difference at the final 2:1 output | 3.6 ps | 3.0 ps | 2.7 ps | 10 ps |
| Even/odd UI difference at the near-end pads | 3.4 ps | 4.4 ps | 0.1 ps | (for comparison) |
| Halves of `ck1g` and `ck1g_b`, difference | 1.0 ps | 0.6 ps | 1.3 ps | |
| Energy, calibration idle, all lane supply current | 15.5 pJ/bit | 14.5 pJ/bit | 16.8 pJ/bit | 35 at tt |
| Least time from a 4:2 change to a `ck1g` edge | 162 ps | 61 ps | 229 ps | |
| Delay-line code (coarse/fine), its half-period error | 6/66, 0.19 ps | 4/82, 0.92 ps | 8/74, 0.12 ps | |
| Trim codes (pull-up/pull-down) | 7/7 | 11/13 | 3/2 | |
| Post-cursor slices chosen | 1 | 1 | 1 | |
| ngspice CPU per simulated bit | 16.3 s | 17.1 s | 16.5 s | |

The even/odd row is taken at the final 2:1 output, where the rebuilt clock sets each boundary; the pad
crossings carry about 15 ps rms of jitter from the channel's reflections, which leaves a few ps of pattern
noise in 256 bits (see *Design notes*, lane deck). The delay-line figures of the `dline` bench, at the corner
that each row of the specification names:

| Figure | Value | Limit | Run |
|---|---|---|---|
| Delay-line span at ff | 1728 ps | 1200 ps or more | `dline` bench |
| Largest fine step at ss | 1.31 ps | 4 ps | `dline` bench |
| Fine range at ss | 1.58 coarse steps | 1 or more | `dline` bench |
| Channel loss at 1 GHz | 7.00 dB | 7.0 dB | `benches/channel_spice.py --check` |

![Far-end eye at tt, first run of 128 bits](doc/plots/eye_tt.png)

A few hundred bits prove no low error rate: the counts above are the bits simulated and compared, and ngspice's
devices carry no noise in a transient. Rows of the specification that are not built or not met yet are listed,
with their reasons, in `signoff/pending`.

## Blocks

| Block | File | What it is |
|---|---|---|
| `clk_rx` | `circuits/clk_rx.sp` | 50 Ω per side of kit poly to a decoupled centre tap, lvt NMOS pair biased from `iref` through a 1:10 mirror, CMOS output `ck` |
| `div2`, `div2_fall` | `circuits/div2*.sp` | master-slave dividers; `clk_div` makes `ck500` on the falling edge of `ck`, then `ck250` and `word_clk` |
| `dl_coarse_cell` | `circuits/dl_coarse_cell.sp` | one coarse step of the live line, two NAND gates, with the clock broadcast to every cell |
| `dl_fine_bank` | `circuits/dl_fine_bank.sp` | 7-bit binary bank of switched MOS gate loads |
| `dl_out_buf` | `circuits/dl_out_buf.sp` | output stage shared in shape by the line and the set path |
| `pd_bb` | `circuits/pd_bb.sp` | bang-bang phase detector with matched swap switches |
| `pulse_gen`, `sr_latch`, `ck1g_buf` | `circuits/*.sp` | set and reset pulses, NAND latch, matched `ck1g` and `ck1g_b` buffers |
| `ser_flop`, `ser_latch`, `ser_mux2`, `ser_ckbuf` | `circuits/ser_*.sp` | capture flops on `ck250`, 8:4 on `ck250` and 4:2 on `ck500` latch-muxes |
| `fin_latch`, `fin_mux` | `circuits/fin_*.sp` | retiming on `ck1g` and the final 2:1 with an lvt NMOS core, true and complement outputs |
| `drv_ctrl`, `predrv` | `circuits/drv_ctrl.sp`, `circuits/predrv.sp` | slice data select (main, post, idle) and the trimmed gate drivers of each leg |
| `drv_slice` | `circuits/drv_slice.sp` | one SST slice, a base leg and trim legs of weight 1, 2, 4 and 8, each a kit poly resistor shared by its pull-up and pull-down switch |
| `pad_esd` | `circuits/pad_esd.sp` | ESD diodes and pad metal, 200 fF per pad |

The parents (`clk_div`, `clk_rebuild`, `dl_line`, `dl_setpath`, `ser_tree`, `drv_side`, `driver`, `lane`) are in
`circuits/assembly/`. The channel (`benches/channel.sp`, generated by `benches/channel_spice.py` from the
equations in `bobsled/channel.py`) and the far-end load (`benches/far_end.sp`) belong to the testbench.

## Running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Python 3 with numpy, and the sign-off command
`signoff`, which runs the benches of `signoff/lane.toml` at the corners of `signoff/lane.limits.toml` and
judges every row. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the list in `signoff/pending`.

The test command is:

```
make test
```

It runs the unit tests (`pytest`), prints `signoff/pending`, and runs `signoff run signoff/lane.toml` whole.
The whole of it took 50 minutes here, most of it the lane bench: two transistor decks of 88 ns at each of three
corners, six at once, each holding about 2.8 GB.
While designing, `signoff sim signoff/lane.toml lane --corner tt` runs one bench at one corner.
`make tables` regenerates the device tables and `make plots` the plots in `doc/plots/`.

Design notes, the failures met and their fixes are in `doc/design_notes.rst`, and the review of the plan in
`doc/design_review.rst`.
