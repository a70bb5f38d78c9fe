"""Self-checking cases of the logic against the calibration models (cocotb, Icarus)."""

import dataclasses
import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic import harness as h
from benches.logic import model, params
from bobsled import calib, prbs, trim, zq

# Half a fine step of rounding at ss and the PD offset left after swapping, with room
HALF_ERROR_LIMIT_PS = 2.5


def expected(parameters):
    return calib.calibrate(parameters.delays), zq.search(parameters.replicas)


async def launch(dut, name):
    bench = h.Bench(dut, params.load(name))
    await bench.start()
    return bench


def check_zq(bench, result, kept=(h.TRIM_RESET, h.TRIM_RESET), failed=False):
    codes = bench.codes()
    want = kept if result.error or failed else (result.pull_up, result.pull_down)
    assert (codes["tpu"], codes["tpd"]) == want, f"trim codes {codes['tpu']}/{codes['tpd']}, model {want}"


def rules_trim(bench, cal):
    """bobsled.trim.search over the reads that the logic's last trim made, on f0 of calib.calibrate."""
    assert bench.trim_runs and bench.trim_runs[-1], "no trim ran"
    reads = {}
    for search, t, q in bench.trim_runs[-1]:
        pattern, swap = trim.SEARCHES[search - 1]
        reads[(pattern, swap, t)] = q

    def read_q(t, pattern, swap):
        if (pattern, swap, t) not in reads:
            raise AssertionError(f"the logic never read t = {t} in search ({pattern}, {swap}), which the rules read")
        return reads[(pattern, swap, t)]

    found = trim.search(read_q, cal.fine)
    assert len(reads) == 4 * trim.TRIM_BITS, f"the logic made {len(reads)} reads, the rules {4 * trim.TRIM_BITS}"
    return found


def check_line(bench, cal):
    codes = bench.codes()
    want = rules_trim(bench, cal)
    assert (codes["coarse"], codes["fine"], codes["half"]) == (cal.coarse, want.fine, want.half), \
        f"line code {codes['coarse']}/{codes['fine']}/{codes['half']}, calib.calibrate {cal.coarse}/{cal.fine} " \
        f"trimmed by bobsled.trim to {cal.coarse}/{want.fine}/{want.half}"


async def check_trim(bench, cal, stuck=False, out_of_range=False):
    """The logic's trim against the rules on its own reads, its registers, and the UI difference it leaves."""
    want = rules_trim(bench, cal)
    found = await bench.trim_status()
    codes = bench.codes()
    assert (found["trim"], found["stuck"], found["range"]) == (want.t, int(want.stuck), int(want.out_of_range)), \
        f"TRIM {found}, bobsled.trim t {want.t} u {want.u} stuck {want.stuck} out of range {want.out_of_range}"
    assert (bool(want.stuck), bool(want.out_of_range)) == (stuck, out_of_range), \
        f"the rules give stuck {want.stuck} and out of range {want.out_of_range} here"
    assert found["half"] == codes["half"] == want.half
    parameters = bench.parameters
    delays, chain = parameters.delays, parameters.chain_ps
    before = trim.even_odd_ps(delays, cal.coarse, cal.fine, 0, chain)
    left = trim.even_odd_ps(delays, codes["coarse"], codes["fine"], codes["half"], chain)
    best_t, best = model.best_trim(delays, cal.coarse, cal.fine, chain)
    step = model.half_step_ps(delays, cal.coarse, cal.fine, best_t, chain)
    bench.dut._log.info(f"{parameters.name}: even/odd {before:+.2f} ps untrimmed, {left:+.2f} ps at t = {want.t} "
                        f"(u {want.u}), best {best:.2f} ps at t = {best_t}, half step {step:.2f} ps")
    if not (stuck or out_of_range):
        assert abs(left) <= best + step + 1e-9, \
            f"even/odd {left:+.2f} ps left at t = {want.t}, more than a half step ({step:.2f} ps) from the " \
            f"best {best:.2f} ps at t = {best_t}"
    else:
        assert want.t == 0 and (codes["fine"], codes["half"]) == (cal.fine, 0), "a flagged trim must leave t = 0"
    return want, before, left


async def check_results(bench, cal):
    found = {name: await bench.read(address) for name, address in
             (("nc", h.NC), ("nr2", h.NR2), ("nf2", h.NF2), ("half", h.HALF))}
    want = dict(nc=cal.nc, nr2=int(2 * cal.nr), nf2=int(2 * cal.nf), half=cal.half)
    assert found == want, f"search results {found}, calib.calibrate {want}"


async def trained(bench, err=0, zq_failed=False):
    """Codes, search results and flags after a bring-up that ends in ready."""
    cal, result = expected(bench.parameters)
    assert not cal.span_error, "this case expects a line that calibrates"
    check_zq(bench, result, failed=zq_failed)
    check_line(bench, cal)
    await check_results(bench, cal)
    await check_trim(bench, cal)
    status = await bench.status()
    assert status["err"] == err, f"err {status['err']:04b}, expected {err:04b}"
    assert status["state"] == h.S_READY and status["ready"] == 1
    assert h.value(bench.dut.idle_o) == 0, "idle must drop once ready with no idle request"
    bench.check_clean()


# RESET TEST

@cocotb.test()
async def reset_unknown_outputs(dut):
    # Reset is held from time 0, so every flop starts unknown; this case must run first.
    bench = h.Bench(dut, params.load("tt"))
    await bench.start(release=False)
    await bench.cycles(3)
    names = h.output_ports()
    unknown = set()

    def scan(moment):
        for name in names:
            text = str(getattr(bench.dut, name).value).lower()
            for index, level in enumerate(text):
                if level not in "01":
                    unknown.add((name, index))
                    dut._log.info(f"{name}[{len(text) - 1 - index}] is {level} {moment}")

    scan("in reset")
    await FallingEdge(dut.ck250)
    dut.rst_n.value = 1
    await bench.cycles(8)
    scan("after reset")
    bits = sum(len(str(getattr(bench.dut, name).value)) for name in names)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "w") as handle:
            json.dump({"reset_unknown_outputs": len(unknown), "output_bits": bits}, handle)
    assert bits > 100, f"only {bits} output bits found"
    assert not unknown, f"{len(unknown)} output bits unknown"


# BRING-UP

async def bringup_case(dut, name):
    bench = await launch(dut, name)
    await bench.wait_ready(20)
    dut._log.info(f"{name}: ready {(h.now_ps() - bench.released_ps) / 1e6:.2f} us after reset")
    await trained(bench)


@cocotb.test()
async def bringup_tt(dut):
    await bringup_case(dut, "tt")


@cocotb.test()
async def bringup_ss(dut):
    await bringup_case(dut, "ss")


@cocotb.test()
async def bringup_ff(dut):
    await bringup_case(dut, "ff")


@cocotb.test()
async def pd_offset_plus(dut):
    await bringup_case(dut, "pd_offset_plus")


@cocotb.test()
async def pd_offset_minus(dut):
    await bringup_case(dut, "pd_offset_minus")


@cocotb.test()
async def pd_offset_walk(dut):
    assert calib.read(params.load("pd_offset_walk").delays, 1, 0) == 1, "code 1 must read 1 in this set"
    await bringup_case(dut, "pd_offset_walk")


@cocotb.test()
async def setpath_late(dut):
    await bringup_case(dut, "setpath_late")


@cocotb.test()
async def setpath_early(dut):
    await bringup_case(dut, "setpath_early")


@cocotb.test()
async def pd_noisy(dut):
    await bringup_case(dut, "pd_noisy")


# COARSE BOUNDARY OF THE CALIBRATION

async def boundary_case(dut, name):
    bench = await launch(dut, name)
    await bench.wait_ready(20)
    dut._log.info(f"{name}: ready {(h.now_ps() - bench.released_ps) / 1e6:.2f} us after reset")
    cal = calib.calibrate(bench.parameters.delays)
    assert cal.redone == name.endswith("_above"), f"{name} does not sit on its side of the boundary"
    await trained(bench)
    codes = bench.codes()
    delays = bench.parameters.delays
    error = calib.relative_ps(delays, codes["coarse"], codes["fine"]) - delays.period_ps / 2
    dut._log.info(f"{name}: codes {codes['coarse']}/{codes['fine']}, half-period error {error:+.2f} ps")
    assert abs(error) <= HALF_ERROR_LIMIT_PS, f"half-period error {error:+.2f} ps at the logic's codes"
    redo = (await bench.cal_status())["redo_in_use"]
    assert redo == int(cal.redone), f"redo_in_use reads {redo}, calib.calibrate redone {cal.redone}"


@cocotb.test()
async def boundary_tt_below(dut):
    await boundary_case(dut, "boundary_tt_below")


@cocotb.test()
async def boundary_tt_above(dut):
    await boundary_case(dut, "boundary_tt_above")


@cocotb.test()
async def boundary_ss_below(dut):
    await boundary_case(dut, "boundary_ss_below")


@cocotb.test()
async def boundary_ss_above(dut):
    await boundary_case(dut, "boundary_ss_above")


@cocotb.test()
async def boundary_ff_below(dut):
    await boundary_case(dut, "boundary_ff_below")


@cocotb.test()
async def boundary_ff_above(dut):
    await boundary_case(dut, "boundary_ff_above")


@cocotb.test()
async def line_sweep(dut):
    # The tt line scaled in time from 0.70 to 1.45 (coarse steps of 51 to 106 ps), with PD offsets
    # of -6 to +6 ps, so the load arithmetic meets many Nc, Nr and H. The tt bank's Nf of 78.5 lets f0
    # reach 7 Nf/4 = 137, past code 127, so some scales (1.20 and 1.45) cannot be loaded, and there the
    # logic must stop on dl_span_err with the model's H.
    tt = params.load("tt")
    misses = []
    unloadable = []
    for index in range(16):
        scale = 0.70 + 0.05 * index
        offset = (-6.0, -3.0, 0.0, 3.0, 6.0)[index % 5]
        line = tt.delays
        delays = dataclasses.replace(
            line, coarse_ps=tuple(x * scale for x in line.coarse_ps), fine_ps=tuple(x * scale for x in line.fine_ps),
            set_ps=line.set_ps * scale, set_switched_ps=line.set_switched_ps * scale,
            offset_normal_ps=offset, offset_swapped_ps=-offset)
        dut.rst_n.value = 0
        await Timer(20, "ns")
        bench = h.Bench(dut, dataclasses.replace(tt, name=f"tt x {scale:.2f}", delays=delays))
        await bench.start()
        cal = calib.calibrate(delays)
        if cal.span_error:
            unloadable.append(f"x{scale:.2f}")
            await bench.wait_for(lambda: h.value(bench.dut.err_o) & 2, 20, "dl_span_err")
            await bench.cycles(4)
            if (bench.codes()["err"], h.value(bench.dut.u_dl_cal.half_o)) != (0b0010, cal.half):
                misses.append(f"x{scale:.2f}: err {bench.codes()['err']:04b} and H {h.value(bench.dut.u_dl_cal.half_o)} "
                              f"against dl_span_err and H {cal.half}")
            bench.check_clean()
            bench.stop()
            continue
        await bench.wait_ready(20)
        codes = bench.codes()
        want = rules_trim(bench, cal)
        if (codes["coarse"], codes["fine"], codes["half"], codes["err"]) != (cal.coarse, want.fine, want.half, 0):
            misses.append(f"x{scale:.2f}: {codes['coarse']}/{codes['fine']}/{codes['half']} against "
                          f"{cal.coarse}/{want.fine}/{want.half}")
        await check_results(bench, cal)
        bench.check_clean()
        bench.stop()
    dut._log.info(f"line sweep: {', '.join(unloadable) or 'no'} scales cannot be loaded")
    assert not misses, "; ".join(misses)


# HALF-PERIOD TRIM

async def trim_case(dut, name, stuck=False, out_of_range=False):
    bench = await launch(dut, name)
    await bench.wait_ready(20)
    dut._log.info(f"{name}: ready {(h.now_ps() - bench.released_ps) / 1e6:.2f} us after reset")
    cal, result = expected(bench.parameters)
    assert not cal.span_error, "this case expects a line that calibrates"
    check_zq(bench, result)
    check_line(bench, cal)
    await check_results(bench, cal)
    found = await check_trim(bench, cal, stuck=stuck, out_of_range=out_of_range)
    status = await bench.status()
    assert status["err"] == 0 and status["state"] == h.S_READY, f"status {status}: the trim's flags are not errors"
    assert h.value(bench.dut.dcd_en_o) == 0, "the detector must be off after the trim"
    bench.check_clean()
    return found


@cocotb.test()
async def trim_plus(dut):
    want, before, left = await trim_case(dut, "trim_plus")
    assert before > 10 and want.t < 0, f"even/odd {before:+.2f} ps before the trim must be trimmed shorter"


@cocotb.test()
async def trim_minus(dut):
    want, before, left = await trim_case(dut, "trim_minus")
    assert before < -10 and want.t > 0, f"even/odd {before:+.2f} ps before the trim must be trimmed longer"


@cocotb.test()
async def trim_stuck_high(dut):
    want, *_ = await trim_case(dut, "trim_stuck_high", stuck=True)
    assert want.u == (0, 63, 63, 0), f"searches ended at {want.u}"


@cocotb.test()
async def trim_stuck_low(dut):
    want, *_ = await trim_case(dut, "trim_stuck_low", stuck=True)
    assert want.u == (63, 0, 0, 63), f"searches ended at {want.u}"


@cocotb.test()
async def trim_range(dut):
    want, before, left = await trim_case(dut, "trim_range", out_of_range=True)
    assert want.u == (0, 0, 0, 0), f"searches ended at {want.u}"


@cocotb.test()
async def trim_dither(dut):
    bench = await launch(dut, "trim_dither")
    started = await bench.wait_level(bench.dut.dcd_en_o, 1, 10)
    limit = h.timeout_limits(h.TIMEOUT_RESET)["trim"]
    await bench.wait_for(lambda: h.value(bench.dut.err_o) & 4, 20, "time-out")
    cycles = (h.now_ps() - started) / h.CYCLE_PS
    assert limit - 8 <= cycles <= limit + 8, f"trim step timed out after {cycles:.0f} cycles, limit {limit}"
    await bench.cycles(50)
    d = bench.dut
    assert h.value(d.ready_o) == 0 and h.value(d.dcd_en_o) == 0 and h.value(d.main_o) == 0
    codes = bench.codes()
    assert (codes["coarse"], codes["fine"], codes["half"]) == (h.COARSE_RESET, h.FINE_RESET, 0), \
        "a trim that timed out must leave the line at its old codes"
    status = await bench.status()
    assert status["err"] == 0b0100 and status["state"] == h.S_STOPPED, f"status {status}"
    assert not bench.trim_runs[-1], "a tie was taken as a decision"
    bench.check_clean()


@cocotb.test()
async def trim_restart(dut):
    # A training request in the middle of the trim stops it, and the new training trims again in full.
    bench = await launch(dut, "trim_minus")
    await bench.wait_for(lambda: h.value(bench.dut.state) == h.S_TRIM, 10, "the trim")
    await bench.cycles(300)
    await bench.write(h.CTRL, h.TRAIN)
    await bench.wait_level(bench.dut.dcd_en_o, 0, 0.1)
    assert len(bench.trim_runs) == 1 and 0 < len(bench.trim_runs[0]) < 4 * trim.TRIM_BITS
    await bench.wait_ready(20)
    assert len(bench.trim_runs) == 2, f"{len(bench.trim_runs)} trims ran"
    await trained(bench)


@cocotb.test()
async def trim_in_recal(dut):
    bench = await launch(dut, "trim_plus")
    await bench.wait_ready(20)
    await trained(bench)
    first = await bench.trim_status()
    drifted = params.load("trim_minus")
    bench.use(drifted)
    await start_recal(bench)
    await bench.wait_for(lambda: h.value(bench.dut.state) == h.S_TRIM, 10, "the trim of the recalibration")
    assert h.value(bench.dut.idle_o) == 1, "the trim of a recalibration runs in idle"
    await bench.wait_ready(20)
    await bench.write(h.CTRL, h.IDLE)
    cal, result = expected(drifted)
    check_line(bench, cal)
    await check_results(bench, cal)
    want, before, left = await check_trim(bench, cal)
    assert want.t > 0 > first["trim"], f"trim {first['trim']} before the drift and {want.t} after"
    status = await bench.status()
    assert status["err"] == 0 and status["state"] == h.S_READY
    bench.check_clean()


# LINE THAT CANNOT SPAN

async def span_error_case(dut, name):
    bench = await launch(dut, name)
    cal, result = expected(bench.parameters)
    assert cal.span_error, "this set must be a span error in the model"
    await bench.wait_for(lambda: h.value(bench.dut.err_o) & 2, 20, "dl_span_err")
    await bench.cycles(200)
    codes = bench.codes()
    assert codes["ready"] == 0 and h.value(bench.dut.idle_o) == 1
    assert (codes["coarse"], codes["fine"]) == (h.COARSE_RESET, h.FINE_RESET), "the line must keep its codes"
    check_zq(bench, result)
    status = await bench.status()
    assert status["err"] == 0b0010 and status["state"] == h.S_STOPPED, f"status {status}"
    search = bench.dut.u_dl_cal
    assert h.value(search.nc_o) == cal.nc, f"walk ended at Nc {h.value(search.nc_o)}, calib.calibrate {cal.nc}"
    if cal.half:
        assert h.value(search.half_o) == cal.half
    results = [await bench.read(address) for address in (h.NC, h.NR2, h.NF2, h.HALF)]
    assert results == [0, 0, 0, 0], f"no codes of this search are in use, yet the results read {results}"
    bench.check_clean()


@cocotb.test()
async def line_short(dut):
    await span_error_case(dut, "line_short")


@cocotb.test()
async def nc_below_4(dut):
    await span_error_case(dut, "nc_below_4")


@cocotb.test()
async def setpath_far_late(dut):
    await span_error_case(dut, "setpath_far_late")


# IMPEDANCE FAILURES AND OFFSETS

async def zq_case(dut, name, err):
    bench = await launch(dut, name)
    await bench.wait_ready(20)
    result = expected(bench.parameters)[1]
    assert result.error == bool(err), "model and case disagree on zq_err"
    await trained(bench, err=err)


@cocotb.test()
async def zq_open(dut):
    await zq_case(dut, "zq_open", 0b0001)


@cocotb.test()
async def zq_short(dut):
    await zq_case(dut, "zq_short", 0b0001)


@cocotb.test()
async def comparator_stuck_high(dut):
    await zq_case(dut, "comparator_stuck_high", 0b0001)


@cocotb.test()
async def comparator_stuck_low(dut):
    await zq_case(dut, "comparator_stuck_low", 0b0001)


@cocotb.test()
async def comparator_offset_plus(dut):
    nominal = zq.search(params.load("tt").replicas)
    assert zq.search(params.load("comparator_offset_plus").replicas).pull_up > nominal.pull_up
    await zq_case(dut, "comparator_offset_plus", 0)


@cocotb.test()
async def comparator_offset_minus(dut):
    nominal = zq.search(params.load("tt").replicas)
    assert zq.search(params.load("comparator_offset_minus").replicas).pull_up < nominal.pull_up
    await zq_case(dut, "comparator_offset_minus", 0)


# TIME-OUTS

async def set_timeout_early(bench, setting):
    await bench.write(h.TIMEOUT, setting)
    status = await bench.status()
    assert status["state"] == h.S_RESET, "the time-out setting must land before the impedance step"
    assert await bench.read(h.TIMEOUT) == setting


@cocotb.test()
async def timeout_reset(dut):
    bench = await launch(dut, "word_clk_stopped")
    started = bench.released_ps
    await bench.wait_for(lambda: h.value(bench.dut.err_o) & 4, 10, "time-out")
    cycles = (h.now_ps() - started) / h.CYCLE_PS
    assert 256 <= cycles <= 256 + 16, f"reset step timed out after {cycles:.0f} cycles, limit 256"
    for _ in range(500):
        await RisingEdge(dut.ck250)
        assert h.value(bench.dut.zq_en_o) == 0 and h.value(bench.dut.ready_o) == 0
    assert h.value(bench.dut.err_o) == 0b0100
    bench.check_clean()


@cocotb.test()
async def timeout_impedance(dut):
    bench = await launch(dut, "tt")
    await set_timeout_early(bench, h.TIMEOUT_RESET & 0xFF0F)
    await bench.wait_ready(20)
    await trained(bench, err=0b0100, zq_failed=True)


@cocotb.test()
async def timeout_delay_line(dut):
    bench = await launch(dut, "pd_toggle")
    started = await bench.wait_level(bench.dut.pd_en_o, 1, 5)
    await bench.wait_for(lambda: h.value(bench.dut.err_o) & 4, 20, "time-out")
    cycles = (h.now_ps() - started) / h.CYCLE_PS
    assert 2040 <= cycles <= 2056, f"delay-line step timed out after {cycles:.0f} cycles, limit 2048"
    await bench.cycles(50)
    codes = bench.codes()
    assert codes["ready"] == 0 and h.value(bench.dut.pd_en_o) == 0
    assert (codes["coarse"], codes["fine"]) == (h.COARSE_RESET, h.FINE_RESET)
    check_zq(bench, expected(bench.parameters)[1])
    status = await bench.status()
    assert status["err"] == 0b0100 and status["state"] == h.S_STOPPED, f"status {status}"
    bench.check_clean()


@cocotb.test()
async def timeout_taps(dut):
    bench = await launch(dut, "tt")
    await set_timeout_early(bench, h.TIMEOUT_RESET & 0x0FFF)
    await bench.wait_for(lambda: h.value(bench.dut.err_o) & 4, 20, "time-out")
    await bench.cycles(50)
    cal, result = expected(bench.parameters)
    check_zq(bench, result)
    check_line(bench, cal)
    status = await bench.status()
    assert status["err"] == 0b0100 and status["state"] == h.S_STOPPED and status["ready"] == 0
    bench.check_clean()


@cocotb.test()
async def timeout_margin(dut):
    # Each step of the bring-ups at tt, ss and ff, and of those that take the boundary redo, must
    # take at most half of its time-out at reset.
    limits = h.timeout_limits(h.TIMEOUT_RESET)
    steps = dict(zip((h.S_RESET, h.S_IMPEDANCE, h.S_DELAY_LINE, h.S_TAPS, h.S_TRIM), h.TIMEOUT_STEPS + ("trim",)))
    misses = []
    for corner in ("tt", "ss", "ff", "boundary_tt_above", "boundary_ss_above", "boundary_ff_above", "trim_plus",
                   "trim_minus"):
        dut.rst_n.value = 0
        await Timer(20, "ns")
        bench = h.Bench(dut, params.load(corner))
        states = []

        async def watch():
            while True:
                await RisingEdge(dut.ck250)
                if h.value(bench.dut.rst_n):
                    states.append(h.value(bench.dut.state))

        watcher = cocotb.start_soon(watch())
        await bench.start()
        await bench.wait_ready(20)
        watcher.cancel()
        runs = h.longest_runs(states)
        durations = {name: runs[state] for state, name in steps.items() if state in runs}
        dut._log.info(f"{corner}: step cycles {durations}, time-outs {limits}")
        misses += [f"{corner} {miss}" for miss in h.margin_misses(durations, limits, 2)]
        bench.check_clean()
        bench.stop()
    assert not misses, "; ".join(misses)


# PERIODIC RECALIBRATION

async def start_recal(bench):
    await bench.write(h.INTERVAL, 1)
    await bench.write(h.CTRL, h.IDLE | h.RECAL)
    await bench.wait_level(bench.dut.ready_o, 0, 3)


@cocotb.test()
async def recal_success(dut):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    await trained(bench)
    drifted = params.load("ss")
    bench.use(drifted)
    old_coarse = bench.codes()["coarse"]
    await start_recal(bench)

    # From the end of the line search to ready, the line holds the new coarse code and never the old one.
    await bench.wait_level(bench.dut.pd_en_o, 1, 5)
    await bench.wait_level(bench.dut.pd_en_o, 0, 10)
    seen = set()
    while not h.value(bench.dut.ready_o):
        await FallingEdge(dut.ck250)
        seen.add(bench.codes()["coarse"])
        assert h.now_ps() < bench.released_ps + 60e6, "ready did not return"
    cal, result = expected(drifted)
    assert cal.coarse != old_coarse and seen == {cal.coarse}, \
        f"coarse codes {sorted(seen)} between the search and ready, new {cal.coarse}, old {old_coarse}"

    await bench.write(h.CTRL, h.IDLE)
    assert (result.pull_up, cal.coarse) != (7, 6), "the drifted set must move the codes"
    check_zq(bench, result)
    check_line(bench, cal)
    await check_results(bench, cal)
    status = await bench.status()
    assert status["err"] == 0 and status["state"] == h.S_READY
    bench.check_clean()


@cocotb.test()
async def recal_failure(dut):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    before = bench.codes()

    # line that cannot span, with replicas that would move the trim codes
    bench.use(dataclasses.replace(params.load("line_short"), replicas=params.load("ss").replicas))
    await start_recal(bench)
    await bench.wait_ready(20)
    await bench.write(h.CTRL, h.IDLE)
    after = bench.codes()
    assert after["err"] == 0b1010, f"err {after['err']:04b}, expected dl_span_err and recal failed"
    assert {k: after[k] for k in ("tpu", "tpd", "coarse", "fine")} == \
        {k: before[k] for k in ("tpu", "tpd", "coarse", "fine")}, "old codes must be kept"
    await check_results(bench, calib.calibrate(params.load("tt").delays))
    assert (await bench.cal_status())["recal_aborted"] == 0, "a failed recalibration is not an abort"

    # comparator stuck, with a drifted line that must not be taken either
    bench.use(params.load("tt"))
    await bench.write(h.CTRL, h.TRAIN)
    await bench.wait_level(bench.dut.ready_o, 0, 1)
    await bench.wait_ready(20)
    assert bench.codes() == before
    bench.use(dataclasses.replace(params.load("ss"), replicas=params.load("comparator_stuck_high").replicas))
    await start_recal(bench)
    await bench.wait_ready(20)
    await bench.write(h.CTRL, h.IDLE)
    after = bench.codes()
    assert after["err"] == 0b1001, f"err {after['err']:04b}, expected zq_err and recal failed"
    assert {k: after[k] for k in ("tpu", "tpd", "coarse", "fine")} == \
        {k: before[k] for k in ("tpu", "tpd", "coarse", "fine")}, "old codes must be kept"
    await check_results(bench, calib.calibrate(params.load("tt").delays))
    bench.check_clean()


@cocotb.test()
async def recal_idle_exit(dut):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    before = bench.codes()
    bench.use(params.load("ss"))
    await start_recal(bench)
    await bench.wait_level(bench.dut.pd_en_o, 1, 5)
    await bench.cycles(100)
    assert bench.codes()["coarse"] != before["coarse"] or bench.codes()["fine"] != before["fine"]

    await bench.write(h.CTRL, h.RECAL)
    exit_at = h.now_ps()
    await bench.wait_level(bench.dut.pd_en_o, 0, 0.1)
    last_change = h.now_ps()
    state = bench.line_state()
    while not h.value(bench.dut.ready_o):
        await RisingEdge(dut.ck250)
        if bench.line_state() != state:
            state, last_change = bench.line_state(), h.now_ps()
        assert h.now_ps() - exit_at < 2e6, "ready did not return within 2 us of the idle exit"
    ready_at = h.now_ps()
    settled = (ready_at - last_change) / h.CYCLE_PS
    assert settled >= h.LOAD_CYCLES, f"ready came {settled:.0f} cycles after the last line change"
    after = bench.codes()
    assert {k: after[k] for k in ("tpu", "tpd", "coarse", "fine", "err")} == \
        {k: before[k] for k in ("tpu", "tpd", "coarse", "fine", "err")}, "saved codes must be restored"
    await bench.cycles(h.LOAD_CYCLES)
    assert h.value(bench.dut.idle_o) == 0
    await check_results(bench, calib.calibrate(params.load("tt").delays))
    assert (await bench.cal_status())["recal_aborted"] == 1, "the abort must be flagged"

    # the flag clears at a training request
    bench.use(params.load("tt"))
    await bench.write(h.CTRL, h.TRAIN | h.IDLE)
    await bench.wait_level(bench.dut.ready_o, 0, 1)
    assert (await bench.cal_status())["recal_aborted"] == 0, "a training request must clear the abort flag"
    await bench.wait_ready(20)

    # and when a later recalibration applies its codes
    bench.use(params.load("ss"))
    await start_recal(bench)
    await bench.wait_level(bench.dut.pd_en_o, 1, 5)
    await bench.write(h.CTRL, 0)
    await bench.wait_ready(2)
    assert (await bench.cal_status())["recal_aborted"] == 1
    await start_recal(bench)
    await bench.wait_ready(20)
    await bench.write(h.CTRL, h.IDLE)
    cal, result = expected(params.load("ss"))
    check_line(bench, cal)
    await check_results(bench, cal)
    assert (await bench.cal_status())["recal_aborted"] == 0, "a completed recalibration must clear the abort flag"
    bench.check_clean()


# REGISTERS

async def enter_idle(bench, control=h.IDLE):
    await bench.write(h.CTRL, control)
    await bench.wait_level(bench.dut.idle_o, 1, 0.1)
    await bench.cycles(2)


@cocotb.test()
async def override_readback(dut):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    await enter_idle(bench)
    trained_codes = bench.codes()
    fields = ((h.TPU, "tpu", 15, 4), (h.TPD, "tpd", 2, 4), (h.COARSE, "coarse", 29, 5), (h.FINE, "fine", 3, 7))
    for address, key, forced, bits in fields:
        assert forced != trained_codes[key]
        await bench.write(address, h.OVERRIDE | forced)
        word = await bench.read(address)
        assert word & ((1 << bits) - 1) == forced and word >> 15 == 1, f"{key} reads {word:#06x}"
        assert bench.codes()[key] == forced, f"{key} output does not follow its override"
        high = (word >> 8) & 0x7F if key == "fine" else (word >> 8) & ((1 << bits) - 1)
        assert high == trained_codes[key], f"{key} trained field reads {high}"
        await bench.write(address, 0)
        word = await bench.read(address)
        assert word & ((1 << bits) - 1) == trained_codes[key] and word >> 15 == 0
        assert bench.codes()[key] == trained_codes[key]
    for preset in (0, 4, 2, 3, 1):
        await bench.write(h.PRESET, preset)
        assert await bench.read(h.PRESET) == preset
        await bench.cycles(2)
        assert h.value(bench.dut.ps_o) == (1 << preset) - 1, f"preset {preset} gives ps {h.value(bench.dut.ps_o):04b}"
    assert await bench.read(h.TRIM_TIMEOUT) == h.TRIM_TIMEOUT_RESET
    await bench.write(h.TRIM_TIMEOUT, 0x0009)
    assert await bench.read(h.TRIM_TIMEOUT) == 0x0009
    await bench.write(h.TRIM, 0x00FF)
    trim_word = await bench.read(h.TRIM)
    assert trim_word & 0xFF == h.value(bench.dut.trim_trained) and trim_word >> 8 == trained_codes["half"], \
        f"TRIM reads {trim_word:#06x} after a write, which it must ignore"
    await bench.write(h.FINE, h.OVERRIDE | 3)
    half_read = (await bench.read(h.TRIM)) >> 8  # the override reaches the pins through the ck250 stages
    assert h.value(bench.dut.dl_half_o) == 0 and half_read == 0, "a fine override drops the half unit"
    await bench.write(h.FINE, 0)
    await bench.cycles(2)
    assert h.value(bench.dut.dl_half_o) == trained_codes["half"]
    assert (await bench.cal_status())["code_pending"] == 0
    bench.check_clean()


@cocotb.test()
async def codes_wait_for_idle(dut):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    await bench.write(h.CTRL, h.SOURCE_PRBS7)
    await bench.cycles(8)
    samples = bench.record()
    delay = bench.idle_delay()
    before = bench.code_outputs()
    forced = dict(tpu=15, tpd=2, coarse=29, fine=3, ps=0b1111)
    for address, key in ((h.TPU, "tpu"), (h.TPD, "tpd"), (h.COARSE, "coarse"), (h.FINE, "fine")):
        assert forced[key] != before[key]
        await bench.write(address, h.OVERRIDE | forced[key])
    await bench.write(h.PRESET, 4)
    await bench.cycles(40)
    assert bench.code_outputs() == before, "a code moved while data flows"
    assert (await bench.cal_status())["code_pending"] == 1
    word = await bench.read(h.TPU)
    assert word >> 15 == 1 and word & 0xF == before["tpu"], f"TPU reads {word:#06x} before idle"

    await bench.write(h.CTRL, h.IDLE | h.SOURCE_PRBS7)
    await bench.wait_for(lambda: all(bench.code_outputs()[key] == forced[key] for key in forced), 1,
                         "the written codes")
    await bench.cycles(2)
    assert (await bench.cal_status())["code_pending"] == 0
    assert await bench.read(h.TPU) & 0xF == forced["tpu"]

    # Every code change must come with the driver idle and no data byte in the serializer. PRBS7 has no
    # byte of eight zeros, so a zero byte is an idle byte.
    changes = 0
    for m in range(delay + 2, len(samples)):
        moved = [key for key in forced if samples[m][key] != samples[m - 1][key]]
        if not moved:
            continue
        changes += 1
        window = [samples[k]["main"] for k in range(m - delay - 2, m + 1)]
        assert samples[m - 1]["idle"] and samples[m]["idle"] and not any(window), \
            f"{moved} moved at cycle {m} with the driver idle {samples[m]['idle']} and bytes {window}"
    assert changes, "no code change was recorded"
    bench.check_clean()


@cocotb.test()
async def register_out_of_range(dut):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    assert await bench.read(h.PRESET) == 1, "reset preset must be the model's choice"
    refused = ((h.TPU, h.OVERRIDE | 16), (h.TPD, h.OVERRIDE | 0xFF), (h.COARSE, h.OVERRIDE | 32),
               (h.FINE, h.OVERRIDE | 128), (h.PRESET, 5), (h.PRESET, 0x8001), (h.CTRL, 24), (h.INTERVAL, 0),
               (h.TRIM_TIMEOUT, 0x0010), (h.TRIM_TIMEOUT, 0x8003))
    for address, data in refused:
        before = await bench.read(address)
        await bench.write(address, data)
        assert (await bench.status())["refused"] == 1, f"write {data:#06x} to {address} was taken"
        assert await bench.read(address) == before, f"register {address} changed on a refused write"
    await bench.write(h.PRESET, 4)
    assert (await bench.status())["refused"] == 0
    assert await bench.read(h.PRESET) == 4
    bench.check_clean()


@cocotb.test()
async def reset_mid_training(dut):
    bench = await launch(dut, "tt")
    await bench.wait_level(bench.dut.pd_en_o, 1, 5)
    await bench.cycles(77)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    d = bench.dut
    assert (h.value(d.ready_o), h.value(d.idle_o), h.value(d.err_o), h.value(d.pd_en_o), h.value(d.zq_en_o),
            h.value(d.dl_sw_o), h.value(d.pd_swap_o)) == (0, 1, 0, 0, 0, 0, 0), "outputs not at reset"
    await Timer(40, "ns")
    await FallingEdge(dut.ck250)
    dut.rst_n.value = 1
    await bench.wait_ready(20)
    await trained(bench)


# DATA PATH

async def collect(bench, samples, count):
    """main and post bits of `count` cycles, bit 0 first, from the first cycle that sends.

    The driver's idle drops IDLE_DELAY cycles after the first data byte leaves main_o, so the
    recording must start before the idle exit.
    """
    await bench.wait_level(bench.dut.idle_o, 0, 1)
    delay = bench.idle_delay()
    await bench.wait_for(lambda: len(samples) > count + delay + 2, 1, "recorded cycles")
    fall = next(m for m in range(1, len(samples)) if samples[m - 1]["idle"] and not samples[m]["idle"])
    first = fall - delay
    assert first > 0 and samples[first - 1]["main"] == 0 and samples[first - 1]["post"] == 0
    main, post = [], []
    for sample in samples[first:first + count]:
        assert sample["ready"] == 1
        main += [(sample["main"] >> k) & 1 for k in range(8)]
        post += [(sample["post"] >> k) & 1 for k in range(8)]
    return main, post


def check_post(main, post):
    model_post = list(prbs.post_stream(main))
    assert post[1:] == model_post[1:], "post stream is not the main stream one bit late and inverted"
    assert post[0] == 1, "the bit before the first sent is 0, so post starts at 1"


async def prbs_case(dut, source, generator, count):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    await enter_idle(bench, h.IDLE | source)
    samples = bench.record()
    await bench.write(h.CTRL, source)
    main, post = await collect(bench, samples, count)
    want = [int(x) for x in generator(len(main))]
    first_bad = next((i for i, (a, b) in enumerate(zip(main, want)) if a != b), None)
    assert first_bad is None, f"bit {first_bad} differs from the model's generator"
    check_post(main, post)
    bench.check_clean()


@cocotb.test()
async def prbs7(dut):
    await prbs_case(dut, h.SOURCE_PRBS7, prbs.prbs7, 40)


@cocotb.test()
async def prbs15(dut):
    await prbs_case(dut, h.SOURCE_PRBS15, prbs.prbs15, 80)


@cocotb.test()
async def post_stream(dut):
    bench = await launch(dut, "tt")
    words = []
    generator = random.Random(5)

    async def drive():
        while True:
            await FallingEdge(dut.word_clk)
            word = generator.getrandbits(16)
            dut.word.value = word
            words.append(word)

    cocotb.start_soon(drive())
    await bench.write(h.CTRL, h.IDLE)
    await bench.wait_ready(20)
    await bench.cycles(8)
    samples = bench.record()
    await bench.write(h.CTRL, h.SOURCE_WORD)
    main, post = await collect(bench, samples, 64)
    stream = []
    for word in words:
        stream += [(word >> k) & 1 for k in range(16)]
    text, wanted = "".join(map(str, main)), "".join(map(str, stream))
    offset = wanted.find(text)
    assert offset >= 0, "main stream is not the words, low byte first and bit 0 first"
    assert offset % 8 == 0
    check_post(main, post)
    bench.check_clean()


@cocotb.test()
async def electrical_idle(dut):
    bench = await launch(dut, "tt")
    await bench.wait_ready(20)
    await bench.write(h.CTRL, h.SOURCE_PRBS7)
    await bench.cycles(4)
    assert h.value(bench.dut.main_o) or h.value(bench.dut.post_o)
    trims = (h.value(bench.dut.tpu_o), h.value(bench.dut.tpd_o), h.value(bench.dut.ps_o))
    await enter_idle(bench, h.IDLE | h.SOURCE_PRBS7)
    for _ in range(40):
        await FallingEdge(dut.ck250)
        d = bench.dut
        assert h.value(d.idle_o) == 1 and h.value(d.ready_o) == 1
        assert h.value(d.main_o) == 0 and h.value(d.post_o) == 0, "data must stop in electrical idle"
        assert (h.value(d.tpu_o), h.value(d.tpd_o), h.value(d.ps_o)) == trims
    await bench.write(h.CTRL, h.SOURCE_PRBS7)
    await bench.wait_level(bench.dut.idle_o, 0, 0.1)
    bench.check_clean()


@cocotb.test()
async def idle_latency(dut):
    # Words whose bytes are never zero, so a zero byte on main_o is an idle byte.
    bench = await launch(dut, "tt")
    generator = random.Random(9)
    stream = []  # bytes of the driven words, low byte first

    async def drive():
        while True:
            await FallingEdge(dut.word_clk)
            low, high = generator.randrange(1, 256), generator.randrange(1, 256)
            dut.word.value = high << 8 | low
            stream.extend((low, high))

    cocotb.start_soon(drive())
    await bench.write(h.CTRL, h.IDLE)
    await bench.wait_ready(20)
    delay = bench.idle_delay()
    samples = bench.record()
    await bench.cycles(10)
    for control in (h.SOURCE_WORD, h.IDLE, h.SOURCE_WORD, h.IDLE, h.SOURCE_WORD):
        await bench.write(h.CTRL, control)
        await bench.cycles(30)
    data = [sample["main"] != 0 for sample in samples]
    idle = [sample["idle"] for sample in samples]
    misses = h.idle_misses(data, idle, delay)
    assert not misses, f"idle_o breaks the rule at IDLE_DELAY {delay} in cycles {misses[:8]}"

    # each idle span must hold idle_o through its middle, and each data span must drop it
    spans, start = [], 0
    for m in range(1, len(data) + 1):
        if m == len(data) or data[m] != data[start]:
            spans.append((data[start], start, m))
            start = m
    inner = [(kind, begin, end) for kind, begin, end in spans[1:-1]]
    assert [kind for kind, _, _ in inner] == [True, False, True, False, True][:len(inner)] and len(inner) >= 4, \
        f"unexpected data and idle spans {spans}"
    for kind, begin, end in inner:
        middle = idle[begin + delay + 1:end + delay]
        if kind:
            assert not any(middle), f"idle_o asserted inside the data span at cycles {begin} to {end}"
        else:
            assert middle and all(middle), f"idle_o dropped inside the idle span at cycles {begin} to {end}"

    # idle starts and ends on word boundaries, so every data span is whole words, low byte first
    for kind, begin, end in inner:
        if not kind:
            continue
        sent = [sample["main"] for sample in samples[begin:end]]
        places = [k for k in range(0, len(stream) - len(sent) + 1, 2) if stream[k:k + len(sent)] == sent]
        assert len(sent) % 2 == 0 and places, f"cycles {begin} to {end} send a part of a word"
    bench.check_clean()
