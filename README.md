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

Every figure below is from schematic simulations (no layout is drawn yet), at the typical corner (tt,
1.8 V, 27 C) unless the row says otherwise. The lane figures come from the `lane` bench flow
(`bobsled/lane.py`) run on this machine on 2026-12-20: the delay-line code, the trim codes and the preset are
computed from block measurements at that corner, then the whole transistor lane carries PRBS7 from the capture
flops through the driver, pads and channel to the far-end pads. CI reruns the bench at tt, ss and ff and
prints its own figures, which `signoff` judges.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 bit errors at the far-end pads, tt | 0 of 288 bits compared | 0 errors, 254 bits or more | lane flow, three runs of 96 bits |
| Far-end eye height, tt | 717 mVppd | (250 at ss) | same run, smallest of the three |
| Far-end eye width, tt | 0.856 UI | (0.6 at ss) | same run, smallest of the three |
| Even/odd UI difference, tt | 2.3 ps | 10 ps | same run, near-end crossings (pattern spread ±30 ps between runs) |
| Energy, tt, calibration idle | 15.5 pJ/bit | 35 pJ/bit | same run, all lane supply current |
| Least 4:2 change to ck1g time | 162 ps | | same run |
| Trained codes, tt | coarse 6, fine 66; trim 7 and 7; 1 post slice | | `dline` bench at tt, driver sweep, channel pulse response |
| Short runs at ss and ff (24 bits each) | 0 errors; eye 787 and 916 mV | | lane flow with one run of 24 bits |
| Delay-line span at ff | 1728 ps | 1200 ps or more | `dline` bench |
| Largest fine step at ss | 1.31 ps | 4 ps | `dline` bench |
| Fine range at ss | 1.58 coarse steps | 1 or more | `dline` bench |
| Channel loss at 1 GHz | 7.00 dB | 7.0 dB | `bobsled/channel_spice.py --check` |

The 288-bit run used the delay-line code 6/62 from an earlier calibration at tt, where the bench flow now
computes 6/66, so its even/odd figure is indicative only. ![Far-end eye at tt](doc/plots/eye_tt.png)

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
`circuits/assembly/`. The channel (`benches/channel.sp`, generated by `bobsled/channel_spice.py` from the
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
While designing, `signoff sim signoff/lane.toml lane --corner tt` runs one bench at one corner.
`make tables` regenerates the device tables and `make plots` the plots in `doc/plots/`.

Design notes, the failures met and their fixes are in `doc/design_notes.rst`, and the review of the plan in
`doc/design_review.rst`.
