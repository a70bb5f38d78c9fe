import pytest

from benches import crossed

ZPU = {"name": "zpu", "figure": "zcal.zpu_ohm", "min": 45, "max": 55, "about": "pull-up impedance after calibration"}
SPAN = {"name": "dl_span", "figure": "dline.span_ps", "min": 1200, "about": "delay-line coarse span"}
STEP = {"name": "dl_fine_step", "figure": "dline.fine_step_ps", "max": 4, "about": "largest fine step of the delay line"}
KNOWN = {row["name"]: row for row in (ZPU, SPAN, STEP)}

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(folder, table_lines, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(HEAD + "".join(line + "\n" for line in table_lines))
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{name},ss_cold,{value},ps,schematic\n" for name, value in values))


# BOUNDS

def test_bounds_catch_a_factor_of_two():
    assert crossed.meets(50.0, ZPU)
    assert not crossed.meets(100.0, ZPU)
    assert not crossed.meets(25.0, ZPU)
    assert crossed.meets(2400.0, SPAN) and not crossed.meets(600.0, SPAN)
    assert crossed.meets(2.0, STEP) and not crossed.meets(8.0, STEP)


def test_bounds_hold_their_sides():
    assert not crossed.meets(-50.0, ZPU)
    assert crossed.meets(-3.0, STEP)
    assert crossed.limit_text(ZPU) == "at least 45, at most 55"


def test_row_without_bound_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.meets(1.0, {"name": "loose", "figure": "x.y"})


# PRINTED FIGURES

def test_printed_figures():
    text = "span_ps = 1728.5\nsome words\nfine_step_ps = -1.31e-3\nbroken = \n"
    assert crossed.printed_figures(text) == {"span_ps": 1728.5, "fine_step_ps": -1.31e-3}


def test_stand_in_missing_figure_fails():
    known = {"pair_skew": {"name": "pair_skew", "figure": "lane.pair_skew_ps", "min": -20, "max": 20},
             "prbs_errors": {"name": "prbs_errors", "figure": "lane.bit_errors", "max": 0},
             "even_odd": {"name": "even_odd", "figure": "lane.even_odd_ps", "max": 10}}
    items = crossed.stand_in_rows("skew", {"pair_skew_ps": -26.8, "bit_errors": 0.0}, known)
    status = {item["figure"]: item["status"] for item in items}
    assert status == {"pair_skew_ps": "missed", "bit_errors": "met", "mux_even_odd_ps": "not printed"}
    assert not crossed.passed("not printed") and not crossed.passed("missed")


# SIGNOFF TABLE

def test_signoff_table_links_rows(tmp_path):
    write_run(tmp_path, [
        "| delay-line coarse span | at least 1200 | 1728.1 | ps | ss_cold | 1728.1 | 1728.1 | met on the schematic |",
        "| largest fine step of the delay line | at most 4 | 4.6 | ps | ss_cold | 4.6 | 4.6 | missed |",
    ], [("dl_span", 1728.1), ("dl_fine_step", 4.6)])
    items = {item["row"]: item for item in crossed.signoff_table(tmp_path, KNOWN)}
    assert set(items) == {"dl_span", "dl_fine_step"}
    assert items["dl_span"]["value"] == 1728.1 and crossed.passed(items["dl_span"]["status"])
    assert items["dl_fine_step"]["value"] == 4.6 and not crossed.passed(items["dl_fine_step"]["status"])


@pytest.mark.parametrize("samples", [(51.2, 49.6), (49.6, 51.2)])
def test_signoff_table_keeps_the_worst_sample(tmp_path, samples):
    write_run(tmp_path, [
        "| pull-up impedance after calibration | at least 45, at most 55 | 51.2 | ohm | ss_cold sample 1 "
        "| 49.6 | 51.2 | met on the schematic |",
    ], [("zpu", value) for value in samples])
    (item,) = crossed.signoff_table(tmp_path, KNOWN)
    assert item["value"] == 51.2


def test_signoff_table_not_measured_fails(tmp_path):
    write_run(tmp_path, ["| delay-line coarse span | at least 1200 |  | ps |  |  |  | not measured |"], [])
    (item,) = crossed.signoff_table(tmp_path, KNOWN)
    assert item["value"] is None and not crossed.passed(item["status"])


def test_signoff_table_garbled_or_missing(tmp_path):
    write_run(tmp_path / "garbled", ["| delay-line coarse span | 1728.1 |"], [])
    with pytest.raises(crossed.CrossedError):
        crossed.signoff_table(tmp_path / "garbled", KNOWN)
    write_run(tmp_path / "text", ["| delay-line coarse span | at least 1200 | lots | ps | ss_cold | | | met |"], [])
    with pytest.raises(crossed.CrossedError):
        crossed.signoff_table(tmp_path / "text", KNOWN)
    with pytest.raises(crossed.CrossedError):
        crossed.signoff_table(tmp_path / "absent", KNOWN)


# RUNS

def test_failed_bench_is_a_failure(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs / "dline" / "ss_cold" / "spec",
              ["| delay-line coarse span | at least 1200 |  | ps |  |  |  | not measured |"], [])
    (runs / "dline_ss_cold.log").write_text(
        "dline ss_cold: the command of bench dline exited with 1: dline bench failed: out of range\n")
    items, figures = crossed.collect("dline", "ss_cold", tmp_path, KNOWN)
    assert figures == {}
    assert not any(crossed.passed(item["status"]) for item in items)
    assert any("out of range" in item["status"] for item in items)


def test_run_without_table_fails(tmp_path):
    folder = tmp_path / "runs" / "deemph" / "ss_cold" / "spec" / "deemph" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("max_db = 9.51\nmin_step_db = 1.57\n")
    items, figures = crossed.collect("deemph", "ss_cold", tmp_path, KNOWN)
    assert figures == {"max_db": 9.51, "min_step_db": 1.57}
    assert [item["row"] for item in items] == ["table"] and not crossed.passed(items[0]["status"])


def test_run_record_round_trip(tmp_path):
    (tmp_path / "runs").mkdir()
    run = {"bench": "zcal", "corner": "ff_hot_low", "exit": 0, "cpu_s": 270.5, "wall_s": 281.0,
           "revision": "abc1234 with uncommitted changes"}
    crossed.save_run(tmp_path, run)
    assert crossed.previous_run(tmp_path, "zcal", "ff_hot_low") == run
    assert crossed.previous_run(tmp_path, "skew", "ss_cold")["exit"] == -1
    (tmp_path / "runs" / "zcal_ff_hot_low.run").write_text("exit=one\n")
    with pytest.raises(crossed.CrossedError):
        crossed.previous_run(tmp_path, "zcal", "ff_hot_low")


def test_results_table_marks_failures():
    run = {"bench": "dline", "corner": "ss_cold", "exit": 1, "cpu_s": 118.0, "wall_s": 94.0, "revision": "abc1234"}
    judged = {("dline", "ss_cold"): [
        {"row": "dl_span", "figure": "span_ps", "value": 1728.1, "status": "met on the schematic"},
        {"row": "dl_fine_step", "figure": "fine_step_ps", "value": 4.6, "status": "missed"},
    ]}
    text = crossed.results_text([run], judged, KNOWN, "abc1234")
    assert "| dline | ss_cold | dl_span | span_ps | 1728 | at least 1200 | pass" in text
    assert "| dline | ss_cold | dl_fine_step | fine_step_ps | 4.6 | at most 4 | FAIL" in text


# CONFIGURATION

def test_crossings_of_the_project():
    assert set(crossed.crossings()) == {"ss_cold", "ff_hot_low", "ss_passive_low", "ff_passive_high"}


def test_crossings_missing_or_empty(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.crossings(tmp_path / "absent.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "signoff/lane.toml"\n')
    with pytest.raises(crossed.CrossedError):
        crossed.crossings(empty)
