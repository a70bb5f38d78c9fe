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

RESULTS_TABLE

## Blocks

BLOCKS_TABLE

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
