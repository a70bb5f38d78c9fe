import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from benches.logic import harness as h
from benches.logic import params
from bobsled.prbs import prbs7

READY_LIMIT_US = 20
WORD_COUNT = 64
LEAD_CYCLES = 8  # word source running before the record starts
IDLE_WORD_CLOCKS = 0  # word_clk edges between the idle write and the exit write
TAIL_CYCLES = 14


def word_list(count=WORD_COUNT):
    """Distinct 16-bit words cut from PRBS7, bit 0 of each taken first."""
    bits = prbs7(16 * count)
    return [int(sum(int(bit) << k for k, bit in enumerate(bits[16 * index:16 * index + 16])))
            for index in range(count)]


@cocotb.test()
async def idle_streams(dut):
    out = Path(os.environ["IDLE_RECORD"])
    bench = h.Bench(dut, params.load(os.environ.get("IDLE_SET", "tt")))
    words = word_list()
    driven = []

    async def drive():
        for word in words:
            await FallingEdge(dut.word_clk)
            dut.word.value = word
            driven.append(word)
        while True:
            await FallingEdge(dut.word_clk)
            dut.word.value = 0
            driven.append(0)

    await bench.start()
    await bench.wait_ready(READY_LIMIT_US)
    cocotb.start_soon(drive())
    await bench.write(h.CTRL, h.SOURCE_WORD)
    await bench.cycles(LEAD_CYCLES)

    # RECORD, ONE ENTRY PER RISING EDGE OF ck250
    # send is read before the edge that launches its byte; the outputs a nanosecond after it.
    record = []
    done = False

    async def recorder():
        while not done:
            await FallingEdge(dut.ck250)
            sent = h.value(bench.dut.send)
            await RisingEdge(dut.ck250)
            await Timer(1, "ns")
            record.append(dict(main=h.value(bench.dut.main_o), post=h.value(bench.dut.post_o),
                               idle=h.value(bench.dut.idle_o), sent=sent, ps=h.value(bench.dut.ps_o),
                               ready=h.value(bench.dut.ready_o)))

    task = cocotb.start_soon(recorder())
    await bench.cycles(4)
    await bench.write(h.CTRL, h.IDLE | h.SOURCE_WORD)
    for _ in range(IDLE_WORD_CLOCKS):
        await RisingEdge(dut.word_clk)
    await bench.write(h.CTRL, h.SOURCE_WORD)
    await bench.cycles(TAIL_CYCLES)
    done = True
    await bench.cycles(2)
    task.cancel()
    bench.check_clean()
    out.write_text(json.dumps({"words": driven, "cycles": record}, indent=0))
    bench.stop()
