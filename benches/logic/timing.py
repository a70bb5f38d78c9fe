import json
import os
from functools import partial
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, FallingEdge, ReadOnly

from benches import training
from benches.logic import harness as h
from benches.logic import model, params

READY_LIMIT_US = 20
RECAL_LIMIT_US = 5  # from the idle request to the recalibration's start, at an interval of 1
INTERVAL = 1  # 256 cycles
TAIL_CYCLES = 40
WORD_CYCLE_PS = 2 * h.CYCLE_PS
SAMPLE = "S_SAMPLE"  # search state that takes a PD read at the next edge

# TRACED SIGNALS
# name, path below the DUT, and the RTL file and enum type that name its values
ENUMS = {
    "state": ("state", "bobsled_logic.sv", "state_t"),
    "dl_mode": ("u_dl_cal.mode", "bobsled_dl_cal.sv", "mode_t"),
    "dl_state": ("u_dl_cal.state", "bobsled_dl_cal.sv", "state_t"),
    "zq_state": ("u_zq_cal.state", "bobsled_zq_cal.sv", "state_t"),
    "trim_state": ("u_trim.state", "bobsled_trim.sv", "state_t"),
}
PORTS = {
    "fine": "dl_fine_o", "sw": "dl_sw_o", "pd_swap": "pd_swap_o", "pd_en": "pd_en_o", "ready": "ready_o",
    "err": "err_o", "tpu": "tpu_o", "tpd": "tpd_o", "zq_en": "zq_en_o", "zq_sel": "zq_sel_o", "zq_pu": "zq_pu_o",
    "zq_pd": "zq_pd_o", "half": "dl_half_o", "dcd_en": "dcd_en_o", "dcd_swap": "dcd_swap_o",
}
PD_SYNC = "u_dl_cal.pd_sync"
TRIM_DECIDE = "S_DECIDE"  # trim state that acts on a majority, or on a tie by reading again


def handle(root, path):
    for part in path.split("."):
        root = getattr(root, part)
    return root


class Recorder:
    """Changes of the traced signals, stamped with the ck250 rising edge that made them."""

    def __init__(self, bench):
        dut = bench.dut
        self.bench = bench
        self.tb = bench.tb
        self.readers = {}
        for name, (path, source, type_name) in ENUMS.items():
            names = training.enum_names(training.RTL / source, type_name)
            wanted = {"state": training.BRINGUP_ORDER, "dl_state": (SAMPLE,), "trim_state": (TRIM_DECIDE,)}.get(name, ())
            missing = set(wanted) - set(names.values())
            assert not missing, f"{source} no longer names {sorted(missing)} in {type_name}"
            self.readers[name] = self._enum(handle(dut, path), names, name)
        self.readers["coarse"] = lambda: model.coarse_code(h.value(dut.dl_coarse_o))
        for name, port in PORTS.items():
            self.readers[name] = partial(h.value, handle(dut, port))
        self.pd_sync = handle(dut, PD_SYNC)
        self.now = {}
        self.signals = {name: [] for name in list(self.readers) + ["pd_q", "zq_cmp", "dcd_q"]}
        self.trim = handle(dut, "u_trim")
        self.pd_reads = []
        self.trim_reads = []
        self.errors = []

    @staticmethod
    def _enum(signal, names, name):
        def read():
            number = h.value(signal)
            if number not in names:
                raise model.ModelError(f"{name} holds {number}, which its enum does not name")
            return names[number]
        return read

    def _note(self, name, time_ps, level):
        series = self.signals[name]
        if not series or series[-1][1] != level:
            series.append([time_ps, level])
        self.now[name] = level

    async def cycles(self):
        while True:
            await FallingEdge(self.tb.ck250)
            await ReadOnly()
            if not h.value(self.tb.rst_n) or not 0 < self.bench.released_ps < h.now_ps():
                continue
            edge = h.now_ps() - h.CYCLE_PS // 2
            try:
                for name, read in self.readers.items():
                    self._note(name, edge, read())
                # pd_q moves on this falling edge, and a sample state takes pd_sync at the next rising edge.
                self._note("pd_q", h.now_ps(), h.value(self.tb.pd_q))
                self._note("dcd_q", h.now_ps(), h.value(self.tb.dcd_q))
                if self.now["dl_state"] == SAMPLE:
                    self.pd_reads.append([edge + h.CYCLE_PS, h.value(self.pd_sync)])
                # A decision acts at the next rising edge; a tie is not a decision.
                if self.now["trim_state"] == TRIM_DECIDE and not h.value(self.trim.tied):
                    self.trim_reads.append([edge + h.CYCLE_PS, h.value(self.trim.majority)])
            except model.ModelError as error:
                self.errors.append(f"{edge} ps: {error}")

    async def comparator(self):
        while True:
            await Edge(self.tb.zq_cmp)
            await ReadOnly()
            if h.value(self.tb.rst_n) and 0 < self.bench.released_ps:
                self._note("zq_cmp", h.now_ps(), h.value(self.tb.zq_cmp))


async def write_at(bench, address, data):
    """Register write; returns the word_clk edge that takes it."""
    await bench.write(address, data)
    return h.now_ps() - WORD_CYCLE_PS // 2


@cocotb.test()
async def timing(dut):
    folder = Path(os.environ["TIMING_FOLDER"])
    name = os.environ["TIMING_SET"]
    parameters = params.load(name, folder)
    bench = h.Bench(dut, parameters)
    recorder = Recorder(bench)
    tasks = [cocotb.start_soon(recorder.cycles()), cocotb.start_soon(recorder.comparator())]
    status = {}

    # BRING-UP
    await bench.start()
    await bench.wait_ready(READY_LIMIT_US)
    status["ready"] = await bench.read(h.STATUS)

    # RECALIBRATION IN IDLE
    await write_at(bench, h.INTERVAL, INTERVAL)
    recal_ps = await write_at(bench, h.CTRL, h.IDLE | h.RECAL)
    await bench.wait_level(bench.dut.ready_o, 0, RECAL_LIMIT_US)
    await bench.wait_ready(READY_LIMIT_US)
    # Recalibration stays off until the abort, so the interval cannot start another one.
    await bench.write(h.CTRL, h.IDLE)
    assert h.value(bench.dut.err_o) == 0, f"the recalibration ended with err {h.value(bench.dut.err_o):04b}"
    status["recal"] = await bench.read(h.STATUS)

    # RECALIBRATION ABORTED BY AN IDLE EXIT
    abort_ps = await write_at(bench, h.CTRL, h.IDLE | h.RECAL)
    await bench.wait_for(lambda: recorder.now.get("state") == training.DELAY_LINE and
                         training.mode_class(recorder.now.get("dl_mode")) == "REST",
                         RECAL_LIMIT_US + READY_LIMIT_US, "a rest search of the recalibration")
    exit_ps = await write_at(bench, h.CTRL, 0)
    await bench.wait_ready(READY_LIMIT_US)
    await bench.cycles(TAIL_CYCLES)
    status["abort"] = await bench.read(h.STATUS)

    bench.check_clean()
    assert not recorder.errors, f"trace errors: {recorder.errors[:3]}"
    for task in tasks:
        task.cancel()
    bench.stop()

    trace = dict(set=name, about=parameters.about, cycle_ps=h.CYCLE_PS, released_ps=bench.released_ps,
                 marks=dict(recal_ps=recal_ps, abort_ps=abort_ps, exit_ps=exit_ps, end_ps=h.now_ps()),
                 status=status, signals=recorder.signals, pd_reads=recorder.pd_reads,
                 trim_reads=recorder.trim_reads)
    training.check_trace(trace)
    Path(os.environ["TIMING_TRACE"]).write_text(json.dumps(trace, separators=(",", ":")))
