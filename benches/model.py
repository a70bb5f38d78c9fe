"""The model bench: block runs at the corner, a calibration sweep, the logic's bring-up on the model, PRBS7 through it."""

import resource
import sys
import time as clock
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from bobsled import calib, dcd, lane, measure, trim
from bobsled import driver as model_driver
from bobsled.prbs import prbs7
from benches import driver, spice

BITS = 256  # PRBS7 through the model
# Edges of one side. The whole driver's PRBS transient costs about 15 CPU s per ns at tt (200 s for the
# shortest pattern its power window allows), so the edge comes from one side and a short pattern instead.
EDGE_PATTERN = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0, 0], dtype=np.int8)
EDGE_LEAD = 0.5e-9  # s, before the first bit
EDGE_STEP = driver.STEP
# Each pad carries the bench's 200 fF beside the 200 fF of pad_esd inside the driver.
EDGE_LOAD = driver.PAD_LOAD + lane.PAD_CAPACITANCE
EDGE_LIMITS = (2e-12, 250e-12)  # s, search range of the fitted ramp
FIT_ROUNDS = 4
PARAMETER_FILE = "model_parameters.json"
LINE_FILE = "model_line.json"
SWEEP_OFFSETS_PS = np.linspace(-15.0, 15.0, 121)  # PD offset, +o normal and -o swapped
SWEEP_SCALES = np.linspace(0.95, 1.05, 41)  # line speed, every line and set-path delay


class FitError(ValueError):
    pass


class SweepError(ValueError):
    pass


class TrimMismatch(ValueError):
    pass


# EDGE RUN AND FIT

def buffered_source(name, node, bits, vdd):
    """A logic input through a kit inverter from a 30 ps edge, as in the driver's own transient."""
    points = [f"0 {(1 - bits[0]) * vdd}"]
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1]:
            at = EDGE_LEAD + index * driver.UI
            points += [f"{at:.5e} {(1 - bits[index - 1]) * vdd}", f"{at + driver.EDGE:.5e} {(1 - bits[index]) * vdd}"]
    return (
        f"v{name} {node}_src 0 pwl({' '.join(points)})\n"
        f"xb{name}n {node} {node}_src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        f"xb{name}p {node} {node}_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
    )


def edge_deck(header, netlist, vdd, code, bits=EDGE_PATTERN):
    """One side of the driver with one post slice, into 50 ohm to a tap at VDD/2 and 200 fF."""
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")
    trims = "".join(f"v{bank}{bit} {bank}{bit} 0 {level * vdd}\n" for bank in ("tpu", "tpd")
                    for bit, level in enumerate(driver.code_bits(code)))
    stop = EDGE_LEAD + bits.size * driver.UI
    return (
        "* driver edge, one side into the far-end load\n"
        f".include {header.resolve()}\n"
        f".include {netlist.resolve()}\n"
        f".include {spice.ROOT / 'circuits' / 'assembly' / 'drv_side.sp'}\n"
        f"vsup vdd 0 {vdd}\n"
        f"vtap tap 0 {vdd / 2}\n"
        "vidle idle 0 0\n"
        f"vps8 ps8 0 {vdd}\n"
        + "".join(f"vps{k} ps{k} 0 0\n" for k in (9, 10, 11))
        + trims
        + buffered_source("main", "d_main", bits, vdd)
        + buffered_source("post", "d_post", lane.periodic_post_stream(bits), vdd)
        + "xside d_main d_post ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3 pad vdd 0 drv_side\n"
        "xpad pad vdd 0 pad_esd\n"
        f"rterm pad tap {driver.LOAD_OHM}\n"
        f"cload pad 0 {driver.PAD_LOAD}\n"
        ".options klu\n"
        ".save v(pad)\n"
        f".tran {EDGE_STEP:.0e} {stop:.5e} 0 {EDGE_STEP:.0e}\n"
        ".control\nrun\nwrdata edge.txt v(pad)\n.endc\n.end\n"
    )


def switch_delays(time, value, bits, start, ui=driver.UI):
    """Mean time (s) from each bit boundary to the pad's mid-level crossing, for the main edges and for
    the post steps. Each event is sought within 0.45 UI of where the first main edge puts it, between the
    levels at both ends of that span. Main edges are taken only where the post stream holds (a change
    after a repeated bit), post steps on a repeated bit after a change."""
    bits = np.asarray(bits)
    changes = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    if changes.size == 0:
        raise FitError("the pattern has no edge")
    first = start + changes[0] * ui
    crossing, _ = measure.crossings(time, value, 0.5 * (value.min() + value.max()))
    crossing = crossing[crossing > first]
    if crossing.size == 0:
        raise FitError("the pad never crosses mid-swing after the first edge")
    lag = crossing[0] - first

    main, post = [], []
    for k in range(2, bits.size):
        centre = start + k * ui + lag
        span = (centre - 0.45 * ui, centre + 0.45 * ui)
        if span[0] < time[0] or span[1] > time[-1]:
            continue
        before, after = np.interp(span, time, value)
        window = (time >= span[0]) & (time <= span[1])
        times, _ = measure.crossings(time[window], value[window], 0.5 * (before + after))
        if times.size != 1:
            raise FitError(f"the pad crosses mid-level {times.size} times around boundary {k}")
        if bits[k] != bits[k - 1] and bits[k - 1] == bits[k - 2]:
            main.append(times[0] - start - k * ui)
        elif bits[k] == bits[k - 1] != bits[k - 2]:
            post.append(times[0] - start - k * ui)
    if not main or not post:
        raise FitError("the pad shows no main edge or no post step")
    return float(np.mean(main)), float(np.mean(post))


def pad_figures(time, value, bits, start):
    """20-80% rise and fall (s), post advance (s), main-edge delay (s), low and high levels (V) of a pad,
    read as the driver's transient bench reads its edges."""
    low, high = driver.levels(time, value, bits, start)
    rise, fall = driver.transition_times(time, value, low, high)
    main, post = switch_delays(time, value, bits, start)
    return rise, fall, main - post, main, low, high


def pad_edges(header, netlist, run_dir, vdd, code):
    """pad_figures of the transistor driver."""
    run_dir = Path(run_dir)
    spice.run(edge_deck(header, netlist, vdd, code), run_dir, "edge")
    wave = spice.load_wrdata(run_dir / "edge.txt", ["pad"])
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    return pad_figures(wave["time"][keep], wave["pad"][keep], EDGE_PATTERN, EDGE_LEAD)


def model_pad_edges(params, code, delay=0.0, bits=EDGE_PATTERN):
    """pad_figures of the model in the same bench.

    The model's edges sit on the bit boundaries, so its pad is moved `delay` late to read its levels at
    the same place after each edge as the transistor driver's. The model drives both sides of a pair,
    so its tap is held by a large capacitor in place of the bench's source at VDD/2.
    """
    wave = lane.simulate(bits, params, code, code, 1, network=lane.pad_network(EDGE_LOAD),
                         load_ohm=driver.LOAD_OHM, tap_capacitance=1.0)
    late = np.interp(wave.time - delay, wave.time, wave.far_p, period=wave.period)
    return pad_figures(wave.time, late, bits, 0.0)


def fit_edges(corner, vdd, pull_up, pull_down, code, rise, fall, advance, delay=0.0, bits=EDGE_PATTERN):
    """Ramps and post advance for which the model's pad gives the transistor driver's `rise`, `fall` and
    `advance` (s), read with the transistor's main-edge `delay`."""
    def parameters(ramp_rise, ramp_fall, post_advance):
        return model_driver.DriverParameters(corner=corner, vdd=vdd, pull_up=pull_up, pull_down=pull_down,
                                             rise=ramp_rise, fall=ramp_fall, post_advance=post_advance)

    low, high = EDGE_LIMITS
    for target, index in ((rise, 0), (fall, 1)):
        fastest = model_pad_edges(parameters(low, low, advance), code, delay, bits)[index]
        slowest = model_pad_edges(parameters(high, high, advance), code, delay, bits)[index]
        if not fastest < target < slowest:
            name = ("rise", "fall")[index]
            raise FitError(f"pad {name} of {target * 1e12:.1f} ps lies outside what the model's ramp can give "
                           f"({fastest * 1e12:.1f} to {slowest * 1e12:.1f} ps)")

    # each figure hardly moves the others, so each is fitted in turn with the others held
    values = [0.5 * (low + high), 0.5 * (low + high), advance]
    for _ in range(FIT_ROUNDS):
        for target, index in ((rise, 0), (fall, 1)):
            below, above = low, high
            for _ in range(30):
                values[index] = 0.5 * (below + above)
                if model_pad_edges(parameters(*values), code, delay, bits)[index] < target:
                    below = values[index]
                else:
                    above = values[index]
        values[2] += advance - model_pad_edges(parameters(*values), code, delay, bits)[2]
    params = parameters(*values)
    found = model_pad_edges(params, code, delay, bits)
    errors = np.array(found[:3]) - np.array([rise, fall, advance])
    if np.any(np.abs(errors) > 0.5e-12):
        raise FitError("the edge fit left {:.2f} ps of rise, {:.2f} ps of fall and {:.2f} ps of post advance"
                       .format(*(errors * 1e12)))
    return params


# BLOCK RUNS

def block_parameters(header, netlist, run_dir, vdd, corner, sweep=None):
    """Model parameters of this corner from the driver's DC sweep and a short edge transient.

    The transient runs at the pull-up code that calibration would choose, on both banks, and the model's
    ramps are fitted at the same code. Returns the parameters and the block figures behind them.
    """
    run_dir = Path(run_dir)
    if sweep is None:
        sweep = driver.impedance_sweep(driver.small_header(header, netlist, run_dir / "sweep"), netlist,
                                       run_dir / "sweep", vdd)
    code = driver.nearest_code(sweep["pull_up"])
    small = driver.small_header(header, netlist, run_dir / "edge", [edge_deck(header, netlist, vdd, code)])
    rise, fall, advance, delay, low, high = pad_edges(small, netlist, run_dir / "edge", vdd, code)
    params = fit_edges(corner, vdd, sweep["pull_up"], sweep["pull_down"], code, rise, fall, advance, delay)
    report = {
        "driver_pad_rise_ps": rise * 1e12,
        "driver_pad_fall_ps": fall * 1e12,
        "driver_post_advance_ps": advance * 1e12,
        "driver_edge_delay_ps": delay * 1e12,
        "driver_pad_low_v": low,
        "driver_pad_high_v": high,
        "driver_edge_code": code,
        "model_edge_rise_ps": params.rise * 1e12,
        "model_edge_fall_ps": params.fall * 1e12,
        "model_post_advance_ps": params.post_advance * 1e12,
    }
    return params, report


def model_eye(header, netlist, run_dir, vdd, corner, bits, pull_up_code, pull_down_code, post_slices,
              sweep=None, even_odd=0.0):
    """The model's far-end eye on the given bits, codes and preset, from this corner's block runs.

    `sweep` takes an impedance sweep already made at this corner; `even_odd` is the rebuilt clock's
    edge error (s). Returns the eye of `bobsled.lane.far_end_eye` and the parameters used.
    """
    params, _ = block_parameters(header, netlist, run_dir, vdd, corner, sweep)
    return lane.far_end_eye(bits, params, pull_up_code, pull_down_code, post_slices, even_odd), params


def edge_error(half_error_ps, chain_even_odd_ps):
    """The model clock's edge error e (s), by which every odd bit boundary moves, from the line's loaded
    half-period error h and the open-loop chain's own even/odd c (both ps, signed as the clock bench signs
    them). The pads' two UIs then differ by 2e = 2h + c."""
    return 1e-12 * (half_error_ps + 0.5 * chain_even_odd_ps)


def line_delays(measured):
    """calib.LineDelays of a dline measurement, with the half unit's delay where the measurement has one."""
    delays = measured.delays()
    half_ps = getattr(measured, "half_ps", 0.0)
    if delays.half_ps == 0 and half_ps:
        delays = replace(delays, half_ps=float(half_ps))
    return delays


def loaded_fine(trained):
    """The fine code f0 that the logic loaded before its trim, f0 = f - floor(t / 2), from the live code."""
    fine0 = trained.fine - trained.trim // 2
    try:
        live = trim.applied(fine0, trained.trim)
    except trim.TrimError as error:
        raise TrimMismatch(f"the logic's trim {trained.trim} does not undo to a load: {error}") from None
    if live != (trained.fine, trained.half_unit):
        raise TrimMismatch(f"the logic's live code {trained.fine}/{trained.half_unit} is not trim {trained.trim} "
                           f"on a load, so its line was clamped")
    return fine0


def trimmed_figures(delays, trained, fine0, chain_ps, detector):
    """Even/odd E (ps) at the logic's trimmed code and at its load, with the trim rule run on the model.

    E = trim.even_odd_ps at (c, f, fh) of the logic after and at (c, f0, 0) before. The rule's own trim
    (trim.report from the same load) is printed beside the logic's for comparison.
    """
    found, reference = trim.report(delays, trained.coarse, fine0, chain_ps, detector)
    after = trim.even_odd_ps(delays, trained.coarse, trained.fine, trained.half_unit, chain_ps)
    return {
        "model_even_odd_ps": abs(after),
        "model_even_odd_signed_ps": after,
        "model_even_odd_before_ps": reference["model_even_odd_before_ps"],
        "model_trim_code": found.t,
        "model_trim_fine_code": found.fine,
        "model_trim_half": found.half,
        "model_trim_stuck": reference["model_trim_stuck"],
        "model_trim_out_of_range": reference["model_trim_out_of_range"],
        "model_trim_flags": reference["model_trim_flags"],
        "model_trim_even_odd_ps": reference["model_even_odd_ps"],
        "model_trim_logic_difference": trained.trim - found.t,
        "model_half_unit_ps": delays.half_ps,
    }


def compare(eye, height_mv, width_ui):
    """Agreement of the model's eye with the transistor lane's, in % of the transistor figure."""
    if not (height_mv > 0 and width_ui > 0):
        raise ValueError("the transistor eye is closed, so there is nothing to compare against")
    return {
        "model_eye_height_mv": eye["height_mv"],
        "model_eye_width_ui": eye["width_ui"],
        "model_eye_height_error_pct": 100 * abs(eye["height_mv"] - height_mv) / height_mv,
        "model_eye_width_error_pct": 100 * abs(eye["width_ui"] - width_ui) / width_ui,
    }


# HALF-PERIOD SWEEP

@dataclass(frozen=True)
class HalfPeriodSweep:
    worst_ps: float  # largest |error| where calibration passes
    error_ps: float  # signed error at that point
    offset_ps: float
    scale: float
    failures: int  # points with a span error
    redone: int  # points where the rest searches were redone one coarse code lower
    points: int

    def figures(self):
        return {
            "half_period_sweep_ps": self.worst_ps,
            "half_period_sweep_offset_ps": self.offset_ps,
            "half_period_sweep_scale": self.scale,
            "half_period_sweep_failures": self.failures,
        }


def _grid(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SweepError(f"the {name} hold something that is not a number") from None
    if array.ndim != 1 or array.size == 0:
        raise SweepError(f"the {name} must be a non-empty list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise SweepError(f"the {name} hold a value that is not finite")
    return array


def line_at(delays, offset_ps, scale):
    """The line with every line and set-path delay times `scale` and a PD offset o = `offset_ps`
    (offset_normal = +o, offset_swapped = -o); the period and the PD window are held."""
    return replace(delays, coarse_ps=tuple(scale * np.asarray(delays.coarse_ps)),
                   fine_ps=tuple(scale * np.asarray(delays.fine_ps)), set_ps=scale * delays.set_ps,
                   set_switched_ps=scale * delays.set_switched_ps, offset_normal_ps=float(offset_ps),
                   offset_swapped_ps=-float(offset_ps))


def half_period_sweep(delays, offsets_ps=SWEEP_OFFSETS_PS, scales=SWEEP_SCALES):
    """Worst half-period error of calib.calibrate over a grid of PD offset o and line speed s.

    h(o, s) = t_line(coarse, fine) - t_set - T / 2 in ps at the loaded code, on line_at(delays, o, s);
    returns max |h| over the points without a span error, with its o (ps), s and sign, and the count
    of points with a span error. The error takes the loaded code's value, so equal errors are common, and
    a tie goes to the lowest o, then the lowest s, whatever the order of the grid.
    """
    if not isinstance(delays, calib.LineDelays):
        raise SweepError("the sweep needs calib.LineDelays")
    offsets_ps = _grid(offsets_ps, "offsets")
    scales = _grid(scales, "scales")
    if np.any(scales <= 0):
        raise SweepError("every line speed scale must be positive")

    worst = None
    failures = redone = 0
    for offset in offsets_ps:
        for scale in scales:
            result = calib.calibrate(line_at(delays, offset, scale))
            if result.span_error:
                failures += 1
                continue
            redone += result.redone
            rank = (abs(result.error_ps), -offset, -scale)
            if worst is None or rank > worst[0]:
                worst = (rank, result.error_ps, float(offset), float(scale))
    if worst is None:
        raise SweepError("calibration fails at every point of the sweep")
    _, error, offset, scale = worst
    return HalfPeriodSweep(worst_ps=abs(error), error_ps=error, offset_ps=offset, scale=scale, failures=failures,
                           redone=redone, points=offsets_ps.size * scales.size)


# BENCH

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(header, netlist, run_dir, vdd, corner):
    from benches import chain, dline, train

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cpu_start = clock.process_time() + children_cpu()
    block_start = children_cpu()

    # block runs at this corner
    delays = line_delays(dline.measure_line(header, netlist, run_dir / "dline", vdd, fine_walk=False))
    sweep = driver.impedance_sweep(driver.small_header(header, netlist, run_dir / "sweep"), netlist, run_dir / "sweep",
                                   vdd)
    params, figures = block_parameters(header, netlist, run_dir, vdd, corner, sweep)
    figures.update(chain.run(header, netlist, run_dir / "chain", vdd))
    figures.update(half_period_sweep(delays).figures())
    model_driver.save(run_dir / PARAMETER_FILE, {corner: params},
                      f"model bench at corner {corner}: driver DC sweep and one side's edge transient")
    block_cpu = children_cpu() - block_start

    # the logic's bring-up on the model
    training_start = children_cpu()
    detector = dcd.DETECTORS[corner]
    chain_ps = figures["chain_even_odd_ps"]
    trained = train.train(run_dir / "training", delays, sweep, vdd,
                          f"model bench at corner {corner}: dline block run and the driver's impedance sweep",
                          detector=detector, chain_ps=chain_ps, corner=corner)
    figures.update(trained.report(delays))
    training_cpu = children_cpu() - training_start

    # the model at the logic's trimmed codes, beside the trim rule's own answer from the logic's load
    model_start = clock.process_time()
    fine0 = loaded_fine(trained)
    figures.update(trimmed_figures(delays, trained, fine0, chain_ps, detector))
    trim.save_line(run_dir / LINE_FILE, corner, delays, trained.coarse, fine0, chain_ps,
                   f"model bench at corner {corner}: dline block run, the logic's load and the chain run")
    even_odd = lane.clock_edge_error(delays, trained.coarse, trained.fine, trained.half_unit, chain_ps)
    eye = lane.far_end_eye(prbs7(BITS), params, trained.pull_up, trained.pull_down, trained.preset_slices,
                           even_odd)
    model_cpu = clock.process_time() - model_start

    pull_up, pull_down = params.side_impedance(trained.pull_up, trained.pull_down)
    figures.update(
        model_zpu_ohm=pull_up,
        model_zpd_ohm=pull_down,
        model_deemph_db=model_driver.deemphasis_db(params, trained.pull_up, trained.pull_down,
                                                   trained.preset_slices),
        model_eye_height_mv=eye["height_mv"],
        model_eye_width_ui=eye["width_ui"],
        model_bit_errors=eye["errors"],
        model_bits_checked=eye["bits"],
        model_cpu_s=model_cpu,
        training_cpu_s=training_cpu,
        block_cpu_s=block_cpu,
        bench_cpu_s=clock.process_time() + children_cpu() - cpu_start,
    )
    return figures


def main(argv=None):
    return spice.bench_main("model", lambda c: run(c.header, c.netlist, c.run_dir, c.vdd, c.corner), argv,
                            errors=(RuntimeError,))


if __name__ == "__main__":
    sys.exit(main())
