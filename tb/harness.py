"""Controller bench harness: the controller in Icarus, the loop in the model"""

import json
import os
from collections import deque
from dataclasses import dataclass

import numpy as np
from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from daplaneclock.benches.logic import (BAND_FILE, RECORDS_VARIABLE, package_constant,
                                        read_band_table)
from daplaneclock.ngspice import ROOT
from model import BandTable, Controls, Cycle, Loop
from model.controller import Controller
from model.plan import plan_parameters

PERIOD_NS = 40
PERIOD_PS = 40_000
REFERENCE_HZ = 25e6
# pflag follows the window flop, which samples about 1 ns after the reference edge
DRIVE_DELAY_PS = 1_000
FDIV_HIGH_PS = 2_000
WINDOW = package_constant("WINDOW")
READ_DELAY = package_constant("READ_DELAY")
LOCK_TIMEOUT = package_constant("LOCK_TIMEOUT")
SETTLE_CYCLES = package_constant("SETTLE_CYCLES")
# edges from the release of rst_n to the sequencer's first, through the reset synchroniser
RESET_SYNC_EDGES = 2
# standby leakage on vctrl, the plan's 1 nA budget at 110 C
STANDBY_LEAKAGE_A = 1e-9
# The model's ring runs at once when stby falls, while the transistor ring
# takes up to 7.2 ns (relock bench), so the check allows about three times that.
RING_START_S = 20e-9
# two prescaler edges, with a factor of two
RESTART_RING_CYCLES = 4

# register map and fields
CONTROL, DIVIDER, BAND, PUMP, STATUS, COUNT = range(6)
STANDBY_BIT, AUTO_BIT, START_BIT = 1, 2, 4
LOCK_BIT, LOST_BIT, CAL_FAIL_BIT, CFG_ERR_BIT = 1, 2, 4, 8
IDLE, SEARCH, ACQUIRE, LOCKED, STANDBY, FAILED = range(6)

RULES = ("div_rst high a cycle before preset falls and as it falls",
         "standby holds div_rst with preset low",
         "div_rst held for a cycle after stby falls",
         "search counts only with preset asserted",
         "stby only in the standby state",
         f"count windows last {WINDOW} cycles and are read {READ_DELAY} cycles after they close",
         "each count lies within one of the fdiv edges driven in its window",
         "the controller model's outputs and state match the RTL's in every cycle",
         f"div_rst stays high for {RESTART_RING_CYCLES} ring cycles after the ring restarts",
         "settle is never high while lock is asserted",
         "settle rises only with reset asserted",
         "the controller stays idle while settle is high")


def divider_word(program, swallow):
    return (swallow << 3) | program


def status_state(value):
    return (value >> 4) & 7


@dataclass
class Sample:
    """The controller's outputs after one reference edge, and what the model did in that period."""
    cycle: int
    band: int
    program: int
    swallow: int
    icp: int
    stby: int
    preset: int
    div_rst: int
    settle: int
    reset: int
    lock: int
    state: int
    vctrl: float
    pflag: bool
    error: float
    edges: int
    window: int
    done: int
    count: int
    held: float
    frequency: float


@dataclass
class Transaction:
    address: int
    value: int = None
    write: bool = False
    done: bool = False
    result: int = None


class Bench:
    """One case: the controller's ports driven each reference period from the model."""

    def __init__(self, dut, name, corner="tt", modulus=25, scale=None, pump_fault="none",
                 leakage_a=0.0):
        """scale, when given, maps the corner's band table and the loop parameters to a factor
        that shifts every frequency of the table."""
        self.dut = dut
        self.name = name
        self.table = read_band_table(ROOT / BAND_FILE.format(corner=corner))
        base = BandTable(self.table["vctrl_v"], np.array(self.table["frequencies_mhz"]) * 1e6)
        self.parameters = plan_parameters(modulus=modulus, preset_v=self.table["preset_v"],
                                          vdd=self.table["vdd_v"], leakage_a=leakage_a,
                                          pump_fault=pump_fault)
        factor = 1.0 if scale is None else scale(base, self.parameters)
        self.loop = Loop(self.parameters, base.scaled(factor))
        self.trace = []
        self.checks = 0
        self.failed = []
        self.notes = []
        self._bus = deque()
        self._driving = None
        self._faults = {}
        # the model's controller, stepped with the same inputs as the RTL
        self.shadow = None
        self._driven = (False, 0)
        # ring cycles run with div_rst high since stby fell, or None, and at each release
        self._restart_cycles = None
        self.restarts = []
        # the detector's pflag can be forced, high in some periods or low in all
        self.pflag_high = None
        self.pflag_low = False

    # progress and checks

    def say(self, text):
        print(f"# {self.name}: {text}", flush=True)

    def check(self, rule, passed, detail=""):
        self.checks += 1
        if not passed:
            message = f"{rule} ({detail})" if detail else rule
            self.failed.append(message)
            self.say(f"MISSED {message}")
        return passed

    def record(self):
        """Append this case's result for the bench, whatever happened."""
        path = os.environ.get(RECORDS_VARIABLE, "records.jsonl")
        with open(path, "a") as records:
            records.write(json.dumps({"case": self.name, "checks": self.checks,
                                      "failed": self.failed}) + "\n")

    # start-up

    async def start(self):
        dut = self.dut
        start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start())
        dut.rst_n.value = 0
        dut.fdiv.value = 0
        dut.pflag.value = 0
        dut.sel.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        await Timer(DRIVE_DELAY_PS, unit="ps")
        dut.rst_n.value = 1
        await self.release()
        await self.run_until(lambda sample: not sample.settle, SETTLE_CYCLES)

    async def release(self):
        """Run the reset synchroniser's edges, then start the model's controller beside the RTL."""
        await self.run(RESET_SYNC_EDGES)
        self.shadow = Controller(start=False)

    async def reset(self, cycles):
        """Assert rst_n for some reference edges and release it 1 ns after an edge."""
        self.shadow = None
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        await self.release()

    # one reference period

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        outputs = {name: int(getattr(dut, name).value)
                   for name in ("band", "p", "s", "icp", "stby", "preset", "div_rst", "settle",
                                "rdata")}
        reset = int(int(dut.rst_n.value) == 0)
        # Probe lock, state and the count window inside the controller every
        # period; the cases confirm lock and state through status reads, which
        # would clear lost here.
        lock = int(dut.control.lock.value)
        state = int(dut.control.state_code.value)
        window = int(dut.window_open.value)
        done = int(dut.window_done.value)
        count = int(dut.window_count.value)
        self._follow_shadow(outputs, lock, state)
        if self._driving is not None:
            self._driving.done = True
            if not self._driving.write:
                self._driving.result = outputs["rdata"]
            self._driving = None

        controls = Controls(band=outputs["band"], program=outputs["p"], swallow=outputs["s"],
                            pump_code=outputs["icp"], standby=outputs["stby"],
                            preset=outputs["preset"], divider_reset=outputs["div_rst"])
        cycle = self.loop.reference_cycle(controls)
        self.trace.append(Sample(len(self.trace), outputs["band"], outputs["p"], outputs["s"],
                                 outputs["icp"], outputs["stby"], outputs["preset"],
                                 outputs["div_rst"], outputs["settle"], reset, lock, state,
                                 cycle.vctrl_v, cycle.pflag,
                                 cycle.phase_error_s, len(cycle.divided_edges), window, done,
                                 count, self.held_level(), cycle.frequency_hz))
        self._rules()

        for edge in cycle.divided_edges:
            start_soon(self._pulse(min(max(round(edge * 1e12), 1), PERIOD_PS - 1)))

        await Timer(DRIVE_DELAY_PS, unit="ps")
        pflag = cycle.pflag or (self.pflag_high is not None and self.pflag_high(len(self.trace)))
        pflag = bool(pflag and not self.pflag_low)
        dut.pflag.value = int(pflag)
        self._driven = (pflag, len(cycle.divided_edges))
        if self._bus:
            self._driving = self._bus.popleft()
            dut.sel.value = 1
            dut.we.value = int(self._driving.write)
            dut.addr.value = self._driving.address
            dut.wdata.value = self._driving.value if self._driving.write else 0
        else:
            dut.sel.value = 0
            dut.we.value = 0

    def _follow_shadow(self, outputs, lock, state):
        """Step the model's controller on the edge that the RTL has just taken, and compare."""
        if self.shadow is None:
            return
        if self._driving is not None:
            if self._driving.write:
                self.shadow.write(self._driving.address, self._driving.value)
            elif self._driving.address == STATUS:
                self.shadow.read_status()
        pflag, edges = self._driven
        controls = self.shadow.step(Cycle((0.0,) * edges, pflag, None, 0.0, 0.0, 0.0, 0.0))
        model = (controls.band, controls.program, controls.swallow, controls.pump_code,
                 int(controls.standby), int(controls.preset), int(controls.divider_reset),
                 int(self.shadow.settle), int(self.shadow.locked), self.shadow.code)
        found = (outputs["band"], outputs["p"], outputs["s"], outputs["icp"], outputs["stby"],
                 outputs["preset"], outputs["div_rst"], outputs["settle"], lock, state)
        if model != found:
            self._faults.setdefault(RULES[7], f"cycle {len(self.trace)}: model "
                                    f"{self.shadow.state} {model}, RTL {found}")

    def held_level(self):
        """The filter's charge over its whole capacitance (V).

        Charge still moves between C1 and C2 through R after the pump stops, so
        vctrl alone drifts after a late pump pulse while the held charge does not.
        """
        parameters = self.loop.parameters
        total = parameters.c1_f + parameters.c2_f
        return (parameters.c1_f * self.loop.zero_v + parameters.c2_f * self.loop.vctrl_v) / total

    async def _pulse(self, delay_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.fdiv.value = 1
        await Timer(FDIV_HIGH_PS, unit="ps")
        self.dut.fdiv.value = 0

    def _rules(self):
        """Rules that hold in every period of every case; the first break of each is kept."""
        now = self.trace[-1]
        before = self.trace[-2] if len(self.trace) > 1 else now
        broken = []
        if before.preset and not now.preset and not (before.div_rst and now.div_rst):
            broken.append((RULES[0], f"cycle {now.cycle}"))
        if now.stby and not (now.div_rst and not now.preset):
            broken.append((RULES[1], f"cycle {now.cycle}"))
        if before.stby and not now.stby and not now.div_rst:
            broken.append((RULES[2], f"cycle {now.cycle}"))
        if now.state == SEARCH and not now.div_rst and not now.preset:
            broken.append((RULES[3], f"cycle {now.cycle}"))
        if now.stby and now.state != STANDBY:
            broken.append((RULES[4], f"cycle {now.cycle}"))
        if now.settle and now.lock:
            broken.append((RULES[9], f"cycle {now.cycle}"))
        if now.settle and not before.settle and not now.reset:
            broken.append((RULES[10], f"cycle {now.cycle}"))
        if now.settle and now.state != IDLE:
            broken.append((RULES[11], f"state {now.state} at cycle {now.cycle}"))
        if now.done:
            broken += self._window_rules(now)
        if before.stby and not now.stby:
            self._restart_cycles = 0.0
        if self._restart_cycles is not None:
            if now.stby:
                self._restart_cycles = None
            elif now.div_rst:
                self._restart_cycles += now.frequency * (PERIOD_PS * 1e-12)
            else:
                cycles = self.restart_cycles(before)
                if cycles < RESTART_RING_CYCLES:
                    broken.append((RULES[8], f"{cycles:.1f} ring cycles at cycle {now.cycle}"))
                self.restarts.append(cycles)
                self._restart_cycles = None
        for rule, detail in broken:
            self._faults.setdefault(rule, detail)

    def restart_cycles(self, last):
        """Ring cycles with div_rst high since stby fell, less the transistor ring's start."""
        return self._restart_cycles - last.frequency * RING_START_S

    def _window_rules(self, now):
        """A count read: its window, its delay and its count against the edges driven."""
        index = now.cycle - READ_DELAY - 1
        opened = index
        while opened >= 0 and self.trace[opened].window:
            opened -= 1
        length = index - opened
        broken = []
        if index < 0 or self.trace[index + 1].window or length != WINDOW:
            broken.append((RULES[5], f"read at cycle {now.cycle} after {length} open cycles"))
        else:
            edges = sum(sample.edges for sample in self.trace[opened + 1:index + 1])
            if abs(now.count - edges) > 1:
                broken.append((RULES[6], f"count {now.count} against {edges} edges at cycle "
                               f"{now.cycle}"))
        return broken

    def close_rules(self):
        for rule in RULES:
            self.check(rule, rule not in self._faults, self._faults.get(rule, ""))

    # running

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, condition, limit):
        """Step until condition(sample) holds; return the cycle at which it did, or None."""
        for _ in range(limit):
            await self.step()
            if condition(self.trace[-1]):
                return self.trace[-1].cycle
        return None

    # register bus

    async def _transfer(self, transaction):
        self._bus.append(transaction)
        while not transaction.done:
            await self.step()
        return transaction.result

    async def write(self, address, value):
        await self._transfer(Transaction(address, value, write=True))

    async def read(self, address):
        return await self._transfer(Transaction(address))

    # facts about the band table and the trace

    def nearest_band_ok(self, band, modulus):
        """True when band lies within one count of the band nearest the target at preset."""
        target = modulus * REFERENCE_HZ
        bands = self.loop.bands
        found = np.array([bands.frequency(index, self.parameters.preset_v)
                          for index in range(bands.bands)])
        best = np.min(np.abs(found - target))
        return abs(found[band] - target) <= best + target / WINDOW

    def first(self, condition, after=0):
        for sample in self.trace[after:]:
            if condition(sample):
                return sample.cycle
        return None

    def microseconds(self, cycles):
        return cycles * PERIOD_NS / 1000
