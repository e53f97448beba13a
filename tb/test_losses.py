"""Loss of lock cases"""

import math

from harness import (ACQUIRE, CAL_FAIL_BIT, CONTROL, DIVIDER, FAILED, LOCK_TIMEOUT,
                     STANDBY_BIT, START_BIT, divider_word)
from test_controller import (RUN, case, force_loss, lock_from_start, preset_scale, searches,
                             status, top_scale, trial_bands)

RELOCK_LIMIT = 1500
T8_LIMIT = 6000


# shared steps

def release_before(bench, cycle):
    """The last release (entry to ACQUIRE) at or before a cycle."""
    for sample in reversed(bench.trace[:cycle + 1]):
        if sample.state == ACQUIRE and bench.trace[sample.cycle - 1].state != ACQUIRE:
            return sample.cycle
    return None


async def wait_past_release_window(bench, locked):
    """Run on until a loss would fall just past 256 cycles of the release but soon after the lock."""
    released = release_before(bench, locked)
    target = max(released + LOCK_TIMEOUT + 10, locked + 20)
    await bench.run(max(target - len(bench.trace), 0))
    return released


async def supply_step(bench, size):
    """Slow every band by size at once and keep it; return the cycle lock drops, or None."""
    bench.loop.bands = bench.loop.bands.scaled(1 - size)
    return await bench.run_until(lambda sample: not sample.lock, 64)


async def disturb(bench, kind):
    if kind == "glitch":
        return await force_loss(bench)
    return await supply_step(bench, kind)


async def recovers(bench, lost, modulus):
    """Check that lock returns without cal_fail after a loss, and say how."""
    relocked = await bench.run_until(lambda sample: sample.lock or sample.state == FAILED,
                                     RELOCK_LIMIT)
    now = bench.trace[-1]
    path = "search" if trial_bands(bench, lost) else "neighbour retry or plain relock"
    bench.say(f"after the loss at {lost}: state {now.state}, band {now.band}, "
              f"vctrl {now.vctrl:.3f} V, by {path}")
    bench.check("lock returns after the disturbance", relocked is not None and now.lock,
                f"state {now.state}")
    bench.check("no cal_fail after the disturbance", now.state != FAILED)
    if now.lock:
        bench.check("the relock is in the band nearest the target at preset",
                    bench.nearest_band_ok(now.band, modulus), f"band {now.band}")
    return now.lock


async def early_loss(bench, modulus, kind):
    started, locked = await lock_from_start(bench, modulus)
    if locked is None:
        return None
    released = await wait_past_release_window(bench, locked)
    lost = await disturb(bench, kind)
    if not bench.check("the disturbance drops lock", lost is not None):
        return None
    bench.say(f"lock at {locked - released} cycles after the release, lost "
              f"{lost - released} after the release and {lost - locked} after the lock")
    bench.check("the loss is past the release window and inside the lock window",
                lost - released > LOCK_TIMEOUT and lost - locked < LOCK_TIMEOUT,
                f"{lost - released} and {lost - locked} cycles")
    return lost


# end band, one disturbance

@case(corner="ss", modulus=30, scale=preset_scale(15, 1 / 1.04))
async def end_band_15_glitch(bench):
    """reference glitch soon after lock in band 15, ss table, N = 30"""
    await bench.write(DIVIDER, divider_word(7, 2))
    lost = await early_loss(bench, 30, "glitch")
    if lost is not None:
        await recovers(bench, lost, 30)


@case(corner="ss", modulus=30, scale=preset_scale(15, 1 / 1.04))
async def end_band_15_supply_step(bench):
    """2 % slower ring after a supply step soon after lock in band 15, ss table, N = 30"""
    await bench.write(DIVIDER, divider_word(7, 2))
    lost = await early_loss(bench, 30, 0.02)
    if lost is not None:
        await recovers(bench, lost, 30)


@case(corner="ff", modulus=20, scale=preset_scale(0, 1.04))
async def end_band_0_glitch(bench):
    """reference glitch soon after lock in band 0, ff table, N = 20"""
    await bench.write(DIVIDER, divider_word(5, 0))
    lost = await early_loss(bench, 20, "glitch")
    if lost is not None:
        await recovers(bench, lost, 20)


# interior band, one and two disturbances

@case()
async def interior_one_glitch(bench):
    """reference glitch soon after lock in an interior band, tt table"""
    lost = await early_loss(bench, 25, "glitch")
    if lost is not None:
        await recovers(bench, lost, 25)


@case()
async def interior_one_supply_step(bench):
    """2 % slower ring after a supply step soon after lock, tt table"""
    lost = await early_loss(bench, 25, 0.02)
    if lost is not None:
        await recovers(bench, lost, 25)


@case()
async def interior_two_glitches(bench):
    """two reference glitches, the second 20 cycles after the relock, tt table"""
    lost = await early_loss(bench, 25, "glitch")
    if lost is None:
        return
    relocked = await bench.run_until(lambda sample: sample.lock, RELOCK_LIMIT)
    if not bench.check("lock returns after the first glitch", relocked is not None):
        return
    await bench.run(20)
    second = await force_loss(bench)
    if bench.check("the second glitch drops lock", second is not None):
        await recovers(bench, second, 25)


# target just above band 15

def lock_episodes(bench):
    """Each lock of the trace as (cycles after its release, cycles held or None)."""
    episodes = []
    for before, now in zip(bench.trace, bench.trace[1:]):
        if now.lock and not before.lock:
            episodes.append([now.cycle, now.cycle - release_before(bench, now.cycle), None])
        if before.lock and not now.lock:
            episodes[-1][2] = now.cycle - episodes[-1][0]
    return [(late, held) for _, late, held in episodes]


def t8_case(margin):
    async def body(bench):
        await bench.write(CONTROL, RUN)
        if margin > 0:
            await bench.run_until(lambda sample: sample.state == FAILED, T8_LIMIT)
        else:
            await bench.run(T8_LIMIT // 2)
        episodes = lock_episodes(bench)
        failed = bench.first(lambda sample: sample.state == FAILED)
        bench.say(f"margin {margin * 100:+.2f} %: {searches(bench)} searches, locks "
                  f"(cycles after release, cycles held) {episodes}, "
                  f"cal_fail at {failed}")
        if margin > 0:
            bench.check(f"cal_fail within {T8_LIMIT} cycles", failed is not None)
        else:
            bench.check("lock holds at the end", bench.trace[-1].lock)
        bench.check("at most two searches", searches(bench) <= 2, f"{searches(bench)}")

    name = f"t8_margin_{margin * 100:.2f}pct".replace(".", "p").replace("-", "minus")
    body.__name__ = body.__qualname__ = name
    body.__doc__ = f"target {margin * 100:+.2f} % above band 15's top"
    return case(scale=top_scale(margin))(body)


t8_below_200 = t8_case(-0.02)
t8_below_100 = t8_case(-0.01)
t8_below_50 = t8_case(-0.005)
t8_below_45 = t8_case(-0.0045)
t8_below_40 = t8_case(-0.004)
t8_below_35 = t8_case(-0.0035)
t8_below_30 = t8_case(-0.003)
t8_below_25 = t8_case(-0.0025)
t8_below_20 = t8_case(-0.002)
t8_0 = t8_case(0.0)
t8_1 = t8_case(0.0001)
t8_2 = t8_case(0.0002)
t8_5 = t8_case(0.0005)
t8_10 = t8_case(0.001)
t8_20 = t8_case(0.002)
t8_50 = t8_case(0.005)


def wandering_case(centre, amplitude, period):
    async def body(bench):
        base = bench.loop.bands
        await bench.write(CONTROL, RUN)
        for index in range(T8_LIMIT):
            bench.loop.bands = base.scaled(1 + amplitude * math.sin(2 * math.pi * index / period))
            await bench.step()
            if bench.trace[-1].state == FAILED:
                break
        episodes = lock_episodes(bench)
        failed = bench.first(lambda sample: sample.state == FAILED)
        bench.say(f"{searches(bench)} searches, locks (cycles after release, cycles held) "
                  f"{episodes}, cal_fail at {failed}")
        bench.check("at most two searches", searches(bench) <= 2, f"{searches(bench)}")

    body.__name__ = body.__qualname__ = (
        f"t8_wander_{centre * 100:.2f}pct_{amplitude * 100:.2f}pct_{period}"
        .replace(".", "p").replace("-", "minus"))
    body.__doc__ = (f"band 15's top {-centre * 100:.2f} % above the target, wandering "
                    f"{amplitude * 100:.2f} % either side with a period of {period} cycles")
    return case(scale=top_scale(centre))(body)


t8_wander_top = wandering_case(0.0, 0.003, 400)
t8_wander_inside = wandering_case(-0.005, 0.003, 800)
t8_wander_deep = wandering_case(-0.01, 0.006, 800)
t8_wander_across = wandering_case(-0.01, 0.012, 800)
t8_wander_across_slow = wandering_case(-0.01, 0.012, 2000)


@case(scale=top_scale(-0.005))
async def late_lock_band15_glitch(bench):
    """reference glitch 20 cycles after a late lock, band 15's top 0.5 % above the target"""
    started, locked = await lock_from_start(bench, 25, limit=1000)
    if locked is None:
        return
    released = release_before(bench, locked)
    await bench.run(20)
    lost = await force_loss(bench)
    if not bench.check("the glitch drops lock", lost is not None):
        return
    bench.say(f"lock at {locked - released} cycles after the release, lost "
              f"{lost - released} after the release and {lost - locked} after the lock")
    await recovers(bench, lost, 25)


# standby exit then loss

@case()
async def standby_exit_then_glitch(bench):
    """reference glitch 20 cycles after lock returns from standby, tt table"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(100)
    held = bench.trace[-1].band
    await bench.write(CONTROL, RUN | STANDBY_BIT)
    await bench.run(100)
    await bench.write(CONTROL, RUN)
    relocked = await bench.run_until(lambda sample: sample.lock, 400)
    if not bench.check("lock returns after standby", relocked is not None):
        return
    await bench.run(20)
    lost = await force_loss(bench)
    if not bench.check("the glitch drops lock", lost is not None):
        return
    await recovers(bench, lost, 25)
    trials = trial_bands(bench, lost)
    bench.check("the search starts in the held band", trials[:1] == [held],
                f"trials {trials[:4]}, held {held}")


# auto band off at the loss, set again later

@case()
async def auto_band_set_after_loss(bench):
    """loss with auto band off, held band and its faster neighbour short, then auto band set"""
    started, locked = await lock_from_start(bench, 25)
    if locked is None:
        return
    await bench.run(LOCK_TIMEOUT + 20)
    held = bench.trace[-1].band
    await bench.write(CONTROL, START_BIT)
    base = bench.loop.bands
    factor = bench.parameters.target_hz / (1.02 * base.frequency(held + 1, base.vctrl_v[-1]))
    bench.loop.bands = base.scaled(factor)
    bench.say(f"table stepped to {factor:.3f} of itself, band {held}")
    lost = await bench.run_until(lambda sample: not sample.lock, 200)
    if not bench.check("lock drops", lost is not None):
        return
    await bench.run(300)
    bench.check("no relock in the held band", not bench.trace[-1].lock)
    turned = len(bench.trace)
    await bench.write(CONTROL, RUN)
    await bench.run_until(lambda sample: sample.lock or sample.state == FAILED, RELOCK_LIMIT)
    now = bench.trace[-1]
    trials = trial_bands(bench, turned)
    bench.say(f"auto band set at {turned}: trials {trials[:6]}, state {now.state}, "
              f"band {now.band}")
    bench.check("setting auto band searches from the held band", trials[:1] == [held],
                f"trials {trials[:4]}, held {held}")
    bench.check("lock returns", now.lock, f"state {now.state}")
    value = await status(bench)
    bench.check("no cal_fail", not value & CAL_FAIL_BIT, f"status {value:#04x}")
