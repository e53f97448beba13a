"""Controller cases, closed around the loop model"""

import functools
import json
import os

import cocotb

from daplaneclock.benches.logic import RECORDS_VARIABLE
from cocotb.triggers import Timer

from harness import (ACQUIRE, AUTO_BIT, BAND, CAL_FAIL_BIT, CFG_ERR_BIT, CONTROL, COUNT,
                     DIVIDER, FAILED, IDLE, LOCK_BIT, LOCK_TIMEOUT, LOCKED, LOST_BIT, PUMP,
                     READ_DELAY, RESET_SYNC_EDGES, RESTART_RING_CYCLES, SEARCH, SETTLE_CYCLES,
                     STATUS, STANDBY, STANDBY_BIT, STANDBY_LEAKAGE_A, START_BIT, WINDOW, Bench,
                     divider_word, status_state)

RUN = AUTO_BIT | START_BIT
# cold start stretch row, and the relock row's 4 us after standby
COLD_START_CYCLES = 750
RELOCK_CYCLES = 100
# the plan's end state for a loop that cannot lock: cal_fail within about 750 cycles
CAL_FAIL_CYCLES = 800
SETTLED_ERROR_S = 250e-12


def case(**settings):
    """A cocotb test that runs body on its own Bench and records every check it made."""
    def wrap(body):
        @functools.wraps(body)
        async def test(dut):
            try:
                bench = Bench(dut, body.__name__, **settings)
            except Exception as error:
                with open(os.environ.get(RECORDS_VARIABLE, "records.jsonl"), "a") as records:
                    records.write(json.dumps({"case": body.__name__, "checks": 1, "failed": [
                        f"the case could not be set up ({type(error).__name__}: {error})"]}) + "\n")
                raise
            bench.say(bench_title(body))
            try:
                await bench.start()
                await body(bench)
            except Exception as error:
                bench.check("the case runs to its end", False, f"{type(error).__name__}: {error}")
            finally:
                bench.close_rules()
                bench.record()
            assert not bench.failed, "; ".join(bench.failed)
        return cocotb.test()(test)
    return wrap


def bench_title(body):
    return (body.__doc__ or body.__name__).strip().splitlines()[0]


# shared steps

async def lock_from_start(bench, modulus, limit=COLD_START_CYCLES):
    """Start the controller and wait for lock; return the start and lock cycles."""
    started = len(bench.trace)
    await bench.write(CONTROL, RUN)
    locked = await bench.run_until(lambda sample: sample.lock, limit)
    if bench.check("lock is asserted after the search", locked is not None,
                   f"none in {limit} cycles"):
        band = bench.trace[-1].band
        bench.say(f"locked {bench.microseconds(locked - started):.1f} us after start in band "
                  f"{band}, vctrl {bench.trace[-1].vctrl:.3f} V "
                  f"(preset {bench.parameters.preset_v:.3f} V)")
        bench.check("the search picks the band nearest the target at preset",
                    bench.nearest_band_ok(band, modulus), f"band {band}")
    return started, locked


async def settled(bench, cycles=200):
    """Run on in lock; True when lock held and the last 16 errors lie within 250 ps."""
    await bench.run(cycles)
    recent = bench.trace[-cycles:]
    errors = [abs(sample.error) for sample in recent[-16:] if sample.error is not None]
    largest = max(errors, default=0.0)
    bench.check("lock holds once asserted", all(sample.lock for sample in recent))
    return bench.check("the phase error settles within 250 ps",
                       len(errors) >= 8 and largest <= SETTLED_ERROR_S,
                       f"{len(errors)} errors, largest {largest * 1e12:.0f} ps")


async def status(bench):
    return await bench.read(STATUS)


def trial_bands(bench, after=0):
    """The bands that the search counted in, in order, after a cycle."""
    bands = []
    last = None
    for sample in bench.trace[after:]:
        if not (sample.state == SEARCH and sample.preset and not sample.div_rst):
            continue
        if not bands or bands[-1] != sample.band or last != sample.cycle - 1:
            bands.append(sample.band)
        last = sample.cycle
    return bands


def searches(bench, after=0):
    """Times the controller entered its search state."""
    entries = 0
    for before, now in zip(bench.trace[after:], bench.trace[after + 1:]):
        if now.state == SEARCH and before.state != SEARCH:
            entries += 1
    return entries


async def parks(bench, limit=CAL_FAIL_CYCLES, never_locks=True):
    """Start, and check that the controller parks in cal_fail."""
    started = len(bench.trace)
    await bench.write(CONTROL, RUN)
    failed = await bench.run_until(lambda sample: sample.state == FAILED, limit)
    if bench.check(f"cal_fail within {limit} cycles of start", failed is not None):
        bench.say(f"cal_fail {failed - started} cycles after start, band {bench.trace[-1].band}")
    if never_locks:
        bench.check("lock is never asserted", not any(sample.lock for sample in bench.trace),
                    f"first at cycle {bench.first(lambda sample: sample.lock)}")
    await bench.run(40)
    value = await status(bench)
    bench.check("status shows cal_fail and no lock",
                value & CAL_FAIL_BIT and not value & LOCK_BIT and status_state(value) == FAILED,
                f"status {value:#04x}")
    bench.check("parked with div_rst asserted", bench.trace[-1].div_rst == 1)


# cases

@case()
async def cold_start_n25(bench):
    """cold start at N = 25, tt band table"""
    expected = {CONTROL: AUTO_BIT, DIVIDER: divider_word(6, 1), BAND: 8, PUMP: 1, STATUS: 0,
                COUNT: 0}
    for address, value in expected.items():
        found = await bench.read(address)
        bench.check(f"register {address} reads {value:#04x} after reset", found == value,
                    f"read {found:#04x}")
    search_start = len(bench.trace) + 2
    started, locked = await lock_from_start(bench, 25)
    trials = trial_bands(bench, search_start)
    bench.check("the search starts in band 8 and halves its steps", trials[:3] in (
        [8, 4, 2], [8, 4, 6], [8, 12, 10], [8, 12, 14]), f"trials {trials}")
    if locked is None:
        return
    await settled(bench)
    value = await status(bench)
    bench.check("status shows lock, no lost, no cal_fail",
                value & LOCK_BIT and not value & (LOST_BIT | CAL_FAIL_BIT | CFG_ERR_BIT)
                and status_state(value) == LOCKED, f"status {value:#04x}")
    count = await bench.read(COUNT)
    bench.check("the count register holds a count within one of W", abs(count - WINDOW) <= 1,
                f"count {count}")


def settle_span(bench, released):
    """Edges from a release of rst_n until settle falls, or None when it stays high."""
    fallen = bench.first(lambda sample: not sample.settle, released)
    return None if fallen is None else fallen - released + 1


@case()
async def settle_after_reset(bench):
    """settle after power-up and after a reset in lock, with start written while settle is high"""
    edges = SETTLE_CYCLES + RESET_SYNC_EDGES
    span = settle_span(bench, 0)
    bench.check(f"settle falls {edges} edges after the power-up reset is released",
                span == edges, f"{span} edges")
    bench.check("settle stays high from the power-up reset until it falls",
                all(sample.settle for sample in bench.trace[:edges - 1]))
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(100)

    # reset in lock: settle rises and lock falls at once
    bench.dut.rst_n.value = 0
    await Timer(1, unit="ns")
    settle, lock = int(bench.dut.settle.value), int(bench.dut.control.lock.value)
    bench.check("settle rises and lock falls as reset is asserted", settle == 1 and lock == 0,
                f"settle {settle}, lock {lock}")
    await bench.reset(3)
    released = len(bench.trace) - RESET_SYNC_EDGES
    bench.check("settle and preset stay high in reset",
                all(sample.settle and sample.preset and not sample.lock
                    for sample in bench.trace[released - 3:released]))

    # start while settle is high: the search waits for it
    await bench.run(10)
    await bench.write(CONTROL, RUN)
    fallen = await bench.run_until(lambda sample: not sample.settle, SETTLE_CYCLES)
    span = settle_span(bench, released)
    if not bench.check(f"settle falls {edges} edges after the second reset is released",
                       span == edges, f"{span} edges"):
        return
    bench.check("the controller idles while settle is high",
                all(sample.state == IDLE for sample in bench.trace[released:fallen + 1]))
    await bench.run(1)
    bench.check("the search starts on the edge after settle falls",
                bench.trace[-1].state == SEARCH, f"state {bench.trace[-1].state}")
    relocked = await bench.run_until(lambda sample: sample.lock, COLD_START_CYCLES)
    if not bench.check("lock follows the search", relocked is not None):
        return
    bench.say(f"settle fell {bench.microseconds(span):.2f} us after the reset, lock "
              f"{bench.microseconds(relocked - released):.1f} us after it")

    # standby and wake keep settle low
    standby_from = len(bench.trace)
    await bench.write(CONTROL, RUN | STANDBY_BIT)
    await bench.run(50)
    await bench.write(CONTROL, RUN)
    back = await bench.run_until(lambda sample: sample.lock, RELOCK_CYCLES)
    bench.check("lock returns after standby", back is not None)
    bench.check("the controller went through standby",
                any(sample.state == STANDBY for sample in bench.trace[standby_from:]))
    bench.check("settle stays low from its fall through lock, standby and wake",
                not any(sample.settle for sample in bench.trace[fallen:]))


@case(corner="ff", modulus=20)
async def n20_ff_table(bench):
    """N = 20 with the ff band table"""
    await bench.write(DIVIDER, divider_word(5, 0))
    started, locked = await lock_from_start(bench, 20)
    if locked is None:
        return
    await settled(bench)
    value = await status(bench)
    bench.check("no cal_fail", not value & CAL_FAIL_BIT, f"status {value:#04x}")


@case(corner="ss", modulus=30)
async def n30_ss_table(bench):
    """N = 30 with the ss band table"""
    await bench.write(DIVIDER, divider_word(7, 2))
    started, locked = await lock_from_start(bench, 30)
    if locked is None:
        return
    await settled(bench)
    value = await status(bench)
    bench.check("no cal_fail", not value & CAL_FAIL_BIT, f"status {value:#04x}")


def top_scale(margin):
    """A band table scale that puts band 15's top at the target / (1 + margin)."""
    return lambda table, loop: (loop.target_hz / (1 + margin)
                                / table.frequency(15, table.vctrl_v[-1]))


def bottom_scale(margin):
    """A band table scale that puts band 0's bottom at the target x (1 + margin)."""
    return lambda table, loop: (loop.target_hz * (1 + margin)
                                / table.frequency(0, table.vctrl_v[0]))


def preset_scale(band, ratio):
    """A band table scale that puts a band at the target x ratio at the preset level."""
    return lambda table, loop: loop.target_hz * ratio / table.frequency(band, loop.preset_v)


@case(scale=top_scale(0.05))
async def target_above_band15(bench):
    """target 5 % above band 15's top"""
    await parks(bench)
    bench.check("the search ends in band 15", bench.trace[-1].band == 15,
                f"band {bench.trace[-1].band}")


@case(scale=bottom_scale(0.05))
async def target_below_band0(bench):
    """target 5 % below band 0's bottom"""
    await parks(bench)
    bench.check("the search ends in band 0", bench.trace[-1].band == 0,
                f"band {bench.trace[-1].band}")


@case(scale=top_scale(0.001))
async def target_just_above_band15(bench):
    """target 0.1 % above band 15's top"""
    await parks(bench, limit=2 * CAL_FAIL_CYCLES, never_locks=False)
    bench.check("one search, no endless retry", searches(bench) == 1,
                f"{searches(bench)} searches")
    locked = bench.first(lambda sample: sample.lock)
    bench.say("lock never asserted" if locked is None else f"lock first asserted at {locked}")



@case()
async def early_losses_are_failed_tries(bench):
    """losses soon after a release: the neighbour is tried once, then cal_fail, with no search"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    released = bench.first(lambda sample: sample.state == ACQUIRE, started)
    await bench.run(20)
    held = bench.trace[-1].band
    first = await force_loss(bench)
    if not bench.check("lock drops on pflag high", first is not None):
        return
    bench.check(f"the first loss falls within {LOCK_TIMEOUT} cycles of the release",
                first - released < LOCK_TIMEOUT, f"{first - released} cycles")
    relocked = await bench.run_until(lambda sample: sample.lock, 2 * LOCK_TIMEOUT + 100)
    neighbour = bench.trace[-1].band
    side = retry_side(bench, started, first, held)
    bench.check("the neighbour on the side of the last count error, or the held band, is tried",
                neighbour == held + side, f"band {neighbour}, held {held}, side {side:+d}")
    if not bench.check("lock returns in the neighbour", relocked is not None):
        return
    retried = bench.first(lambda sample: sample.state == ACQUIRE, first)
    bench.say(f"relocked in band {neighbour}, held {held}, {relocked - retried} cycles "
              "after its release")

    # lose lock again soon after the retry's release
    await bench.run(10)
    second = await force_loss(bench)
    if bench.check("lock drops again on pflag high", second is not None):
        bench.say(f"second loss {second - retried} cycles after the retry's release")
        bench.check(f"the second loss falls within {LOCK_TIMEOUT} cycles of the retry's release",
                    second - retried < LOCK_TIMEOUT, f"{second - retried} cycles")
    failed = await bench.run_until(lambda sample: sample.state == FAILED, 16)
    bench.check("the second failed try parks with cal_fail", failed is not None)
    bench.check("no band search after the first loss", trial_bands(bench, first) == [],
                f"trials {trial_bands(bench, first)[:4]}")
    value = await status(bench)
    bench.check("status shows lost and cal_fail",
                value & LOST_BIT and value & CAL_FAIL_BIT, f"status {value:#04x}")


@case()
async def late_loss_walks_from_held_band(bench):
    """a loss more than 256 cycles after the release starts a new search, not a retry"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    released = bench.first(lambda sample: sample.state == ACQUIRE, started)
    await bench.run(LOCK_TIMEOUT + 20 - (len(bench.trace) - locked))
    held = bench.trace[-1].band
    lost = await force_loss(bench)
    if not bench.check("lock drops on pflag high", lost is not None):
        return
    bench.say(f"lock lost {lost - released} cycles after the release, "
              f"{lost - locked} after the lock")
    relocked = await bench.run_until(lambda sample: sample.lock, 1000)
    trials = trial_bands(bench, lost)
    bench.check("the new search starts in the held band", trials[:1] == [held],
                f"trials {trials[:4]}, held {held}")
    bench.check("lock returns after the new search", relocked is not None)
    value = await status(bench)
    bench.check("status shows lost and no cal_fail",
                value & LOST_BIT and not value & CAL_FAIL_BIT, f"status {value:#04x}")


def retry_side(bench, started, lost, held):
    """+1, -1 or 0: the side of the last count error before a loss, as the retry must read it.

    A count error is a count two or more from W. The loop's own counts since
    the release come first, then the held band's count in the search, and
    with no error the held band is tried again.
    """
    released = bench.first(lambda sample: sample.state == ACQUIRE, started)
    reads = [sample.count for sample in bench.trace[released:lost]
             if sample.done and abs(sample.count - WINDOW) >= 2]
    if not reads:
        reads = [sample.count for sample in bench.trace[started:released]
                 if sample.done and sample.state == SEARCH and sample.band == held][-1:]
    if not reads or abs(reads[-1] - WINDOW) < 2:
        return 0
    return -1 if reads[-1] > WINDOW else 1


async def force_loss(bench):
    """Hold pflag high until lock drops; return the cycle at which it did, or None."""
    bench.pflag_high = lambda cycle: True
    lost = await bench.run_until(lambda sample: not sample.lock, 16)
    bench.pflag_high = None
    return lost


@case()
async def dead_pump_after_search(bench):
    """pump dead from the release after the search"""
    await bench.write(CONTROL, RUN)
    released = await bench.run_until(
        lambda sample: sample.state == SEARCH and not sample.preset, COLD_START_CYCLES)
    if not bench.check("the search releases the loop", released is not None):
        return
    bench.loop.parameters = bench.loop.parameters.with_changes(pump_fault="dead")
    bench.say(f"pump dead from cycle {released}, band {bench.trace[-1].band}")
    failed = await bench.run_until(lambda sample: sample.state == FAILED, CAL_FAIL_CYCLES)
    bench.check(f"cal_fail within {CAL_FAIL_CYCLES} cycles of the release", failed is not None)
    bench.check("lock is never asserted", not any(sample.lock for sample in bench.trace),
                f"first at cycle {bench.first(lambda sample: sample.lock)}")
    value = await status(bench)
    bench.check("status shows cal_fail and no lock",
                value & CAL_FAIL_BIT and not value & LOCK_BIT, f"status {value:#04x}")


@case(pump_fault="reversed")
async def reversed_pump(bench):
    """pump with up and down swapped"""
    await parks(bench)


@case()
async def drift_loss_and_new_search(bench):
    """band table drifting slower until the held band cannot reach the target"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(100)
    held = bench.trace[-1].band
    base = bench.loop.bands
    final = 0.97 * bench.parameters.target_hz / base.frequency(held, base.vctrl_v[-1])
    ramp = 2000
    bench.say(f"table drifts to {final:.3f} of itself over {ramp} cycles from band {held}")
    loss_from = len(bench.trace)
    for index in range(1, ramp + 1):
        bench.loop.bands = base.scaled(1 + (final - 1) * index / ramp)
        await bench.step()
        if not bench.trace[-1].lock:
            break
    lost_at = bench.first(lambda sample: not sample.lock, loss_from)
    if not bench.check("lock is lost once the band runs out of range", lost_at is not None):
        return
    bench.say(f"lock lost at cycle {lost_at}, vctrl {bench.trace[lost_at - 1].vctrl:.3f} V")
    relocked = await bench.run_until(lambda sample: sample.lock, 1000)
    trials = trial_bands(bench, lost_at)
    bench.check("the new search steps up one band at a time from the held band",
                trials[:2] == [held, held + 1], f"trials {trials[:4]}")
    if bench.check("lock returns after the new search", relocked is not None):
        band = bench.trace[-1].band
        bench.say(f"relocked in band {band} at cycle {relocked}")
        bench.check("the new band is faster than the held one", band > held, f"band {band}")
    value = await status(bench)
    bench.check("status keeps the sticky lost bit", value & LOST_BIT, f"status {value:#04x}")
    value = await status(bench)
    bench.check("reading status clears lost", not value & LOST_BIT, f"status {value:#04x}")
    bench.check("no cal_fail", not value & CAL_FAIL_BIT, f"status {value:#04x}")


@case()
async def standby_during_search(bench):
    """standby requested during the search waits until the search ends"""
    await bench.write(CONTROL, RUN)
    await bench.run(30)
    requested = len(bench.trace)
    bench.check("the search is running when standby is requested",
                bench.trace[-1].state == SEARCH, f"state {bench.trace[-1].state}")
    await bench.write(CONTROL, RUN | STANDBY_BIT)
    entered = await bench.run_until(lambda sample: sample.stby, COLD_START_CYCLES)
    if not bench.check("standby is entered after the search", entered is not None):
        return
    search_end = bench.first(lambda sample: sample.state != SEARCH, requested)
    bench.check("standby waits for the search to end",
                search_end is not None and entered > search_end,
                f"search ended at {search_end}, standby at {entered}")
    band, held = bench.trace[-1].band, bench.trace[-1].held
    bench.check("the search picks the band nearest the target at preset",
                bench.nearest_band_ok(band, 25), f"band {band}")
    await bench.run(50)
    bench.check("no preset in standby",
                not any(sample.preset for sample in bench.trace[entered:]))
    droop = droop_limit(bench, len(bench.trace) - entered)
    moved = bench.trace[-1].held - held
    bench.check("held vctrl moves only by leakage", abs(moved) <= droop,
                f"{moved * 1e3:.2f} mV, limit {droop * 1e3:.2f} mV")
    await bench.write(CONTROL, RUN)
    exited = await bench.run_until(lambda sample: not sample.stby, 10)
    locked = await bench.run_until(lambda sample: sample.lock, 400)
    bench.check("lock follows standby exit", locked is not None)
    bench.check("the band is kept", bench.trace[-1].band == band,
                f"band {bench.trace[-1].band}, was {band}")
    if exited is not None and locked is not None:
        bench.say(f"lock {bench.microseconds(locked - exited):.1f} us after standby exit")


@case(leakage_a=STANDBY_LEAKAGE_A)
async def divider_write_in_standby(bench):
    """divider write in standby is refused"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(50)
    await bench.write(CONTROL, RUN | STANDBY_BIT)
    entered = await bench.run_until(lambda sample: sample.stby, 10)
    if not bench.check("standby is entered from lock", entered is not None):
        return
    band, held = bench.trace[-1].band, bench.trace[-1].held
    await bench.run(20)
    await bench.write(DIVIDER, divider_word(6, 2))
    await bench.run(20)
    now = bench.trace[-1]
    bench.check("the divider keeps N = 25", (now.program, now.swallow) == (6, 1),
                f"P {now.program}, S {now.swallow}")
    bench.check("no preset in standby",
                not any(sample.preset for sample in bench.trace[entered:]))
    bench.check("the band is kept in standby", now.band == band, f"band {now.band}, was {band}")
    droop = droop_limit(bench, len(bench.trace) - entered)
    bench.check("held vctrl moves only by leakage", abs(now.held - held) <= droop,
                f"{(now.held - held) * 1e3:.2f} mV, limit {droop * 1e3:.2f} mV")
    value = await status(bench)
    bench.check("status shows cfg_err", value & CFG_ERR_BIT, f"status {value:#04x}")
    found = await bench.read(DIVIDER)
    bench.check("the divider register reads N = 25", found == divider_word(6, 1),
                f"read {found:#04x}")
    await bench.write(CONTROL, RUN)
    exited = await bench.run_until(lambda sample: not sample.stby, 10)
    relocked = await bench.run_until(lambda sample: sample.lock, RELOCK_CYCLES)
    bench.check("lock returns within 4 us of standby exit", relocked is not None)


def droop_limit(bench, cycles):
    """Largest held-level change that leakage allows over some cycles, and 1 mV for the model."""
    parameters = bench.loop.parameters
    seconds = cycles / 25e6
    return parameters.leakage_a * seconds / (parameters.c1_f + parameters.c2_f) + 1e-3


@case()
async def band_write_during_search(bench):
    """band write during the search is refused"""
    await bench.write(CONTROL, RUN)
    await bench.run(40)
    before = bench.trace[-1]
    bench.check("the search is running at the write", before.state == SEARCH,
                f"state {before.state}")
    written = 3 if before.band != 3 else 4
    await bench.write(BAND, written)
    await bench.run(2)
    bench.check("the band stays on the search's trial", bench.trace[-1].band == before.band,
                f"band {bench.trace[-1].band}, trial {before.band}")
    value = await status(bench)
    bench.check("status shows cfg_err", value & CFG_ERR_BIT, f"status {value:#04x}")
    locked = await bench.run_until(lambda sample: sample.lock, COLD_START_CYCLES)
    if bench.check("the search goes on to lock", locked is not None):
        band = bench.trace[-1].band
        bench.check("the search picks the band nearest the target at preset",
                    bench.nearest_band_ok(band, 25), f"band {band}")


@case(corner="ss", leakage_a=STANDBY_LEAKAGE_A)
async def standby_100us_from_lock(bench):
    """100 us of standby from lock with auto band set, ss band table"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(100)
    await bench.write(CONTROL, RUN | STANDBY_BIT)
    entered = await bench.run_until(lambda sample: sample.stby, 10)
    if not bench.check("standby is entered from lock", entered is not None):
        return
    band, level = bench.trace[entered].band, bench.trace[entered - 1].held
    await bench.run(2500 - 2)
    await bench.write(CONTROL, RUN)
    exited = await bench.run_until(lambda sample: not sample.stby, 10)
    if not bench.check("standby is left", exited is not None):
        return
    moved = bench.trace[exited - 1].held - level
    droop = droop_limit(bench, exited - entered)
    bench.say(f"{bench.microseconds(exited - entered):.1f} us of standby, held level moved "
              f"{moved * 1e3:.2f} mV")
    bench.check("held vctrl moves only by leakage", abs(moved) <= droop,
                f"{moved * 1e3:.2f} mV, limit {droop * 1e3:.2f} mV")
    relocked = await bench.run_until(lambda sample: sample.lock, RELOCK_CYCLES)
    if bench.check("lock returns within 4 us of standby exit", relocked is not None):
        bench.say(f"lock {bench.microseconds(relocked - exited):.2f} us after exit")
    after = bench.trace[entered:]
    bench.check("the band is kept", all(sample.band == band for sample in after))
    bench.check("no preset and no search after standby",
                not any(sample.preset or sample.state == SEARCH for sample in after))
    value = await status(bench)
    bench.check("lost stays 0 through standby", not value & LOST_BIT, f"status {value:#04x}")
    bench.check("status shows lock", value & LOCK_BIT, f"status {value:#04x}")


@case(corner="ss", modulus=20)
async def standby_exit_restarts_the_divider(bench):
    """standby exit at the slowest setting, ss table and N = 20: div_rst outlasts the ring's restart"""
    await bench.write(DIVIDER, divider_word(5, 0))
    started, locked = await lock_from_start(bench, 20)
    if locked is None:
        return
    for _ in range(2):
        await bench.run(50)
        await bench.write(CONTROL, RUN | STANDBY_BIT)
        await bench.run_until(lambda sample: sample.stby, 10)
        await bench.run(20)
        await bench.write(CONTROL, RUN)
        exited = await bench.run_until(lambda sample: not sample.stby, 10)
        released = await bench.run_until(lambda sample: not sample.div_rst, 10)
        if not bench.check("div_rst falls after standby exit", None not in (exited, released)):
            return
        cycles = bench.restarts[-1]
        bench.say(f"div_rst held {released - exited} cycles after stby fell, {cycles:.1f} ring "
                  f"cycles after the ring's start at {bench.trace[released - 1].frequency / 1e6:.0f} MHz")
        bench.check(f"at least {RESTART_RING_CYCLES} ring cycles with div_rst high after the restart",
                    cycles >= RESTART_RING_CYCLES, f"{cycles:.1f}")
        first = await bench.run_until(lambda sample: sample.error is not None, 4)
        error = bench.trace[first].error if first is not None else None
        bench.check("the first divided edge lands within 10 ns of the reference",
                    error is not None and abs(error) <= 10e-9,
                    "no edge" if error is None else f"{error * 1e9:.2f} ns")
        relocked = await bench.run_until(lambda sample: sample.lock, RELOCK_CYCLES)
        bench.check("lock returns within 4 us of standby exit", relocked is not None)


@case()
async def standby_exit_after_drift(bench):
    """the band table slows in standby until the held band cannot reach: search from it at exit"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(100)
    await bench.write(CONTROL, RUN | STANDBY_BIT)
    entered = await bench.run_until(lambda sample: sample.stby, 10)
    if not bench.check("standby is entered from lock", entered is not None):
        return
    held = bench.trace[-1].band
    base = bench.loop.bands
    factor = 0.95 * bench.parameters.target_hz / base.frequency(held, base.vctrl_v[-1])
    bench.loop.bands = base.scaled(factor)
    bench.say(f"band table slowed to {factor:.3f} of itself in standby, band {held}")
    await bench.run(100)
    await bench.write(CONTROL, RUN)
    exited = await bench.run_until(lambda sample: not sample.stby, 10)
    if not bench.check("standby is left", exited is not None):
        return
    bench.check(f"no search for {LOCK_TIMEOUT} cycles after exit",
                not any(sample.state == SEARCH
                        for sample in bench.trace[exited:exited + LOCK_TIMEOUT]))
    relocked = await bench.run_until(lambda sample: sample.lock, 1500)
    trials = trial_bands(bench, exited)
    bench.check("the search starts in the held band", trials[:1] == [held],
                f"trials {trials[:4]}, held {held}")
    if bench.check("lock returns after the search", relocked is not None):
        band = bench.trace[-1].band
        bench.say(f"relocked in band {band}, {bench.microseconds(relocked - exited):.1f} us "
                  "after exit")
        bench.check("the new band is faster than the held one", band > held, f"band {band}")
    value = await status(bench)
    bench.check("status shows lock, no lost and no cal_fail",
                value & LOCK_BIT and not value & (LOST_BIT | CAL_FAIL_BIT),
                f"status {value:#04x}")


@case()
async def bad_divider_writes(bench):
    """divider writes with N = 19, S >= P and N = 31 are refused"""
    for program, swallow, reason in ((4, 3, "N = 19"), (3, 3, "S >= P"), (7, 3, "N = 31")):
        await bench.write(DIVIDER, divider_word(program, swallow))
        found = await bench.read(DIVIDER)
        bench.check(f"a write of {reason} keeps N = 25", found == divider_word(6, 1),
                    f"read {found:#04x}")
        value = await status(bench)
        bench.check(f"a write of {reason} sets cfg_err", value & CFG_ERR_BIT,
                    f"status {value:#04x}")
    value = await status(bench)
    bench.check("reading status clears cfg_err", not value & CFG_ERR_BIT, f"status {value:#04x}")
    await bench.write(DIVIDER, divider_word(6, 2))
    found = await bench.read(DIVIDER)
    bench.check("a write of N = 26 is taken", found == divider_word(6, 2), f"read {found:#04x}")
    now = bench.trace[-1]
    bench.check("the divider outputs N = 26", (now.program, now.swallow) == (6, 2),
                f"P {now.program}, S {now.swallow}")
    value = await status(bench)
    bench.check("a good write sets no cfg_err", not value & CFG_ERR_BIT, f"status {value:#04x}")
    started, locked = await lock_from_start(bench, 26)
    if locked is not None:
        await settled(bench)


@case(corner="ff", modulus=20, scale=preset_scale(0, 1.04))
async def end_band_0_below_preset(bench):
    """target 4 % below band 0 at the preset level and inside its range, ff band table"""
    await bench.write(DIVIDER, divider_word(5, 0))
    await end_band(bench, 20, 0, -1)


@case(corner="ss", modulus=30, scale=preset_scale(15, 1 / 1.04))
async def end_band_15_above_preset(bench):
    """target 4 % above band 15 at the preset level and inside its range, ss band table"""
    await bench.write(DIVIDER, divider_word(7, 2))
    await end_band(bench, 30, 15, 1)


async def end_band(bench, modulus, band, side):
    """The search ends in an end band, releases the loop there, and it locks away from preset."""
    started, locked = await lock_from_start(bench, modulus)
    if locked is None:
        return
    now = bench.trace[-1]
    bench.check(f"the loop locks in band {band}", now.band == band, f"band {now.band}")
    away = (now.vctrl - bench.parameters.preset_v) * side
    bench.check("vctrl locks at least 50 mV from preset on the target's side", away >= 0.05,
                f"{away * 1e3:.0f} mV")
    await settled(bench)
    value = await status(bench)
    bench.check("no cal_fail", not value & CAL_FAIL_BIT, f"status {value:#04x}")


@case()
async def lock_rule_pflag_patterns(bench):
    """lock and loss of lock against forced pflag patterns, auto band off"""
    target = bench.parameters.target_hz
    bands = bench.loop.bands
    band = min(range(bands.bands),
               key=lambda index: abs(bands.frequency(index, bench.parameters.preset_v) - target))
    await bench.write(BAND, band)
    written = len(bench.trace)
    bench.pflag_high = lambda cycle: cycle % 20 == 0
    await bench.write(CONTROL, START_BIT)
    await bench.run(400)
    bench.check("pflag high one cycle in 20 never gives lock",
                not any(sample.lock for sample in bench.trace),
                f"lock at cycle {bench.first(lambda sample: sample.lock)}")
    bench.check("without auto band the controller keeps acquiring",
                bench.trace[-1].state == ACQUIRE, f"state {bench.trace[-1].state}")

    bench.pflag_high = None
    locked = await bench.run_until(lambda sample: sample.lock, RELOCK_CYCLES)
    if not bench.check("lock follows once pflag stays low", locked is not None):
        return
    bench.pflag_high = lambda cycle: cycle % 8 < 3
    await bench.run(200)
    bench.check("three high cycles in every eight keep lock",
                all(sample.lock for sample in bench.trace[-200:]))
    bench.pflag_high = lambda cycle: cycle % 8 < 4
    lost = await bench.run_until(lambda sample: not sample.lock, 16)
    bench.check("four high cycles in eight drop lock", lost is not None)
    bench.pflag_high = None
    await bench.run(10)
    value = await status(bench)
    bench.check("status shows lost and no cal_fail",
                value & LOST_BIT and not value & CAL_FAIL_BIT, f"status {value:#04x}")
    bench.check("the band is never changed without auto band",
                all(sample.band == band for sample in bench.trace[written:]))


@case()
async def count_rule_with_pflag_stuck_low(bench):
    """pflag stuck low: the count rule alone drops lock when the band can no longer reach"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(LOCK_TIMEOUT + 20)
    held = bench.trace[-1].band
    bench.pflag_low = True
    base = bench.loop.bands
    factor = 0.92 * bench.parameters.target_hz / base.frequency(held, base.vctrl_v[-1])
    bench.loop.bands = base.scaled(factor)
    stepped = len(bench.trace)
    bench.say(f"pflag held low, band table stepped to {factor:.3f} of itself")
    lost = await bench.run_until(lambda sample: not sample.lock, 3 * (WINDOW + READ_DELAY + 2))
    if bench.check("a count two or more from W drops lock within three windows",
                   lost is not None):
        bench.say(f"lock dropped {lost - stepped} cycles after the step")
    relocked = await bench.run_until(lambda sample: sample.lock, 1000)
    trials = trial_bands(bench, lost if lost is not None else stepped)
    bench.check("the new search starts in the held band", trials[:1] == [held],
                f"trials {trials[:4]}, held {held}")
    if bench.check("lock returns after the new search", relocked is not None):
        bench.check("the new band is faster than the held one", bench.trace[-1].band > held,
                    f"band {bench.trace[-1].band}")
    value = await status(bench)
    bench.check("status shows lost", value & LOST_BIT, f"status {value:#04x}")
