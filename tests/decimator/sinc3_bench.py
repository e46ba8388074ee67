"""Self-checking cocotb bench of sinc3 on bitstreams of the sampled loop."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import loop, sinc3

PERIOD_FS = 195_312_500
# BIT changes this long after DCLK falls, as the comparator's latch drives it
BIT_DELAY_NS = 4
RELEASE_NS = 37
ASSERT_NS = 30
RESET_CYCLES = 3
REPORTED_MESSAGES = 20

WORDS = 6
SINE_WORDS = 36
SINE_DBFS = -4
SINE_BIN = 3
SINE_PHASE = 0.4
RESET_AFTER = 5 * sinc3.DECIMATION + 45


class Checks:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.count = 0
        self.failed = 0

    def expect(self, condition, message):
        self.count += 1
        if not condition:
            self.failed += 1
            if self.failed <= REPORTED_MESSAGES:
                self.dut._log.error("%s: %s", self.name, message)

    def report(self):
        with open(os.environ["DECIMATOR_CHECKS"], "a") as out:
            out.write(json.dumps({"test": self.name, "checks": self.count, "failed": self.failed}) + "\n")
        assert self.failed == 0, f"{self.failed} of {self.count} checks failed"


def sample(dut):
    """valid as a character and data as an integer, or None where a data bit is X or Z."""
    data = str(dut.data.value)
    return str(dut.valid.value), int(data, 2) if set(data) <= {"0", "1"} else None


def loop_bits(u):
    return (loop.run(u)[0] > 0).astype(int)


def sine_bits():
    u = loop.sine(SINE_DBFS, samples=SINE_WORDS * sinc3.DECIMATION, signal_bin=SINE_BIN, phase=SINE_PHASE)
    return loop_bits(u)


async def start(dut):
    dut.rst_n.value = 0
    dut.bit_in.value = 0
    Clock(dut.clk, PERIOD_FS, unit="fs").start(start_high=False)
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)


async def release(dut, first_bit):
    await FallingEdge(dut.clk)
    await Timer(BIT_DELAY_NS, unit="ns")
    dut.bit_in.value = int(first_bit)
    await Timer(RELEASE_NS - BIT_DELAY_NS, unit="ns")
    dut.rst_n.value = 1


async def drive(dut, bits, following=0):
    """Outputs after each rising edge, sampled at the falling edge. bits[0] must already be on
    bit_in. Entry k holds the outputs after the edge that took bits[k - 1]."""
    records = [sample(dut)]
    for t in range(len(bits)):
        await FallingEdge(dut.clk)
        records.append(sample(dut))
        await Timer(BIT_DELAY_NS, unit="ns")
        dut.bit_in.value = int(bits[t + 1]) if t + 1 < len(bits) else following
    return records


def check_stream(checks, records, bits, label):
    """Every word against the reference, and valid high after exactly the edges that end a full
    window. Returns the words that came with valid."""
    whole = len(bits) // sinc3.DECIMATION * sinc3.DECIMATION
    expected = sinc3.words(bits[:whole])
    strobes = {sinc3.DECIMATION * (m + 1): m for m in range(sinc3.PARTIAL_WORDS, len(expected))}
    for edge, (valid, data) in enumerate(records):
        if edge in strobes:
            word = strobes[edge]
            checks.expect(valid == "1", f"{label} valid is {valid} with word {word} (edge {edge})")
            checks.expect(data == expected[word],
                          f"{label} word {word} reads {data} against {expected[word]} (edge {edge})")
        else:
            checks.expect(valid == "0", f"{label} valid is {valid} after edge {edge}")
    delivered = [data for valid, data in records if valid == "1"]
    checks.expect(len(delivered) == len(strobes),
                  f"{label} valid strobed {len(delivered)} times against {len(strobes)}")
    return delivered


async def constant_stream(dut, name, pattern, value):
    checks = Checks(dut, name)
    bits = np.tile(pattern, WORDS * sinc3.DECIMATION // len(pattern))
    await start(dut)
    await release(dut, bits[0])
    records = await drive(dut, bits)
    for word in check_stream(checks, records, bits, name):
        checks.expect(word == value, f"word {word} is not the end value {value:#08x}")
    checks.report()


@cocotb.test()
async def zeros(dut):
    await constant_stream(dut, "zeros", [0], 0x000000)


@cocotb.test()
async def ones(dut):
    await constant_stream(dut, "ones", [1], 0x200000)


@cocotb.test()
async def half(dut):
    await constant_stream(dut, "half", [1, 0], 0x100000)


@cocotb.test()
async def sine(dut):
    checks = Checks(dut, "sine")
    bits = sine_bits()
    await start(dut)
    await release(dut, bits[0])
    records = await drive(dut, bits)
    delivered = check_stream(checks, records, bits, "sine")
    checks.expect(len(delivered) >= 30, f"only {len(delivered)} words")
    checks.report()


@cocotb.test()
async def reset_midstream(dut):
    """Reset asserted in the middle of a window, between clock edges, then a new stream."""
    checks = Checks(dut, "reset_midstream")
    before = sine_bits()[:RESET_AFTER]
    after = loop_bits(np.full(WORDS * sinc3.DECIMATION, -0.55))
    await start(dut)
    await release(dut, before[0])
    records = await drive(dut, before, following=1)
    check_stream(checks, records, before, "before reset")

    # asserted mid-cycle, which must clear the outputs at once
    await Timer(ASSERT_NS - BIT_DELAY_NS, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    checks.expect(sample(dut) == ("0", 0), f"outputs {sample(dut)} just after reset was asserted")
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
        checks.expect(sample(dut) == ("0", 0), f"outputs {sample(dut)} while reset is held")
        await Timer(BIT_DELAY_NS, unit="ns")
        dut.bit_in.value = 1

    await release(dut, after[0])
    records = await drive(dut, after)
    check_stream(checks, records, after, "after reset")
    checks.report()
