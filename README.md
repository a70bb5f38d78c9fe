# bobsled-lane

bobsled-lane is a 2 Gb/s NRZ source-series-terminated (SST) transmitter slice on SKY130 at 1.8 V, for the
ports of a network switch or retimer. A 16-bit word enters at 125 MHz, the logic serialises it to two 8-bit
streams at 250 MHz (main and post-cursor), transistor latch-mux trees finish 8:1 on a rebuilt half-rate clock,
and twelve SST slices per side drive the pads through a 7 dB channel.

The half-rate clock is rebuilt from rising edges alone. The rising edge of the received 1 GHz clock sets an SR
latch through a set path, and the same edge sent through a calibrated delay line resets it half a period
later, so the duty error of the bench clock (45/55) never reaches the output UI.

The lane trains itself: the SystemVerilog logic in `rtl/` runs the impedance calibration against an external
50 Ω resistor on `zq`, then the delay-line calibration, then trims the half period against a duty detector on
the final stage, then loads the de-emphasis preset, and the Python package `bobsled` models the whole lane bit
by bit.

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
make lane     # sets up build/venv, then the whole transistor lane at tt (about 20 minutes on two cores)
make test     # sets up build/venv, then the unit tests, the pending list and signoff run whole
```

`make lane CORNER=ss` runs another corner, and `make logic` the logic bench alone (about 15 seconds).


## Results

The driver's output stage, `drv_slice`, is drawn (`layout/drv_slice.py`), and every bench that holds a slice
simulates its Magic extraction (capacitance only): `lane`, `deemph`, `zcal`, `model`, `rl` and `slice`. Every
other block is simulated from its schematic. In the tables below, "extracted" marks a figure whose bench
held the extracted slice, and "schematic" one whose bench held no slice. Unless a row says otherwise, the
figures come from one whole `.ci/run` of commit 4b49aa1 on a clean clone on this machine (8 cores) on
2026-12-21. At each corner the `lane` bench measures the delay line and the driver, builds the model's
parameters from them, runs the logic's bring-up in Icarus against that model, and sets the lane to the codes
the logic leaves. The whole transistor lane then carries PRBS7 from the capture flops through the driver,
pads and channel to the far-end pads, in two runs of 128 bits from the same start state (the pads driving a
bit, the far-end tap at VDD/2), the first with the bench clock at 45% duty and the second at 55%. Each run ends with a periodic segment (1100 in the first,
0110 in the second) for the even/odd figure at the pads. The model columns are the `bobsled` model on the
same 256 bits and codes, with the same corner's block figures.

| Figure (lane bench, slice extracted) | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bits compared at the far-end pads | 256 | 256 | 256 | 254 or more |
| Bit errors among them | 0 | 0 | 0 | 0 |
| Far-end eye height (smaller run) | 845 mVppd | 785 mVppd | 890 mVppd | 250 at ss |
| Far-end eye width at 0 V (smaller run) | 0.866 UI | 0.856 UI | 0.866 UI | 0.6 at ss |
| Model eye height, error against the transistors | 855 mVppd, 1.1% | 807 mVppd, 2.8% | 908 mVppd, 2.0% | 20% |
| Model eye width, error against the transistors | 0.894 UI, 3.2% | 0.894 UI, 4.4% | 0.896 UI, 3.5% | 20% |
| Even/odd UI difference at the near-end pads (segments) | 2.9 ps | 1.5 ps | 4.4 ps | 10 ps |
| Intra-pair skew at the near-end pads, txp less txn | -7.0 ps | -11.5 ps | -17.7 ps | ±20 ps (project row) |
| Common-mode swing at the near-end pads | 98 mVpp | 142 mVpp | 200 mVpp | |
| Energy, calibration idle, all lane supply current | 16.3 pJ/bit | 15.5 pJ/bit | 17.4 pJ/bit | 35 at tt |
| Delay-line code found by the logic (coarse/fine), its half-period error | 6/42, -0.55 ps | 4/51, 1.11 ps | 8/50, 0.41 ps | |
| Trim codes found by the logic (pull-up/pull-down) | 7/7 | 12/13 | 3/2 | |
| Post-cursor slices (the preset register's reset value) | 1 | 1 | 1 | |
| ngspice CPU per simulated bit, lane runs | 4.8 s | 4.6 s | 5.2 s | goal 3.5 s |
| CPU of the whole bench | 2321 s | 2132 s | 2388 s | 40 minutes a bench run |
| Peak memory of one lane run | 500 MB | 500 MB | 500 MB | goal 0.5 GB |

The drawn slice, from the `signoff/slice.toml` run of the same CI run: DRC clean in the kit's KLayout deck and
in Magic, LVS matched, 17.3 by 27.3 um (472 um²). The extraction puts 6.0 fF from the pad to ground per slice.

![Layout of drv_slice, drawn by layout/drv_slice.py](doc/plots/drv_slice_layout.png)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Slice resistance nearest 600 Ω, pull-up and pull-down (extracted, `slice` bench) | 600.6 and 599.9 Ω | 596.6 and 596.3 Ω | 591.1 and 601.8 Ω | |
| Their codes (pull-up, pull-down) | 7, 7 | 12, 13 | 3, 2 | |
| Largest error from 600 Ω | 0.11% | 0.61% | 1.49% | 10% |
| Worst differential return loss, 50 MHz to 2 GHz, every code (extracted, `rl` bench) | 12.7 dB | 10.8 dB | 12.9 dB | 14 dB (stretch, not met) |
| Where it falls (both banks' code, frequency) | 0, 2 GHz | 0, 2 GHz | 15, 2 GHz | |

The other benches, from the same run unless the row names another.

| Figure | Value | Limit | Netlist and run |
|---|---|---|---|
| Pull-up impedance after calibration, 10 mismatch samples a corner | 48.2 to 51.5 Ω | 45 to 55 Ω | extracted, `zcal` bench |
| Pull-down impedance after calibration, same samples | 48.0 to 51.3 Ω | 45 to 55 Ω | extracted, the same run |
| Pull-up impedance after calibration without mismatch, tt / ss / ff | 50.1 / 49.7 / 49.3 Ω | 45 to 55 Ω (project row) | extracted, the same bench |
| Trim codes found over the samples (pull-up, pull-down) | 7 to 8 at tt, 12 to 13 and 12 to 14 at ss, 2 to 3 at ff | 1 to 14 (project row) | extracted, the same run |
| Even/odd at the final mux, each mismatch sample at its own calibrated code (before the trim) | 1.1 to 24.5 ps at tt (1 of 10 over 10 ps), 0.6 to 16.1 ps at ss (3 of 10 over), 0.5 to 11.1 ps at ff (1 of 10 over) | 10 ps (project row) | schematic, `clock` bench |
| Least retime margin over the samples, both duties, tt / ss / ff | 295 / 381 / 249 ps | 150 ps (project rows) | schematic, the same run |
| Retiming latch setup at tt / ss / ff | 105 / 144 / 85 ps | | schematic, `clock_corner` bench |
| `ck250` edges missing or extra through a calibration and a reset | 0 at every corner | 0 (project row) | schematic, `clock_corner` bench |
| De-emphasis at the strongest preset, ss | 9.48 dB | 6 dB or more | extracted, `deemph` bench |
| Smallest step between presets, ss | 1.57 dB | 0.1 dB or more | extracted, the same run |
| Post edge lead at the pads over presets 1 to 4, ss | 6.4 to -0.4 ps | ±10 ps at ss (project row) | extracted, the same run |
| Model impedance at the logic's codes, tt / ss / ff | 50.1 and 50.0 / 49.7 and 49.7 / 49.3 and 50.1 Ω | 45 to 55 Ω (project rows) | extracted, `model` bench |
| Model even/odd after the logic's calibration, tt / ss / ff | 1.17 / 2.07 / 0.74 ps | 10 ps (project row) | extracted, `model` bench |
| Half-period error of the model's calibration over ±15 ps of PD offset and ±5% line speed, tt / ss / ff | 1.25 / 2.39 / 1.35 ps | 2.5 ps (project row) | extracted, `model` bench |
| Logic bench cases, failures, unknown outputs after reset | 43, 0, 0 | 10 or more, 0, 0 | `logic` bench |
| Delay-line span at ff | 1728 ps | 1200 ps or more | schematic, `dline` bench |
| Largest fine step at ss | 2.17 ps | 4 ps | schematic, the same run |
| Fine range over the corners | 2.46 to 2.51 coarse steps | 2.1 or more with the trim's load (project row; the specification asks 1) | schematic, the same run |
| Channel loss at 1 GHz | 7.00 dB | 7.0 dB | `python3 -m benches.channel_spice --check` |
| Channel near end behind an ideal 50 Ω source at the lane's step | 3.6 mVpp, 0.5 ps | 5 mVpp, 2 ps | the same check |

### Half-period trim

The trim (`doc/clocking.rst`, section Half-period trim) was added after the whole CI run above. The figures
below come from one whole `.ci/run` of commit 04733d2 on a clean clone on this machine (8 cores) on
2026-12-22, which ended with the lane configuration SIGNOFF OPEN (58 of 59 rows met, `flow_slack_slow`
listed) and all 9 faults caught. The `lane` rows of the first table that the trim moves are given here again
from that run.

| Figure | tt | ss | ff | Limit | Netlist and bench |
|---|---|---|---|---|---|
| Even/odd at the main final mux after the trim, 10 mismatch samples a corner | 0.03 to 0.94 ps | 0.74 to 6.08 ps | 0.25 to 1.02 ps | 10 ps (project row), 5 ps goal (stretch row) | schematic, `clock` |
| The same samples before the trim, on the model with each sample's figures | 0.02 to 19.0 ps (6 over 10) | 0.12 to 43.4 ps (4 over 10) | 0.03 to 26.2 ps (4 over 10) | | model, `clock` |
| Least retime margin over the samples, both duties | 292 ps | 379 ps | 245 ps | 150 ps (project rows) | schematic, `clock` |
| Least `ck1g` and `ck1g_b` high overlap | 108 ps | 151 ps | 79 ps | 50 ps (project row) | schematic, `clock` |
| Trim flags over the samples (stuck, out of range) | 0, 0 | 0, 0 | 0, 0 | 0 (project rows) | model, `clock` |
| Lane: bit errors in 256 PRBS7 bits, eye height, eye width | 0, 809 mVppd, 0.850 UI | 0, 754 mVppd, 0.836 UI | 0, 853 mVppd, 0.850 UI | 0, 250 and 0.6 at ss | extracted slice, `lane` |
| Lane: even/odd at the near-end pads, at the final mux, at `ck1g` | 3.39, 2.20, 3.18 ps | 3.01, 1.22, 0.63 ps | 7.77, 6.31, 5.51 ps | 10 ps at the pads | extracted slice, `lane` |
| Lane: energy, calibration idle | 16.6 pJ/bit | 15.7 pJ/bit | 17.7 pJ/bit | 35 at tt | extracted slice, `lane` |
| Lane: trim code in half steps, pair skew | +1, -6.4 ps | -1, -12.1 ps | -1, -16.9 ps | ±20 ps (project row) | extracted slice, `lane` |
| Model against the lane's transistors, eye height and width | 5.8%, 5.4% | 6.9%, 6.7% | 6.4%, 5.4% | 20% | `lane` |
| Model even/odd after the trim (before it) | 0.31 (1.23) ps | 0.42 (2.01) ps | 0.21 (0.74) ps | 10 ps (project row) | model, `model` |
| Bring-up with the trim, logic on the model of the corner | 8.95 µs | 9.57 µs | 9.19 µs | 10 µs (stretch) | model, `model` |
| Detector null over both patterns and chopper positions | 0.06 ps of E | 0.08 ps of E | 0.15 ps of E | ±1 ps (project row) | schematic, `dcd` |
| Detector settling within 0.5 ps of E after a 50 ps step | 116 ns | 148 ns | 96 ns | 176 ns, the logic's 44 cycles (project row) | schematic, `dcd` |
| Half unit over bit 0 | 0.51 | 0.42 | 0.54 | 0.3 to 0.7 (project row) | schematic, `dline` |
| Code steps while the line carries edges: missing or extra edges, runts, reset-edge move beyond its step on fine changes | 0, 0, 0.15 ps | 0, 0, 1.14 ps | 0, 0, 0.02 ps | 0, 0, 5 ps (project rows) | schematic, `code_step` |
| Fine bank's free window: margin to the previous edge leaving it and to the next entering it | 181, 249 ps | 113, 131 ps | 248, 309 ps | 50 ps (project rows) | schematic, `code_step` |

The lane's even/odd at ff rose from 6.01 ps in the whole CI run of commit c786049 to 7.77 ps here. That run
had the fine slaves' gates on `ck`, which the delayed fine clock now takes off it. The lane still takes its
trim from the block runs' clock rather than its own, so its final stage keeps a few picoseconds that the
detector would remove on silicon. The logic bench held 51 cases with 0 failures, and the flow's figures from
this run are in the Logic table below. The whole CI took 258.6 CPU minutes (`make ci-cpu`, faults
included) and 2273 s on 8 cores: lane 73.1, clock 88.2, flow 20.9, zcal 17.3, faults 21.8, the rest 37.1.

### Logic

The training logic (`rtl/`) goes through the kit's stock OpenROAD flow on sky130hd by `flow/run.sh` (the
`flow` bench), on one thread with jemalloc. The last column names the whole CI run that gave each figure:
commit 04733d2, whose RTL holds the half-period trim, or commit 4b49aa1, before the trim, for the rows not
quoted from the later run. The register map is `doc/register_map.rst`, generated with the RTL's package from
`rtl/regmap.toml`, and the training timing is `doc/training_timing.rst`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Violations after detailed routing | 0 | 0 | 04733d2 |
| Worst slack at the slow corner (ss, 1.60 V, 100 C), routed, extracted, 5% derate | -0.180 ns (setup), not met, listed in `signoff/pending` as `flow_slack_slow`; -0.192 ns in the whole CI run of commit eeeb7ce, on the same RTL and flow script | 0 or more | 04733d2 |
| Worst slack at the fast corner (ff, 1.95 V, -40 C), the same | +0.027 ns (hold) | 0 or more | 04733d2 |
| CPU of the flow | 1253 CPU s | 40 minutes a bench run | 04733d2 |
| Cells after synthesis, after routing (tap cells in, fillers out) | 5,234, 6,142 | | 4b49aa1, before the trim |
| Area, utilisation | 53,594 µm², 43.8% | | 4b49aa1, before the trim |
| Power at the slow corner, the flow's default switching activity | 18.2 mW | | 4b49aa1, before the trim |

| Figure (logic with the half-period trim on the model, each corner's block figures) | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Bring-up, reset release to ready | 8.95 µs | 9.57 µs | 9.19 µs | 10 µs (stretch) | `model` bench, 04733d2 |
| Rest searches run (4 where the boundary rule redoes them) | 2 | 4 | 2 | | `python3 -m benches.training` on the block figures of 4b49aa1 (`doc/training_timing.rst`) |

The model's calibration, swept over ±15 ps of PD offset and ±5% of line speed on a corner's measured line,
keeps the half-period error within 1.25, 2.39 and 1.35 ps at tt, ss and ff (the `model` bench in the whole
CI run of commit 4b49aa1) and within 0.80, 1.19 and 0.83 ps on the typed tt, ss and ff sets of the logic bench (tree of commit 15d851a).

![Far-end eye at tt, first run of 128 bits, lane bench with the slice extracted, whole CI run of commit 39bd93d](doc/plots/eye_tt.png)

A few hundred bits prove no low error rate: the counts above are the bits simulated and compared, and ngspice's
devices carry no noise in a transient. The blocks' shortest benches were also run once at four crossings of
process, supply, temperature and passives (`make crossed`, results in `doc/crossed_corners.rst`), before the
slice was drawn. Rows of the specification that are not built or not met yet are listed, with their reasons,
in `signoff/pending`.

## Blocks

| Block | File | What it is |
|---|---|---|
| `clk_rx` | `circuits/clk_rx.sp` | 50 Ω per side of kit poly to a decoupled centre tap, lvt NMOS pair biased from `iref` through a 1:10 mirror, CMOS output `ck`. The bench clock must be DC-coupled: only a capacitor holds the centre tap, so the source sets the pair's common mode. The benches drive each pin 0.6 to 1.2 V open circuit through 50 Ω (0.9 V common mode), and 100 µA into `iref` |
| `div2` | `circuits/div2.sp` | master-slave divider; `clk_div` makes `ck500`, `ck250` and `word_clk`, each stage on the rising edge of the one before, starting from `ck` |
| `dl_coarse_cell` | `circuits/dl_coarse_cell.sp` | one coarse step of the live line, two NAND gates, with the clock broadcast to every cell |
| `dl_fine_bank` | `circuits/dl_fine_bank.sp` | 7-bit binary bank of switched MOS gate loads and a unit of half the weight of bit 0 (`fh`) for the trim |
| `dl_code_latch` | `circuits/dl_code_latch.sp` | the line's 40 code lines behind dynamic latches, coarse lines and `sw` open while `ck` is low, fine lines and `fh` through flops of their own on `ck` delayed by two inverters |
| `dcd_front`, `dcd_comp` | `circuits/dcd_front.sp`, `circuits/dcd_comp.sp` | duty detector: matched selector on `main_p`/`main_n` (or `ck1g`/`ck1g_b`), two RC stages a side, a chopper, and a StrongARM with a NOR output latch; `dcd` in `circuits/assembly/` |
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
| logic | `rtl/*.sv`, `rtl/regmap.toml`, `flow/` | sequencer with time-outs, impedance and delay-line searches, the half-period trim, PRBS7 and PRBS15, 16:8 serializer, registers, periodic recalibration in idle, electrical idle after the serializer's latency; the register map's source and the flow script |
| model | `bobsled/` | channel, driver, calibration blocks and the bit-by-bit lane; `python3 -m bobsled --params FILE` |

The parents (`clk_div`, `clk_rebuild`, `dl_line`, `dl_setpath`, `ser_tree`, `drv_side`, `driver`, `zcal`,
`lane`) are in `circuits/assembly/`. The channel (`benches/channel.sp`, generated by `benches/channel_spice.py`
from the equations in `bobsled/channel.py`) and the far-end load (`benches/far_end.sp`) belong to the
testbench. The Python benches that drive ngspice and Icarus are the package `benches/`, kept apart from the
model, which installs with numpy alone (`pip install .`).

## Running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Magic and Netgen (which the
sign-off command calls for the drawn slice), the stock OpenROAD flow under `$FLOW_HOME` with Yosys and
OpenROAD (for `flow/run.sh`), Python 3 (the virtual environment that `make` builds takes numpy,
pytest, matplotlib, cocotb and gdstk from `requirements.txt`), and the sign-off command `signoff`. It judges
two configurations: `signoff/slice.toml` holds the drawn slice to DRC, LVS and its impedance row at the
corners of `signoff/slice.limits.toml`, and `signoff/lane.toml` runs the lane's benches at the corners of
`signoff/lane.limits.toml`, with the slice extracted wherever a bench holds it. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`.

The test command is `make test`. It runs the unit tests (`pytest`), prints `signoff/pending`, builds the
slice's GDS from `layout/drv_slice.py` (`make layout`), and runs `signoff run` whole on both configurations.
Every bench prints its own CPU (`bench_cpu_s`, its Python and every ngspice or OpenROAD run it waited for),
and `make ci-cpu` sums those figures from a whole run's logs. In the whole CI run of commit 4b49aa1 on a
clean clone the sum came to 340 CPU minutes, faults included, and the run took 52 minutes (3134 s) on this
8-core machine with a load of 8 to 10. That is over the 240 CPU minutes that a 2-core machine would need to
finish inside CI's two hours (listed as `ci_cpu` in `signoff/pending`). The costliest single run is the lane
at ff, 39.8 CPU minutes.

| Bench | CPU a run | Runs in CI | CPU minutes in CI |
|---|---|---|---|
| `lane` | 2132 to 2388 s | 3 | 114.0 |
| `clock` | 174 to 261 s a sample | 30 | 107.7 |
| `zcal` | 47 to 83 s a run | 30 samples and 3 runs without mismatch | 33.7 |
| `flow` | 1574 s | 1 | 26.2 |
| `model` | 175 to 283 s | 3 | 10.8 |
| `dline` | 187 to 213 s | 3 | 9.9 |
| `clock_corner` | 155 to 174 s | 3 | 8.2 |
| `deemph` | 295 s | 1 | 4.9 |
| `rl` | 32 to 124 s | 3 | 3.4 |
| `logic` | 35 s | 1 | 0.6 |
| `slice` (the slice's DRC, LVS and extraction are signoff's own and not counted) | about 1 s | 3 | under 0.1 |
| faults: `slice_base_leg` (model), `fine_bank_bit6` (dline), `zcal_replica_base` (zcal without mismatch), two logic faults | 31 to 243 s | 11 | 20.8 |

While designing, `signoff sim signoff/lane.toml BENCH --corner tt` runs one bench at one corner (`skew` and
`idle` are benches that no row reads, so they run only that way; `idle` carries words through an idle entry
and exit on transistors, 12 to 17 CPU minutes a corner). `make tables` regenerates the device tables and
`make plots` the plots in `doc/plots/`.

Design notes, the failures met and their fixes are in `doc/design_notes.rst`, and the review of the plan and
of the first lane in `doc/design_review.rst`.
