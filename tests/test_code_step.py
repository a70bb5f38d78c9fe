import numpy as np
import pytest

from benches import code_step

VDD = 1.8
STEP = 1e-12


def square(edges, stop, start_high=False, edge=20e-12):
    """A waveform through the given (time, level) edges with linear ramps, sampled every ps."""
    time = np.arange(0, stop, STEP)
    value = np.full(time.size, VDD if start_high else 0.0)
    level = VDD if start_high else 0.0
    for at, new in edges:
        ramp = np.clip((time - at) / edge + 0.5, 0, 1)
        value = value + (new - level) * ramp
        level = new
    return time, value


def clock_edges(count, high=500e-12, first=1e-9):
    out = []
    for cycle in range(count):
        rise = first + cycle * 1e-9
        out += [(rise, VDD), (rise + high, 0.0)]
    return out


# RUNTS

def test_a_clean_clock_has_no_runt():
    time, value = square(clock_edges(6), 8e-9)
    assert code_step.runts(time, value, VDD, 0.0) == 0


def test_each_narrow_pulse_is_a_runt_high_or_low():
    edges = clock_edges(6)
    time, value = square(sorted(edges + [(3.7e-9, VDD), (3.8e-9, 0.0)]), 8e-9)
    assert code_step.runts(time, value, VDD, 0.0, width=250e-12) == 3
    assert code_step.runts(time, value, VDD, 0.0, width=150e-12) == 1
    time, value = square(sorted(edges + [(3.2e-9, 0.0), (3.3e-9, VDD)]), 8e-9)
    assert code_step.runts(time, value, VDD, 0.0, width=250e-12) == 3
    time, value = square(sorted(edges + [(3.4e-9, 0.0), (3.45e-9, VDD)]), 8e-9)
    assert code_step.runts(time, value, VDD, 0.0) == 2


def test_the_default_width_passes_the_pulses_of_a_code_one_coarse_step_off():
    time, value = square(clock_edges(6, high=770e-12), 8e-9)
    assert code_step.runts(time, value, VDD, 0.0) == 0
    time, value = square(clock_edges(6, high=880e-12), 8e-9)
    assert code_step.runts(time, value, VDD, 0.0) == 5


def test_a_dip_that_never_reaches_the_other_rail_is_a_runt():
    time, value = square(clock_edges(6), 8e-9)
    dip = (time > 3.2e-9) & (time < 3.25e-9)
    value[dip] = 0.9
    assert code_step.runts(time, value, VDD, 0.0) == 1
    bump = (time > 3.7e-9) & (time < 3.75e-9)
    value[bump] = 0.5
    assert code_step.runts(time, value, VDD, 0.0) == 2


def test_a_pulse_just_wider_than_the_limit_is_no_runt():
    edges = clock_edges(6)
    time, value = square(sorted(edges + [(3.6e-9, VDD), (3.6e-9 + 260e-12, 0.0)]), 8e-9)
    # the high pulse is 260 ps, but the low gaps around it are 100 and 140 ps
    assert code_step.runts(time, value, VDD, 0.0) == 2
    assert code_step.runts(time, value, VDD, 0.0, width=90e-12) == 0


def test_runts_before_start_are_not_counted():
    edges = clock_edges(6)
    time, value = square(sorted(edges + [(1.7e-9, VDD), (1.8e-9, 0.0)]), 8e-9)
    assert code_step.runts(time, value, VDD, 2.5e-9) == 0


@pytest.mark.parametrize("time, value", [
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(10.0), np.full(10, np.nan)),
    (np.array([]), np.array([])),
])
def test_runts_refuse_a_garbled_waveform(time, value):
    with pytest.raises(code_step.StepError):
        code_step.runts(time, value, VDD, 0.0)


# EDGE COUNT

def test_edge_count_is_zero_for_one_edge_a_period_at_any_phase():
    clock = 1e-9 + 1e-9 * np.arange(20)
    for phase in (0.02e-9, 0.5e-9, 0.99e-9):
        assert code_step.centred_edge_errors(clock, clock + phase, 2e-9) == 0


def test_edge_count_finds_a_missing_and_an_extra_edge():
    clock = 1e-9 + 1e-9 * np.arange(20)
    rises = list(clock + 0.98e-9)
    missing = rises[:8] + rises[9:]
    assert code_step.centred_edge_errors(clock, missing, 2e-9) == 1
    extra = sorted(rises + [clock[10] + 1.2e-9])
    assert code_step.centred_edge_errors(clock, extra, 2e-9) == 1
    assert code_step.centred_edge_errors(clock, sorted(missing + [clock[12] + 1.2e-9]), 2e-9) == 2


def test_edge_count_refuses_too_few_edges():
    with pytest.raises(code_step.StepError):
        code_step.centred_edge_errors([1e-9, 2e-9], [1.5e-9], 0.0)
    with pytest.raises(code_step.StepError):
        code_step.centred_edge_errors(1e-9 * np.arange(10), [], 0.0)


# RESET EDGE

def pairs(clock, set_after, halves):
    sets = clock + set_after
    return sets, sets + np.asarray(halves)


def test_pair_delays_take_each_set_edge_to_its_launching_cycle():
    clock = 1e-9 * np.arange(10)
    sets, resets = pairs(clock, 1.05e-9, np.full(10, 500e-12) + 1e-12 * np.arange(10))
    found = code_step.pair_delays(clock, sets, resets)
    assert set(found) == set(range(10))
    assert found[3] == pytest.approx(503e-12)
    early, _ = pairs(clock, 0.45e-9, np.zeros(10))
    assert set(code_step.pair_delays(clock, early, early + 500e-12)) == set(range(10))


def test_pair_delays_drop_a_set_edge_without_reset_and_a_doubled_cycle():
    clock = 1e-9 * np.arange(10)
    sets, resets = pairs(clock, 0.8e-9, np.full(10, 500e-12))
    found = code_step.pair_delays(clock, sets, np.delete(resets, 4))
    assert 4 not in found and 5 in found
    doubled = np.sort(np.append(sets, sets[6] + 0.1e-9))
    assert 6 not in code_step.pair_delays(clock, doubled, resets)


def test_reset_jump_is_zero_for_clean_steps_and_any_transition_cycle():
    delays = {cycle: 500e-12 for cycle in range(3)}
    delays.update({3: 500e-12, 4: 501.2e-12, 5: 501.5e-12})
    assert code_step.reset_jump(delays, [0, 3]) == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(500e-12, 510e-12), (510e-12, 500e-12)])
def test_reset_jump_measures_a_move_beyond_the_step_either_way(first, second):
    beyond = second + 30e-12 if second > first else second - 30e-12
    delays = {0: first, 1: first, 2: first, 3: first, 4: beyond, 5: second,
              6: second, 7: first - 4e-12, 8: first}
    assert code_step.reset_jump(delays, [0, 3, 6]) == pytest.approx(30e-12)


def test_reset_jump_takes_the_worst_of_two_moves_in_either_order():
    base = {cycle: 500e-12 for cycle in range(9)}
    early = {**base, 4: 480e-12, 7: 507e-12}
    late = {**base, 4: 507e-12, 7: 480e-12}
    assert code_step.reset_jump(early, [0, 3, 6]) == pytest.approx(20e-12)
    assert code_step.reset_jump(late, [0, 3, 6]) == pytest.approx(20e-12)


def test_reset_jump_skips_a_transition_without_a_pair_but_not_a_settled_one():
    delays = {cycle: 500e-12 for cycle in range(6)}
    del delays[3]
    assert code_step.reset_jump(delays, [0, 3]) == 0.0
    del delays[5]
    with pytest.raises(code_step.StepError):
        code_step.reset_jump(delays, [0, 3])
    with pytest.raises(code_step.StepError):
        code_step.reset_jump({0: 500e-12}, [0])


# FINE WINDOW

WINDOW_STOP = 11e-9


def bank(enter_after, leave_after, cycles=8):
    """drive0 rising enter_after each ck edge and the bank's last node falling leave_after it (may pass the
    next edge), both as level waveforms."""
    entry = clock_edges(cycles, first=1e-9 + enter_after, high=200e-12)
    exit_edges = []
    for cycle in range(cycles):
        fall = 1e-9 + cycle * 1e-9 + leave_after
        exit_edges += [(fall - 300e-12, VDD), (fall, 0.0)]
    time, entry = square(entry, WINDOW_STOP)
    return time, entry, square(sorted(exit_edges), WINDOW_STOP)[1]


def gate(moves):
    edges = [(at, VDD if index % 2 == 0 else 0.0) for index, at in enumerate(sorted(moves))]
    return square(edges, WINDOW_STOP)[1]


def test_window_margins_read_a_known_window():
    time, entry, exit_ = bank(650e-12, 1140e-12)
    gates = [gate([4.3e-9, 5.3e-9]), gate([4.45e-9, 5.45e-9])]
    early, late = code_step.window_margins(time, entry, exit_, gates, VDD, 2e-9)
    assert early == pytest.approx(160e-12, abs=2e-12)
    assert late == pytest.approx(200e-12, abs=2e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_margins_take_the_worst_move_in_either_order(order):
    time, entry, exit_ = bank(650e-12, 1140e-12)
    gates = [gate([4.2e-9]), gate([5.6e-9])]
    gates = [gates[index] for index in order]
    early, late = code_step.window_margins(time, entry, exit_, gates, VDD, 2e-9)
    assert early == pytest.approx(60e-12, abs=2e-12)
    assert late == pytest.approx(50e-12, abs=2e-12)


def test_a_move_while_the_last_edge_is_in_the_bank_has_a_negative_margin():
    time, entry, exit_ = bank(650e-12, 1140e-12)
    early, late = code_step.window_margins(time, entry, exit_, [gate([4.08e-9])], VDD, 2e-9)
    assert early == pytest.approx(-60e-12, abs=2e-12)
    assert late == pytest.approx(570e-12, abs=2e-12)


def test_window_margins_refuse_no_move_or_no_edge_after_it():
    time, entry, exit_ = bank(650e-12, 1140e-12)
    with pytest.raises(code_step.StepError):
        code_step.window_margins(time, entry, exit_, [gate([])], VDD, 2e-9)
    with pytest.raises(code_step.StepError):
        code_step.window_margins(time, entry, exit_, [gate([10.5e-9])], VDD, 2e-9)
    with pytest.raises(ValueError):
        code_step.window_margins(time, entry[:-1], exit_, [gate([4.3e-9])], VDD, 2e-9)


# SCHEDULE AND DECK

def test_launch_phase_reads_the_time_after_ck():
    clock = 1e-9 * np.arange(1, 6)
    assert code_step.launch_phase(clock, clock[:4] + 430e-12) == pytest.approx(430e-12)
    with pytest.raises(code_step.StepError):
        code_step.launch_phase(clock, [0.5e-9])


def test_a_crossing_takes_the_codes_of_its_process():
    assert code_step.states("ss_cold") == code_step.states("ss")
    assert code_step.process("ff_hot_low") == "ff"
    for corner in ("nokit", "cold_ss", ""):
        with pytest.raises(code_step.StepError):
            code_step.states(corner)


def test_code_levels_follow_the_line_order():
    levels = code_step.code_levels(6, 65, 1)
    assert levels[:31] == [1] * 6 + [0] * 25
    assert levels[31:38] == [1, 0, 0, 0, 0, 0, 1]
    assert levels[38:] == [1, 0]
    with pytest.raises(code_step.StepError):
        code_step.code_levels(6, 128, 0)
    with pytest.raises(code_step.StepError):
        code_step.code_levels(6, 42, 2)


def test_schedule_steps_every_code_named_at_each_duty():
    codes, duties, blocks = code_step.schedule("ss")
    assert len(codes) == len(duties)
    assert sorted(set(duties)) == [0.45, 0.55]
    for starts in blocks:
        held = [codes[start + code_step.HOLD - 1] for start in starts]
        assert held[:5] == [(4, 51, 0), (4, 63, 0), (4, 64, 0), (4, 63, 0), (4, 51, 0)]
        assert (5, 51, 0) in held and (3, 51, 0) in held and (4, 51, 1) in held and (4, 52, 0) in held
    with pytest.raises(code_step.StepError):
        code_step.schedule("nokit")


def test_code_sources_change_at_the_launch_times():
    codes = [(6, 42, 0), (6, 42, 0), (6, 42, 1)]
    text = code_step.code_sources(codes, [1.43e-9, 2.43e-9, 3.43e-9], VDD)
    lines = text.splitlines()
    assert len(lines) == 40
    assert lines[38] == f"vd38 d38 0 pwl(0 0 {3.415e-9:.6e} 0 {3.445e-9:.6e} 1.8)"
    assert lines[0] == "vd0 d0 0 pwl(0 1.8)"


def test_deck_passes_the_codes_through_the_latch_or_not(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    latched, _ = code_step.deck(header, netlist, VDD, "tt")
    assert "dl_code_latch" in latched and "xset ck set_out q39 vdd 0 dl_setpath" in latched
    assert " q38 vdd 0 dl_line" in latched
    direct, _ = code_step.deck(header, netlist, VDD, "tt", latched=False)
    assert "dl_code_latch" not in direct and " d38 vdd 0 dl_line" in direct
    with pytest.raises(code_step.SimulationError):
        code_step.deck(tmp_path / "missing.spice", netlist, VDD, "tt")
