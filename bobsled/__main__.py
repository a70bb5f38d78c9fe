"""python3 -m bobsled: the model on the specification's channel at one corner, from a parameter file."""

import argparse
import sys

import numpy as np

from bobsled import dcd, driver, lane, measure, preset, trim
from bobsled.prbs import prbs7

PLOT_UIS = 2


def plot_eye(path, wave, corner, pull_up_code, pull_down_code, post_slices):
    """Far-end eye, two UIs wide, folded on the bit grid. Returns False when matplotlib is missing."""
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return False
    # a boundary at UI/2 puts a bit's centre at 1 UI
    times, _ = measure.crossings(wave.time, wave.far)
    start = measure.boundary_phase(times, lane.UI) - lane.UI / 2
    per_ui = int(round(lane.UI / wave.time[1]))
    shift = int(round(start / wave.time[1]))
    far = np.roll(wave.far, -shift) * 1e3
    span = PLOT_UIS * per_ui
    traces = far[: far.size // span * span].reshape(-1, span)
    phase = np.arange(span) / per_ui
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(phase, traces.T, color="tab:blue", linewidth=0.4, alpha=0.4)
    axes.set_xlabel("UI")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(f"Model, corner {corner}, trim {pull_up_code}/{pull_down_code}, post slices {post_slices}")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return True


def trimmed_clock(path, corner):
    """Edge error (s) of the clock trimmed on a line file's figures by this corner's detector, and the
    trim's figures."""
    line_corner, delays, coarse, fine, chain_ps = trim.load_line(path)
    if line_corner != corner:
        raise trim.TrimError(f"the line file holds corner {line_corner!r}, the parameters {corner!r}")
    if corner not in dcd.DETECTORS:
        raise trim.TrimError(f"no detector figures for corner {corner!r}")
    found, figures = trim.report(delays, coarse, fine, chain_ps, dcd.DETECTORS[corner])
    return lane.clock_edge_error(delays, coarse, found.fine, found.half, chain_ps), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bobsled",
                                     description="far-end eye of the bobsled-lane model on the specification's channel")
    parser.add_argument("--params", required=True, help="parameter file (JSON) written by the model bench")
    parser.add_argument("--corner", help="corner in the parameter file; needed when it holds several")
    parser.add_argument("--preset", type=int, help="post slices, 0 to 4; default the preset training picks")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("PULL_UP", "PULL_DOWN"),
                        help="trim codes; default the codes nearest 50 ohm")
    parser.add_argument("--bits", type=int, default=256, help="PRBS7 bits, repeated")
    clock = parser.add_mutually_exclusive_group()
    clock.add_argument("--even-odd-ps", type=float, default=0.0, help="edge error of the rebuilt clock (ps)")
    clock.add_argument("--line", help="line file (JSON) written by the model bench: the clock is trimmed on it")
    parser.add_argument("--plot", help="eye plot file; default model_eye_CORNER.png")
    args = parser.parse_args(argv)

    try:
        params = driver.load(args.params, args.corner)
        if args.codes:
            pull_up_code, pull_down_code = (driver.check_code(code) for code in args.codes)
        else:
            pull_up_code = driver.nearest_code(params.pull_up)
            pull_down_code = driver.nearest_code(params.pull_down)
        if args.preset is None:
            pulse, samples = preset.channel_pulse()
            post_slices, _ = preset.choose(pulse, samples)
        else:
            post_slices = driver.check_post_slices(args.preset)
        bits = prbs7(args.bits)
        even_odd = args.even_odd_ps * 1e-12
        trimmed = {}
        if args.line:
            even_odd, trimmed = trimmed_clock(args.line, params.corner)
        wave = lane.simulate(bits, params, pull_up_code, pull_down_code, post_slices, even_odd)
        result = lane.eye_of(wave, bits)
    except (ValueError, RuntimeError) as error:
        print(f"bobsled: {error}", file=sys.stderr)
        return 1

    pull_up, pull_down = params.side_impedance(pull_up_code, pull_down_code)
    figures = {
        "trim_pull_up_code": pull_up_code,
        "trim_pull_down_code": pull_down_code,
        "model_zpu_ohm": pull_up,
        "model_zpd_ohm": pull_down,
        "preset_post_slices": post_slices,
        "model_deemph_db": driver.deemphasis_db(params, pull_up_code, pull_down_code, post_slices),
        "model_eye_height_mv": result["height_mv"],
        "model_eye_width_ui": result["width_ui"],
        "model_bit_errors": result["errors"],
        "model_bits_checked": result["bits"],
        **trimmed,
    }
    print(f"# model, corner {params.corner}, {args.bits} PRBS7 bits repeated")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    path = args.plot or f"model_eye_{params.corner}.png"
    if plot_eye(path, wave, params.corner, pull_up_code, pull_down_code, post_slices):
        print(f"# eye plot: {path}")
    else:
        print("# no eye plot: matplotlib is not installed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
