import copy
import json

import pytest

from benches import training
from benches.training import TraceError

RTL_STATES = ("S_RESET", "S_IMPEDANCE", "S_DELAY_LINE", "S_TRIM", "S_TAPS", "S_READY")

# MADE-UP TRACE
# Times in ps, chosen so that every step has its own length.
STATES = [[2000, "S_RESET"], [10000, "S_IMPEDANCE"], [50000, "S_DELAY_LINE"], [200000, "S_TRIM"],
          [216000, "S_TAPS"], [230000, "S_READY"],
          [300000, "S_IMPEDANCE"], [340000, "S_DELAY_LINE"], [460000, "S_TRIM"], [480000, "S_SETTLE"],
          [510000, "S_READY"],
          [600000, "S_IMPEDANCE"], [640000, "S_DELAY_LINE"], [700000, "S_SETTLE"], [730000, "S_READY"]]
MODES = [[2000, "M_WALK"], [90000, "M_REST_NORMAL"], [110000, "M_REST_SWAPPED"], [130000, "M_FINE_NORMAL"],
         [160000, "M_FINE_SWAPPED"],
         [344000, "M_WALK"], [380000, "M_REST_NORMAL"], [400000, "M_REST_SWAPPED"], [420000, "M_FINE_NORMAL"],
         [440000, "M_FINE_SWAPPED"],
         [644000, "M_WALK"], [680000, "M_REST_NORMAL"]]
READY = [[2000, 0], [234000, 1], [304000, 0], [514000, 1], [604000, 0], [734000, 1]]
READS = [[60000, 0], [95000, 1], [140000, 1], [190000, 0], [400000, 1], [450000, 0], [690000, 1]]
TRIM_READS = [[205000, 1], [210000, 0], [470000, 1]]
MARKS = dict(recal_ps=290000, abort_ps=590000, exit_ps=690000, end_ps=800000)
KNOWN = dict(reset=8000, impedance=40000, walk=40000, rest=40000, fine=60000, load=10000, trim=16000, taps=18000,
             bringup=232000, recal=214000, abort=44000, rest_searches=2, pd_reads=4, trim_reads=2)


def made_trace():
    signals = {name: [[2000, 0]] for name in training.SIGNALS}
    signals.update(state=copy.deepcopy(STATES), dl_mode=copy.deepcopy(MODES), ready=copy.deepcopy(READY))
    return dict(set="made", cycle_ps=4000, released_ps=2000, marks=dict(MARKS), signals=signals,
                pd_reads=copy.deepcopy(READS), trim_reads=copy.deepcopy(TRIM_READS))


def replace_state(trace, time_ps, name):
    for entry in trace["signals"]["state"]:
        if entry[0] == time_ps:
            entry[1] = name
            return trace
    raise KeyError(time_ps)


# STEP TIMES
def test_step_times_known_answer():
    assert training.step_times(made_trace()) == KNOWN


def test_bringup_steps_add_up():
    steps = training.step_times(made_trace())
    parts = ("reset", "impedance", "walk", "rest", "fine", "load", "trim", "taps")
    assert sum(steps[key] for key in parts) == steps["bringup"]


def test_boundary_redo_counts_in_the_rest_searches():
    trace = made_trace()
    trace["signals"]["dl_mode"][3:3] = [[120000, "M_REST_NORMAL"], [125000, "M_REST_SWAPPED"]]
    steps = training.step_times(trace)
    assert steps["rest_searches"] == 4
    assert (steps["rest"], steps["fine"]) == (40000, 60000)


def test_stale_mode_at_the_start_of_a_search_is_skipped():
    trace = made_trace()
    trace["signals"]["dl_mode"][0][1] = "M_FINE_SWAPPED"
    trace["signals"]["dl_mode"].insert(1, [54000, "M_WALK"])
    assert training.step_times(trace)["walk"] == KNOWN["walk"]


def test_mode_left_from_reset_is_skipped():
    trace = made_trace()
    trace["signals"]["dl_mode"][0][1] = "M_NONE"
    trace["signals"]["dl_mode"].insert(1, [54000, "M_WALK"])
    assert training.step_times(trace)["walk"] == KNOWN["walk"]


def test_idle_mode_inside_the_searches_fails():
    trace = made_trace()
    trace["signals"]["dl_mode"].insert(3, [120000, "M_NONE"])
    with pytest.raises(TraceError):
        training.step_times(trace)


def test_fine_searches_end_at_the_last_pd_read():
    trace = made_trace()
    trace["pd_reads"][3][0] = 170000
    steps = training.step_times(trace)
    assert (steps["fine"], steps["load"]) == (40000, 30000)


@pytest.mark.parametrize("change", [
    lambda t: replace_state(replace_state(t, 10000, "S_DELAY_LINE"), 50000, "S_IMPEDANCE"),
    lambda t: t["signals"]["state"].pop(4),
    lambda t: t["signals"]["state"].pop(1),
    lambda t: t["signals"]["state"].pop(3),
    lambda t: replace_state(replace_state(t, 200000, "S_TAPS"), 216000, "S_TRIM"),
    lambda t: replace_state(t, 200000, "S_STOPPED"),
    lambda t: t["signals"]["dl_mode"].__setitem__(1, [90000, "M_FINE_NORMAL"]),
    lambda t: t["signals"]["dl_mode"].__delitem__(slice(3, 5)),
    lambda t: t["signals"]["dl_mode"].__setitem__(2, [110000, "M_PARK"]),
    lambda t: t["pd_reads"].pop(3) and t["pd_reads"].pop(2),
    lambda t: t["signals"].__setitem__("ready", [[2000, 0]]),
    lambda t: t["signals"].__setitem__("err", [[2000, 0], [60000, 1]]),
], ids=["swapped", "no-taps", "no-impedance", "no-trim", "trim-after-taps", "unknown-state", "fine-before-rest",
        "no-fine", "unknown-mode",
        "no-fine-reads", "never-ready", "bringup-error"])
def test_wrong_or_missing_bringup_steps_fail(change):
    trace = made_trace()
    change(trace)
    with pytest.raises(TraceError):
        training.step_times(trace)


@pytest.mark.parametrize("change", [
    lambda t: t["marks"].__setitem__("exit_ps", 620000),
    lambda t: t["marks"].__setitem__("recal_ps", 650000),
    lambda t: replace_state(t, 340000, "S_SETTLE"),
    lambda t: t["signals"]["ready"].pop(),
    lambda t: t["signals"].__setitem__("err", [[2000, 0], [480000, 8]]),
    lambda t: replace_state(t, 460000, "S_DELAY_LINE"),
], ids=["exit-in-impedance", "marks-out-of-order", "recal-skips-delay-line", "no-ready-after-abort",
        "recal-failed", "recal-skips-trim"])
def test_recalibration_faults_fail(change):
    trace = made_trace()
    change(trace)
    with pytest.raises(TraceError):
        training.step_times(trace)


# TRACE FILES
def write(tmp_path, text):
    path = tmp_path / "trace.json"
    path.write_text(text)
    return path


def test_trace_round_trip(tmp_path):
    trace = training.load_trace(write(tmp_path, json.dumps(made_trace())))
    assert training.step_times(trace) == KNOWN


@pytest.mark.parametrize("text", [
    "",
    '{"set": "made", "cycle_ps": 4000',
    "[1, 2]",
    json.dumps({key: value for key, value in made_trace().items() if key != "pd_reads"}),
    json.dumps({key: value for key, value in made_trace().items() if key != "trim_reads"}),
])
def test_garbled_trace_file_fails(tmp_path, text):
    with pytest.raises(TraceError):
        training.load_trace(write(tmp_path, text))


@pytest.mark.parametrize("change", [
    lambda t: t["signals"].pop("dl_mode"),
    lambda t: t["signals"]["state"].__setitem__(2, [50000]),
    lambda t: t["signals"]["state"].__setitem__(2, ["late", "S_DELAY_LINE"]),
    lambda t: t["signals"]["ready"].__setitem__(1, [1000, 1]),
    lambda t: t["marks"].pop("exit_ps"),
    lambda t: t["signals"].__setitem__("fine", []),
], ids=["no-mode", "short-entry", "text-time", "back-in-time", "no-exit-mark", "empty-signal"])
def test_malformed_trace_fails(tmp_path, change):
    trace = made_trace()
    change(trace)
    with pytest.raises(TraceError):
        training.load_trace(write(tmp_path, json.dumps(trace)))


def test_missing_trace_file_fails(tmp_path):
    with pytest.raises(TraceError):
        training.load_trace(tmp_path / "none.json")


# ENUM NAMES
def test_enum_names_known_answer(tmp_path):
    path = tmp_path / "block.sv"
    path.write_text("typedef enum logic [3:0] {\n  A,  // first\n  B = 4'd5,\n  C,\n  D = 4'hc\n} x_t;\n"
                    "typedef enum logic {E, F} y_t;\n")
    assert training.enum_names(path, "x_t") == {0: "A", 5: "B", 6: "C", 12: "D"}
    assert training.enum_names(path, "y_t") == {0: "E", 1: "F"}


def test_enum_names_of_the_sequencer():
    names = training.enum_names(training.RTL / "bobsled_logic.sv", "state_t")
    assert set(RTL_STATES) <= set(names.values())
    assert names[0] == "S_RESET"


@pytest.mark.parametrize("text", ["module m; endmodule\n", "typedef enum logic [1:0] {A = 2'd1, B = 2'd1} x_t;\n",
                                  "typedef enum logic [1:0] {A, 3B} x_t;\n", "typedef enum logic {} x_t;\n"])
def test_enum_names_refuse_a_bad_enum(tmp_path, text):
    path = tmp_path / "block.sv"
    path.write_text(text)
    with pytest.raises(TraceError):
        training.enum_names(path, "x_t")


def test_mode_class():
    assert [training.mode_class(name) for name in ("M_WALK", "M_REST_SWAPPED", "M_FINE_NORMAL", "M_NONE")] == \
        ["WALK", "REST", "FINE", None]
    with pytest.raises(TraceError):
        training.mode_class("M_REST_FINE")


# TABLE AND PLOT
def test_table_in_ns():
    text = training.table({"tt": KNOWN, "ss": dict(KNOWN, bringup=464000)})
    bringup = next(line for line in text.splitlines() if line.startswith("Bring-up"))
    assert bringup.split()[-2:] == ["232", "464"]
    assert len(text.splitlines()) == len(training.ROWS) + 4
    trim = next(line for line in text.splitlines() if line.startswith("Half-period trim"))
    assert trim.split()[-2:] == ["16", "16"]


def test_plot_size(tmp_path):
    from matplotlib import image
    path = tmp_path / "trace.png"
    training.plot(made_trace(), path)
    assert image.imread(path).shape[:2] == (600, 900)


def test_main_fails_without_parameter_sets(tmp_path, capsys):
    assert training.main(["--sets", str(tmp_path / "none"), "--out", str(tmp_path / "run"), "--corners", "tt",
                          "--plot", str(tmp_path / "trace.png")]) == 1
    assert "training timing failed" in capsys.readouterr().err
    assert not (tmp_path / "trace.png").exists()

