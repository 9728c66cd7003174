"""cocotb bench of esstash_ctrl against the reference model."""

import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from controller_model import CHECKPOINTS, ControllerModel, Request

PERIOD_NS = 10
RANDOM_CYCLES = 24000
RANDOM_SEED = 8191
RESULTS = Path(os.environ.get("CONTROLLER_RESULTS", "controller_results.jsonl"))
SHOWN = 20

OUTPUTS = ("re", "we", "alloc", "restore", "alloc_tag", "full", "hold", "error")
IDLE = Request()


def one_hot_or_zero(value):
    return value & (value - 1) == 0


class Bench:
    """Drives one request a cycle, 1 ns after the rising edge, and compares every output
    with the model at the falling edge, before the edge that ends the cycle."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = ControllerModel()
        self.cycles = 0
        self.failures = 0
        self.restore_seen = False

    def fail(self, text):
        self.failures += 1
        if self.failures <= SHOWN:
            self.dut._log.error(f"{self.name}, cycle {self.cycles}: {text}")

    def apply(self, request, rst_n=1):
        dut = self.dut
        dut.rst_n.value = rst_n
        dut.re_in.value = request.re_in
        dut.we_in.value = request.we_in
        dut.wa0.value = request.wa0
        dut.wa1.value = request.wa1
        dut.alloc_req.value = int(request.alloc_req)
        dut.release_req.value = int(request.release_req)
        dut.release_tag.value = request.release_tag
        dut.restore_req.value = int(request.restore_req)
        dut.restore_tag.value = request.restore_tag

    def read(self):
        values = {}
        for name in OUTPUTS + ("valid",):
            value = getattr(self.dut, name).value
            values[name] = int(value) if value.is_resolvable else None
        return values

    async def start(self):
        self.apply(IDLE, rst_n=0)
        Clock(self.dut.clk, PERIOD_NS, unit="ns").start()
        await Timer(2 * PERIOD_NS + 1, unit="ns")
        await self.release_reset()

    async def release_reset(self):
        self.model.reset()
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        await RisingEdge(self.dut.clk)
        await Timer(1, unit="ns")

    async def cycle(self, request, rst_n=1, **expect):
        """One cycle. expect holds known answers for this cycle's outputs, beside the model."""
        self.apply(request, rst_n)
        if not rst_n:
            self.model.reset()
        await FallingEdge(self.dut.clk)

        got = self.read()
        want = self.model.outputs(request)
        self.compare(got, want)
        self.properties(got)
        for name, value in expect.items():
            if got[name] != value:
                self.fail(f"{name} is {got[name]}, known answer {value}")

        if rst_n:
            self.model.clock(request)
        await RisingEdge(self.dut.clk)
        await Timer(1, unit="ns")
        self.cycles += 1
        return got

    def compare(self, got, want):
        wrong = []
        for name in OUTPUTS:
            expected = getattr(want, name)
            if name == "alloc_tag" and expected is None:
                continue
            if got[name] is None or got[name] != int(expected):
                wrong.append(f"{name} {got[name]} (model {int(expected)})")
        if got["valid"] != self.model.valid:
            wrong.append(f"valid {got['valid']} (model {self.model.valid})")
        if wrong:
            self.fail("mismatch: " + ", ".join(wrong))

    def properties(self, got):
        """Checks that hold whatever the request, apart from the model."""
        if got["alloc"] is not None and not one_hot_or_zero(got["alloc"]):
            self.fail(f"alloc {got['alloc']:04b} is not one-hot")
        if got["restore"] is not None and not one_hot_or_zero(got["restore"]):
            self.fail(f"restore {got['restore']:04b} is not one-hot")
        if got["alloc"] and got["alloc_tag"] is not None and got["alloc"] != 1 << got["alloc_tag"]:
            self.fail(f"alloc {got['alloc']:04b} but alloc_tag {got['alloc_tag']}")
        if got["restore"] and (got["re"] or got["alloc"] or not got["hold"]):
            self.fail("restore cycle carries a read or allocate, or no hold")
        if self.restore_seen and got["we"]:
            self.fail("writes of a restored group reach the slice")
        self.restore_seen = bool(got["restore"])

    async def allocate(self, count):
        return [(await self.cycle(Request(alloc_req=True)))["alloc_tag"] for _ in range(count)]

    def finish(self):
        with RESULTS.open("a") as results:
            results.write(json.dumps({"test": self.name, "cycles": self.cycles,
                                      "failures": self.failures}) + "\n")
        self.dut._log.info(f"{self.name}: {self.cycles} cycles, {self.failures} failures")
        assert self.failures == 0, f"{self.failures} failures"


def request(alloc=False, release=None, restore=None, **fields):
    return Request(alloc_req=alloc,
                   release_req=release is not None, release_tag=release or 0,
                   restore_req=restore is not None, restore_tag=restore or 0, **fields)


# directed cases

@cocotb.test()
async def reads_and_writes(dut):
    bench = Bench(dut, "reads_and_writes")
    await bench.start()

    await bench.cycle(request(re_in=0b101101), re=0b101101, we=0, full=0, error=0)
    await bench.cycle(request(re_in=0b010010, we_in=0b11, wa0=3, wa1=9), re=0b010010, we=0)
    await bench.cycle(request(we_in=0b11, wa0=7, wa1=7), we=0b11)
    await bench.cycle(request(we_in=0b01, wa0=5, wa1=5), we=0b10)
    await bench.cycle(request(we_in=0b10, wa0=4, wa1=4), we=0b01)
    await bench.cycle(request(), we=0b10)
    await bench.cycle(request(), we=0)
    bench.finish()


@cocotb.test()
async def allocate_lowest_free_and_full(dut):
    bench = Bench(dut, "allocate_lowest_free_and_full")
    await bench.start()

    for tag in range(CHECKPOINTS):
        await bench.cycle(request(alloc=True), alloc=1 << tag, alloc_tag=tag, full=0, error=0)
    await bench.cycle(request(alloc=True, re_in=0b11), alloc=0, full=1, error=1, re=0b11,
                      valid=0b1111)
    await bench.cycle(request(alloc=True), alloc=0, full=1, error=1, valid=0b1111)
    await bench.cycle(request(release=1), full=1, error=0)
    await bench.cycle(request(alloc=True), alloc=0b0010, alloc_tag=1, full=0, error=0)
    await bench.cycle(request(), full=1, valid=0b1111)
    bench.finish()


@cocotb.test()
async def restore_frees_younger(dut):
    bench = Bench(dut, "restore_frees_younger")
    await bench.start()

    # tags in age order 1, 2, 0: the restore of 1 frees all three
    await bench.allocate(3)
    await bench.cycle(request(release=0))
    await bench.cycle(request(alloc=True), alloc_tag=0)
    await bench.cycle(request(restore=1, re_in=0b111111, we_in=0b11, wa0=1, wa1=2),
                      restore=0b0010, re=0, hold=1, error=0, valid=0b0111)
    await bench.cycle(request(), valid=0, we=0, hold=0)

    # tags in age order 0, 2, 3, 1: the restore of 2 frees 2, 3 and 1
    await bench.allocate(4)
    await bench.cycle(request(release=1))
    await bench.cycle(request(alloc=True), alloc_tag=1)
    await bench.cycle(request(restore=2), restore=0b0100, hold=1, full=1)
    await bench.cycle(request(alloc=True), valid=0b0001, alloc_tag=1)

    # youngest frees itself only, oldest frees all
    await bench.cycle(request(restore=1), restore=0b0010, valid=0b0011)
    await bench.cycle(request(), valid=0b0001)
    await bench.allocate(3)
    await bench.cycle(request(restore=0), restore=0b0001, valid=0b1111)
    await bench.cycle(request(), valid=0, full=0)
    bench.finish()


@cocotb.test()
async def release_and_restore_of_one_tag(dut):
    bench = Bench(dut, "release_and_restore_of_one_tag")
    await bench.start()

    # both refused, and the group goes on with its reads, writes and allocate
    await bench.allocate(2)
    await bench.cycle(request(restore=1, release=1, re_in=0b1, we_in=0b1, wa0=2),
                      error=1, restore=0, hold=0, re=0b1)
    await bench.cycle(request(restore=0, release=0, alloc=True), error=1, restore=0,
                      alloc=0b0100, valid=0b0011, we=0b1)
    await bench.cycle(request(), valid=0b0111, error=0)

    # the same pair on a free tag
    await bench.cycle(request(restore=3, release=3), error=1, restore=0)
    await bench.cycle(request(), valid=0b0111)
    bench.finish()


@cocotb.test()
async def restore_with_allocate(dut):
    bench = Bench(dut, "restore_with_allocate")
    await bench.start()

    await bench.allocate(2)
    await bench.cycle(request(restore=1, alloc=True, re_in=0b110011, we_in=0b11, wa0=1, wa1=2),
                      restore=0b0010, alloc=0, re=0, hold=1, error=0)
    await bench.cycle(request(alloc=True), we=0, alloc=0b0010, alloc_tag=1, valid=0b0001)

    # an illegal restore squashes nothing
    await bench.cycle(request(restore=3, alloc=True, re_in=0b1), error=1, restore=0, hold=0,
                      alloc=0b0100, re=0b1)
    bench.finish()


@cocotb.test()
async def dr8_sequences(dut):
    """Every mix of allocate, release and restore in one cycle, from a full set of
    checkpoints and from three live ones, with the state read back over the next
    cycles."""
    bench = Bench(dut, "dr8_sequences")
    await bench.start()

    # the review's two cases, with known answers
    await bench.cycle(IDLE, rst_n=0)
    await bench.allocate(4)
    await bench.cycle(request(alloc=True, release=2), error=1, alloc=0, full=1)
    await bench.cycle(request(), error=0, full=0, valid=0b1011)
    await bench.cycle(request(alloc=True), alloc=0b0100, alloc_tag=2, error=0)

    await bench.cycle(IDLE, rst_n=0)
    await bench.allocate(4)
    await bench.cycle(request(alloc=True, restore=1), error=0, alloc=0, restore=0b0010, hold=1)
    await bench.cycle(request(alloc=True), valid=0b0001, full=0, alloc=0b0010, alloc_tag=1)

    await bench.cycle(IDLE, rst_n=0)
    await bench.allocate(4)
    await bench.cycle(request(alloc=True, restore=2, release=0), error=0, alloc=0)
    await bench.cycle(request(), valid=0b0010)

    # every combination, judged by the model
    choices = [None] + list(range(CHECKPOINTS))
    for live in (4, 3):
        for alloc in (False, True):
            for release in choices:
                for restore in choices:
                    await bench.cycle(IDLE, rst_n=0)
                    await bench.allocate(4)
                    if live == 3:
                        await bench.cycle(request(release=1))
                    await bench.cycle(request(alloc=alloc, release=release, restore=restore,
                                              re_in=0b100001, we_in=0b11, wa0=6, wa1=8))
                    await bench.cycle(request())
                    await bench.allocate(2)
    bench.finish()


# seeded random run

def random_request(rng, live):
    """Biased towards live tags and frequent checkpoint traffic, so full, every restore
    depth, clashes and illegal requests all come up."""
    def tag():
        if live and rng.random() < 0.75:
            return rng.choice(live)
        return rng.randrange(CHECKPOINTS)

    release = tag() if rng.random() < 0.25 else None
    restore = tag() if rng.random() < 0.12 else None
    if release is not None and restore is None and rng.random() < 0.05:
        restore = release
    return request(
        alloc=rng.random() < 0.45,
        release=release,
        restore=restore,
        re_in=rng.randrange(64),
        we_in=rng.randrange(4),
        wa0=rng.randrange(4),
        wa1=rng.randrange(4),
    )


@cocotb.test()
async def random_run(dut):
    bench = Bench(dut, "random_run")
    rng = random.Random(RANDOM_SEED)
    await bench.start()

    seen = {"full_allocate": 0, "restore": 0, "restore_with_allocate": 0, "clash": 0,
            "bad_release": 0, "bad_restore": 0, "reset": 0, "write_clash": 0}
    for _ in range(RANDOM_CYCLES):
        if rng.random() < 1 / 2000:
            await bench.cycle(IDLE, rst_n=0)
            seen["reset"] += 1
            continue

        live = list(bench.model.live)
        requested = random_request(rng, live)
        got = await bench.cycle(requested)

        seen["full_allocate"] += (requested.alloc_req and len(live) == CHECKPOINTS
                                  and got["error"] == 1)
        seen["restore"] += bool(got["restore"])
        seen["restore_with_allocate"] += bool(got["restore"]) and requested.alloc_req
        seen["clash"] += (requested.release_req and requested.restore_req
                          and requested.release_tag == requested.restore_tag)
        seen["bad_release"] += requested.release_req and requested.release_tag not in live
        seen["bad_restore"] += requested.restore_req and requested.restore_tag not in live
        seen["write_clash"] += requested.we_in == 0b11 and requested.wa0 == requested.wa1

    dut._log.info(f"random_run seed {RANDOM_SEED}: "
                  + ", ".join(f"{name} {count}" for name, count in seen.items()))
    for name, count in seen.items():
        if not count:
            bench.fail(f"random run never reached {name}")
    bench.finish()
