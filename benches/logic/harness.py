"""Coroutines that connect the models to the logic in Icarus, and the register bus."""

import importlib.util
import re

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from benches.logic import model
from benches.logic.params import ROOT


def _register_map():
    spec = importlib.util.spec_from_file_location("bobsled_regmap", ROOT / "rtl" / "regmap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.read()


# REGISTER MAP
REGMAP = _register_map()
(CTRL, STATUS, TPU, TPD, COARSE, FINE, PRESET, NC, NR2, NF2, HALF, INTERVAL, TIMEOUT, CAL_STATUS, TRIM,
 TRIM_TIMEOUT) = (REGMAP.address(name) for name in (
    "CTRL", "STATUS", "TPU", "TPD", "COARSE", "FINE", "PRESET", "NC", "NR2", "NF2", "HALF", "INTERVAL", "TIMEOUT",
    "CAL_STATUS", "TRIM", "TRIM_TIMEOUT"))


def _field(register, name):
    for field in REGMAP.register(register).fields:
        if field.name == name:
            return field
    raise model.ModelError(f"no field {register}.{name} in the register map")


def fields(register, word):
    """Every field of a register read as a dict of name to value."""
    return {field.name: (word >> field.lsb) & ((1 << field.width) - 1) for field in REGMAP.register(register).fields}


TRAIN, IDLE, RECAL = (1 << _field("CTRL", name).lsb for name in ("train", "idle", "recal_en"))
SOURCE_WORD, SOURCE_PRBS7, SOURCE_PRBS15 = (code << _field("CTRL", "source").lsb for code in range(3))
OVERRIDE = 1 << _field("TPU", "override").lsb
TIMEOUT_RESET = REGMAP.register("TIMEOUT").reset
TIMEOUT_STEPS = ("reset_step", "impedance", "delay_line", "taps")
TRIM_TIMEOUT_RESET = REGMAP.register("TRIM_TIMEOUT").reset

# SEQUENCER STATES
S_RESET, S_IMPEDANCE, S_DELAY_LINE, S_TAPS, S_READY, S_SETTLE, S_STOPPED, S_TRIM = range(8)

# SEARCH STATE OF bobsled_dl_cal WHILE IT TAKES PD SAMPLES
DL_SAMPLE = 2

# STATES OF bobsled_trim WHILE IT TAKES DETECTOR SAMPLES AND DECIDES
TRIM_SAMPLE, TRIM_DECIDE = 2, 3

# RESET VALUES AND TIMING OF THE RTL
TRIM_RESET = _field("TPU", "trained").reset
COARSE_RESET, FINE_RESET = _field("COARSE", "trained").reset, _field("FINE", "trained").reset
LOAD_CYCLES = 32
CYCLE_PS = 4000


def timeout_limits(setting, trim_setting=TRIM_TIMEOUT_RESET):
    """Time-out of each step in cycles, 16 << n for the exponent n of its field."""
    exponents = fields("TIMEOUT", setting)
    limits = {step: 16 << exponents[step] for step in TIMEOUT_STEPS}
    limits["trim"] = 16 << fields("TRIM_TIMEOUT", trim_setting)["trim_timeout"]
    return limits


def signed_byte(value):
    """Two's complement byte as a signed number."""
    if not 0 <= value < 256:
        raise model.ModelError(f"{value} is not a byte")
    return value - 256 if value & 0x80 else value


# CHECKS OVER RECORDED CYCLES

def longest_runs(states):
    """Longest run of consecutive cycles in each state, from one state value a cycle."""
    runs, previous, length = {}, None, 0
    for state in states:
        length = length + 1 if state == previous else 1
        previous = state
        runs[state] = max(runs.get(state, 0), length)
    return runs


def margin_misses(durations, limits, factor):
    """Steps whose duration times factor exceeds their time-out; every limit needs a duration."""
    if factor <= 0:
        raise ValueError("the margin factor must be positive")
    misses = []
    for step, limit in limits.items():
        if step not in durations:
            raise model.ModelError(f"no duration recorded for the {step} step")
        if durations[step] * factor > limit:
            misses.append(f"{step}: {durations[step]} cycles against a time-out of {limit}")
    return misses


def idle_misses(data, idle, delay):
    """Cycles m where idle[m] differs from 'no data byte on main_o at m - delay and m - delay - 1'.

    data[m] is True when main_o carried a data byte in cycle m. The first delay + 1 cycles have no
    history and are not judged.
    """
    if len(data) != len(idle):
        raise model.ModelError("data and idle traces differ in length")
    if delay < 0 or len(data) <= delay + 1:
        raise model.ModelError(f"a trace of {len(data)} cycles cannot be judged at a delay of {delay}")
    return [m for m in range(delay + 1, len(data))
            if bool(idle[m]) != (not data[m - delay] and not data[m - delay - 1])]


def output_ports():
    """Output names of bobsled_logic, read from its source so that no new output is missed."""
    text = (ROOT / "rtl" / "bobsled_logic.sv").read_text()
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, re.MULTILINE)
    if not names:
        raise model.ModelError("no outputs found in rtl/bobsled_logic.sv")
    return names


def value(handle):
    text = str(handle.value).lower()
    if any(ch not in "01" for ch in text):
        raise model.ModelError(f"{handle._name} is unknown: {text}")
    return int(text, 2)


def now_ps():
    return get_sim_time("ps")


class Bench:
    """One test's connection to the DUT: models, monitors and the register bus."""

    def __init__(self, dut, parameters):
        self.tb = dut
        self.dut = dut.u_dut
        self.parameters = parameters
        self.pd = model.PhaseDetector(parameters)
        self.detector = model.DutyDetector(parameters)
        self.comparator = model.ReplicaComparator(parameters.replicas)
        self.history = model.LineHistory()
        self.detector_seen = []  # (time, detector state, cycles since it changed, since the pattern or enable)
        self.stale_trim_samples = 0
        self.trim_reads = []  # (search 1 to 4, t, majority q) of every decision that is not a tie
        self.trim_runs = []  # the reads of each trim, split at each start
        self.data_while_not_ready = 0
        self.stale_samples = 0
        self.replica_state = None
        self.replica_moved_ps = 0
        self.settle_ps = model.COMPARATOR_SETTLE_PS
        self.model_errors = []
        self.tasks = []
        self.released_ps = 0
        self.driven = []  # (time, line state the PD answered for)

    def use(self, parameters):
        """Swap the analog models in the middle of a test (drift, a fault appearing)."""
        self.parameters = parameters
        self.pd = model.PhaseDetector(parameters)
        self.detector = model.DutyDetector(parameters)
        self.comparator = model.ReplicaComparator(parameters.replicas)

    async def start(self, release=True):
        tb = self.tb
        tb.word_clk_run.value = 0 if self.parameters.word_clk_stopped else 1
        tb.word.value = 0
        tb.reg_addr.value = 0
        tb.reg_wdata.value = 0
        tb.reg_we.value = 0
        tb.zq_cmp.value = 0
        tb.pd_q.value = 0
        tb.dcd_q.value = 0
        tb.rst_n.value = 0
        loops = (self._pd_loop, self._replica_loop, self._comparator_loop, self._guard_loop, self._stale_loop,
                 self._detector_loop, self._trim_loop)
        self.tasks = [cocotb.start_soon(loop()) for loop in loops]
        if not release:
            return
        await Timer(10, "ns")
        await FallingEdge(tb.ck250)
        tb.rst_n.value = 1
        self.released_ps = now_ps()
        # The bus takes writes from the third word_clk edge, once its reset synchroniser releases.
        await self.cycles(6)

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    # MODELS
    def line_state(self):
        d = self.dut
        return (model.coarse_code(value(d.dl_coarse_o)), value(d.dl_fine_o), value(d.dl_sw_o),
                value(d.pd_swap_o), value(d.pd_en_o))

    async def _pd_loop(self):
        while True:
            await FallingEdge(self.tb.ck250)
            if value(self.tb.rst_n) == 0:
                self.tb.pd_q.value = 0
                continue
            try:
                # Outputs move on the rising edge, half a cycle before this point.
                self.history.record(now_ps() - CYCLE_PS // 2, self.line_state())
                seen = self.history.seen(now_ps())
                self.tb.pd_q.value = self.pd.sample(seen)
                self.driven = self.driven[-8:] + [(now_ps(), seen)]
            except (model.ModelError, ValueError) as error:
                self.model_errors.append(str(error))

    def detector_state(self):
        """(coarse, fine, half, enabled, swap, select, main word) as the detector sees them."""
        d = self.dut
        return (model.coarse_code(value(d.dl_coarse_o)), value(d.dl_fine_o), value(d.dl_half_o),
                value(d.dcd_en_o), value(d.dcd_swap_o), value(d.dcd_sel_o), value(d.main_o))

    async def _detector_loop(self):
        # The filter steps once a cycle on the outputs that moved at the rising edge before, so the
        # settling after a change counts the falling edges since it. The chopper follows the filter, so
        # a swap alone needs no settling.
        since_change = since_start = 0
        previous = None
        while True:
            await FallingEdge(self.tb.ck250)
            if value(self.tb.rst_n) == 0:
                self.tb.dcd_q.value = 0
                previous = None
                continue
            try:
                state = self.detector_state()
                filtered = (state[:4] + state[5:], state[3::3])  # all but swap; enable and word
                if previous is None or filtered[1] != previous[1]:
                    since_change = since_start = 1
                elif filtered[0] != previous[0]:
                    since_change, since_start = 1, since_start + 1
                else:
                    since_change, since_start = since_change + 1, since_start + 1
                previous = filtered
                self.tb.dcd_q.value = self.detector.step(*state)
                self.detector_seen = self.detector_seen[-8:] + [(now_ps(), state, since_change, since_start)]
            except (model.ModelError, ValueError) as error:
                self.model_errors.append(str(error))

    async def _trim_loop(self):
        # A sample used at a rising edge left dcd_q two edges earlier, through the synchroniser, and
        # must have seen the line code for TRIM_SETTLE_CYCLES and the pattern for TRIM_START_CYCLES.
        # Each decision that is not a tie is kept with the t it judged.
        trim = self.dut.u_trim
        settle, start = int(self.dut.TRIM_SETTLE_CYCLES.value), int(self.dut.TRIM_START_CYCLES.value)
        while True:
            await RisingEdge(self.tb.ck250)
            if not value(self.tb.rst_n):
                continue
            state = value(trim.state)
            if value(trim.start_i) and not value(trim.abort_i):
                self.trim_runs.append([])
            if state == TRIM_SAMPLE:
                captured = now_ps() - 2 * CYCLE_PS
                seen = [entry for entry in self.detector_seen if entry[0] <= captured]
                if not seen or seen[-1][1] != self.detector_state() or seen[-1][2] < settle or seen[-1][3] < start:
                    self.stale_trim_samples += 1
            elif state == TRIM_DECIDE and not value(trim.tied):
                read = (value(trim.search) + 1, signed_byte(value(trim.trial_t)), value(trim.majority))
                self.trim_reads.append(read)
                if self.trim_runs:
                    self.trim_runs[-1].append(read)

    def replica_controls(self):
        d = self.dut
        return value(d.zq_en_o), value(d.zq_sel_o), value(d.zq_pu_o), value(d.zq_pd_o)

    async def _replica_loop(self):
        while True:
            await FallingEdge(self.tb.ck250)
            if value(self.tb.rst_n) == 0:
                continue
            try:
                state = self.replica_controls()
            except model.ModelError as error:
                self.model_errors.append(str(error))
                continue
            if state != self.replica_state:
                # Outputs move on the rising edge, half a cycle before this point.
                self.replica_state = state
                self.replica_moved_ps = now_ps() - CYCLE_PS // 2

    async def _comparator_loop(self):
        # The comparator runs free on the divided word_clk. A decision taken before the replica settles
        # is answered wrong on purpose, so a search that used one ends on a wrong code.
        while True:
            await RisingEdge(self.tb.zq_clk)
            if value(self.tb.rst_n) == 0:
                continue
            try:
                enabled, select_b, pull_up, pull_down = self.replica_controls()
                if not enabled:
                    continue
                decision = self.comparator.decide(select_b, pull_up, pull_down)
            except (model.ModelError, ValueError, IndexError) as error:
                self.model_errors.append(str(error))
                continue
            if (enabled, select_b, pull_up, pull_down) != self.replica_state or \
                    now_ps() - self.replica_moved_ps < self.settle_ps:
                decision ^= 1
            await Timer(model.COMPARATOR_DELAY_PS, "ps")
            self.tb.zq_cmp.value = decision

    async def _guard_loop(self):
        # Before ready, main_o carries only the trim's pattern words, and only while the detector is on.
        d = self.dut
        while True:
            await FallingEdge(self.tb.ck250)
            if not value(self.tb.rst_n) or value(d.ready_o) or not (value(d.main_o) or value(d.post_o)):
                continue
            if not (value(d.dcd_en_o) and value(d.main_o) in model.PATTERN_WORDS):
                self.data_while_not_ready += 1

    async def _stale_loop(self):
        # A sample used at a rising edge left pd_q two edges earlier, through the synchroniser.
        search = self.dut.u_dl_cal
        while True:
            await RisingEdge(self.tb.ck250)
            if not value(self.tb.rst_n) or value(search.state) != DL_SAMPLE:
                continue
            captured = now_ps() - 2 * CYCLE_PS
            answered = [state for time, state in self.driven if time <= captured]
            if not answered or answered[-1] != self.line_state():
                self.stale_samples += 1

    def check_clean(self):
        assert not self.model_errors, f"model errors: {self.model_errors[:3]}"
        assert self.stale_samples == 0, f"{self.stale_samples} PD samples taken before the line settled"
        assert self.stale_trim_samples == 0, \
            f"{self.stale_trim_samples} detector samples taken before the detector settled"
        assert self.data_while_not_ready == 0, f"data sent while ready was low in {self.data_while_not_ready} cycles"

    # REGISTER BUS
    async def write(self, address, data):
        tb = self.tb
        await FallingEdge(tb.word_clk)
        tb.reg_addr.value = address
        tb.reg_wdata.value = data
        tb.reg_we.value = 1
        await FallingEdge(tb.word_clk)
        tb.reg_we.value = 0

    async def read(self, address):
        tb = self.tb
        await FallingEdge(tb.word_clk)
        tb.reg_addr.value = address
        await FallingEdge(tb.word_clk)
        return value(self.dut.reg_rdata_o)

    async def status(self):
        found = fields("STATUS", await self.read(STATUS))
        found["err"] = found["zq_err"] | found["dl_span_err"] << 1 | found["timeout"] << 2 | found["recal_failed"] << 3
        return found

    async def cal_status(self):
        return fields("CAL_STATUS", await self.read(CAL_STATUS))

    async def trim_status(self):
        """TRIM and the trim flags of CAL_STATUS, t signed."""
        found = fields("TRIM", await self.read(TRIM))
        found["trim"] = signed_byte(found["trim"])
        flags = await self.cal_status()
        found.update(stuck=flags["trim_stuck"], range=flags["trim_range"])
        return found

    # WAITING
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.tb.ck250)

    async def wait_for(self, condition, limit_us, what):
        """Wait on ck250 until condition() holds; fail after limit_us."""
        end = now_ps() + limit_us * 1e6
        while not condition():
            if now_ps() > end:
                raise AssertionError(f"{what} not reached within {limit_us} us")
            await RisingEdge(self.tb.ck250)
        return now_ps()

    async def wait_ready(self, limit_us=20):
        return await self.wait_for(lambda: value(self.dut.ready_o) == 1, limit_us, "ready")

    async def wait_level(self, handle, level, limit_us):
        if value(handle) == level:
            return now_ps()
        edge = RisingEdge(handle) if level else FallingEdge(handle)
        result = await First(edge, Timer(limit_us, "us"))
        if result is not edge:
            raise AssertionError(f"{handle._name} did not go to {level} within {limit_us} us")
        return now_ps()

    def idle_delay(self):
        """IDLE_DELAY of the logic as elaborated."""
        return int(self.dut.IDLE_DELAY.value)

    # RECORDING
    def record(self):
        """Start keeping the outputs of every cycle, sampled at the falling edge of ck250."""
        self.samples = []

        async def keep():
            while True:
                await FallingEdge(self.tb.ck250)
                d = self.dut
                self.samples.append(dict(main=value(d.main_o), post=value(d.post_o), idle=value(d.idle_o),
                                         ready=value(d.ready_o), **self.code_outputs()))

        self.tasks.append(cocotb.start_soon(keep()))
        return self.samples

    def code_outputs(self):
        d = self.dut
        return dict(tpu=value(d.tpu_o), tpd=value(d.tpd_o), ps=value(d.ps_o),
                    coarse=model.coarse_code(value(d.dl_coarse_o)), fine=value(d.dl_fine_o), half=value(d.dl_half_o))

    # CODES ON THE OUTPUTS
    def codes(self):
        d = self.dut
        return dict(tpu=value(d.tpu_o), tpd=value(d.tpd_o), coarse=model.coarse_code(value(d.dl_coarse_o)),
                    fine=value(d.dl_fine_o), half=value(d.dl_half_o), err=value(d.err_o), ready=value(d.ready_o))
