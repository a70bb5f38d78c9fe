"""Runs the logic's impedance search over decision tables handed in through ZQ_TABLES."""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge

from benches.logic import harness as h
from benches.logic import model, params


@cocotb.test()
async def zq_tables(dut):
    with open(os.environ["ZQ_TABLES"]) as handle:
        jobs = json.load(handle)
    results = []
    for index, job in enumerate(jobs):
        # shifts the free-running comparator clock against the search from job to job
        for _ in range(index % 4):
            await RisingEdge(dut.ck250)
        bench = h.Bench(dut, params.load("tt"))
        bench.comparator = model.TableComparator(job["pu_table"], job["pd_table"])
        if "ZQ_SETTLE_PS" in os.environ:
            bench.settle_ps = int(os.environ["ZQ_SETTLE_PS"])
        await bench.start()
        await bench.wait_level(bench.dut.zq_en_o, 1, 2)
        await bench.wait_level(bench.dut.zq_en_o, 0, 5)
        for _ in range(4):
            await RisingEdge(dut.ck250)
        bench.check_clean()
        results.append({"pull_up": h.value(bench.dut.tpu_o), "pull_down": h.value(bench.dut.tpd_o),
                        "zq_err": h.value(bench.dut.err_o) & 1})
        bench.stop()
        dut.rst_n.value = 0
        for _ in range(2):
            await RisingEdge(dut.ck250)
    with open(os.environ["ZQ_RESULTS"], "w") as handle:
        json.dump(results, handle)
