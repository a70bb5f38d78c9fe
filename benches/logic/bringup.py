"""One bring-up of the logic on a parameter set written by a bench at its corner (cocotb, Icarus)."""

import json
import os
from pathlib import Path

import cocotb

from benches.logic import harness as h
from benches.logic import params

READY_LIMIT_US = 20


@cocotb.test()
async def bringup(dut):
    folder = Path(os.environ["BRINGUP_FOLDER"])
    parameters = params.load(os.environ["BRINGUP_SET"], folder)
    bench = h.Bench(dut, parameters)
    await bench.start()
    ready_ps = await bench.wait_ready(READY_LIMIT_US)
    bench.check_clean()

    # codes on the outputs and the search results in the registers
    codes = bench.codes()
    codes["half_unit"] = codes.pop("half")
    codes.update(sw=h.value(bench.dut.dl_sw_o), preset_slices=bin(h.value(bench.dut.ps_o)).count("1"),
                 ps=h.value(bench.dut.ps_o))
    for name, address in (("nc", h.NC), ("nr2", h.NR2), ("nf2", h.NF2), ("half", h.HALF)):
        codes[name] = await bench.read(address)
    trim = await bench.trim_status()
    codes.update(trim=trim["trim"], trim_stuck=trim["stuck"], trim_range=trim["range"])
    status = await bench.status()
    codes.update(state=status["state"], err=status["err"],
                 bringup_us=(ready_ps - bench.released_ps) / 1e6)
    (folder / "trained.json").write_text(json.dumps(codes, indent=1))
    bench.stop()
