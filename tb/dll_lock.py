"""cocotb test that closes dll_ctrl around a detector given as a Python decider."""

import importlib
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

# dll_ctrl's state and move encodings
STATES = {"ARM": 0, "HALF": 1, "FULL": 2, "SEARCH": 3, "LOCK": 4, "FAIL": 5}
NONE = 0

HALF_PERIOD_NS = 1


def deposit(dut, start):
    """Controller state written between two clock edges, so that the next edge starts from it."""
    dut.state.value = STATES[start["state"]]
    dut.code.value = start["code"]
    dut.step.value = start["step"]
    dut.half_code.value = start["half_code"]
    dut.last_move.value = NONE
    dut.run_decision.value = NONE
    dut.run_length.value = 0
    dut.settle.value = 0
    dut.reversals.value = 0
    dut.ceiling.value = 0
    dut.hold_count.value = 0


@cocotb.test()
async def lock(dut):
    request = json.loads(Path(os.environ["LOCK_REQUEST"]).read_text())
    module = importlib.import_module(request["decider_module"])
    decide = module.decider(request["context"])

    dut.ck_dll.value = 0
    dut.enable.value = 1
    dut.upw.value = 0
    dut.dnw.value = 0
    dut.rst_n.value = 0
    await Timer(HALF_PERIOD_NS, "ns")
    dut.rst_n.value = 1
    await Timer(HALF_PERIOD_NS, "ns")
    if request.get("start"):
        deposit(dut, request["start"])
        await Timer(HALF_PERIOD_NS, "ns")

    cycles = []
    steady = 0
    outcome = "limit"
    for _ in range(request["cycle_limit"]):
        code = int(dut.code.value)
        upw, dnw = decide(code)
        dut.upw.value = upw
        dut.dnw.value = dnw
        await Timer(HALF_PERIOD_NS, "ns")
        dut.ck_dll.value = 1
        await Timer(HALF_PERIOD_NS, "ns")
        dut.ck_dll.value = 0
        after = int(dut.code.value)
        locked = int(dut.locked.value)
        cycles.append({"code": code, "upw": upw, "dnw": dnw, "next": after, "locked": locked,
                       "state": int(dut.state.value)})
        if int(dut.range_fail.value):
            outcome = "range_fail"
            break
        steady = steady + 1 if locked and after == code else 0
        if steady >= request["steady_cycles"]:
            outcome = "locked"
            break

    Path(os.environ["LOCK_RESULT"]).write_text(json.dumps({
        "outcome": outcome, "code": int(dut.code.value), "locked": int(dut.locked.value),
        "cycles": cycles}) + "\n")
