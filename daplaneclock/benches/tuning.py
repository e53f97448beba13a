"""Band search and lock level in one oscillator transient"""

import numpy as np

from .. import decks, measure, shared
from ..measure import MeasurementError
from .common import search_band

# Bypass leaves a device unevaluated while its terminals move less than the
# tolerances, and the small errors it leaves in the bias nodes gave the ring
# about 1 ps of period wander over tens of cycles. Turning it off removes the
# wander for about a tenth more CPU time.
EXACT_OPTIONS = ".option bypass=0"

START_BAND = 8
BAND_SETTLE = 3e-9
# A step of more than four bands moves the ring's load on its rail enough that
# the ring supply takes about 200 ns to settle; smaller steps settle within a
# few cycles to 0.2 % of the final frequency.
SMALL_STEP = 4
LARGE_STEP_SETTLE = 200e-9
# a vctrl step of more than this moves the ring's load as much, as the lock
# level's secant steps do
SMALL_VCTRL_STEP = 50e-3
WINDOW_STRETCH = 5e-9
WINDOW_EDGES = 8
WINDOW_STRETCHES = 8
SETTLE_STRETCH = 10e-9
SETTLE_TOLERANCE = 0.003
SETTLE_STRETCHES = 30
# a band below about 400 MHz leaves fewer edges than this in one stretch
SETTLE_EDGES = 5
SETTLE_LENGTHENINGS = 3
LEVEL_TOLERANCE = 0.003
LEVEL_TRIES = 4
# first guess of a band's gain, used only to place the second point of the secant
GAIN_GUESS = 200e6
LEVEL_STEP_LIMIT = 0.2
COMPLIANCE_MARGIN = 0.45
MINIMUM_STEPS_PER_CYCLE = 50
LONGEST = 3e-6
# a run that the ring outran starts again at a fiftieth of the cycle it ran,
# less this share, and at most this many times
FINER_MARGIN = 1.1
FINER_TRIES = 3


class FastRing(MeasurementError):
    """The ring ran faster than the run's step allows; frequency is what it ran at."""

    def __init__(self, frequency):
        super().__init__(f"the ring ran at {frequency / 1e6:.0f} MHz, faster than "
                         f"{MINIMUM_STEPS_PER_CYCLE} steps a cycle of the tuning run")
        self.frequency = frequency


def oscillator_lines(vdd, prescaler=False):
    """Bias, oscillator with its five spines, and the load on the divider feed."""
    lines = decks.settle_source(vdd) + [f"Ikick xoscillator.tap0 0 PULSE(0 {decks.KICK_AMPS:g} 0.2n 50p 50p 200p 1)",
             decks.bias_instance(), decks.diode_load("pumpdiode", "ipump"),
             decks.oscillator_instance()]
    if prescaler:
        # The counters hang on the prescaler's output, not on dclk, so the
        # prescaler alone is the feed's true load; it divides by 4 as it does
        # for all but S of every P cycles.
        lines += ["Vmc mc_source 0 0", f"Rmc mc_source mc {decks.CODE_OHM}",
                  "Vrst rst_source 0 0", f"Rrst rst_source div_rst {decks.CODE_OHM}",
                  "Xprescaler vdd 0 dclk mc div_rst prescaled prescaler"]
        lines += decks._load_inverter("prescaledload", "prescaled")
    else:
        lines += ["Xprescalerload vdd 0 dclk feed_dummy"]
    for phase in range(5):
        lines.append(f"Cspine{phase} ph{phase} 0 {decks.SPINE_FARAD:g}")
    return lines


def tuning_deck(corner, vctrl, step, vectors, prescaler=False, vdd=None, temp=None, rail=None,
                sense_rail=False):
    """The oscillator with band codes and vctrl from bench sources, for a run in stretches.

    rail and sense_rail are as in decks.netlist.
    """
    vdd = corner.vdd if vdd is None else vdd
    lines = [f"* daplaneclock band search and lock level, vctrl {vctrl:.4f} V",
             decks.netlist(corner, vdd, temp=temp, rail=rail, sense_rail=sense_rail),
             EXACT_OPTIONS, "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl_source 0 {vctrl:g}", f"Rctrl vctrl_source vctrl {decks.SOURCE_OHM}"]
    lines += decks._code_sources("band", START_BAND, 4, vdd)
    lines += ["Vstby stby_source 0 0", f"Rstby stby_source stby {decks.CODE_OHM}"]
    lines += oscillator_lines(vdd, prescaler)
    lines += decks._transient(step, LONGEST, None, " ".join(vectors))
    return "\n".join(lines) + "\n"


class TuningRun:
    """One transient of the oscillator whose band and vctrl are stepped between stretches.

    The bias settles once at the start and each later setting needs only a
    few ring cycles, so a search costs a fraction of a sweep that starts the
    bias again for every band.
    """

    def __init__(self, corner, vctrl, step, folder, vectors=("v(ph0)",), prescaler=False,
                 vdd=None, temp=None, rail=None, sense_rail=False):
        if "v(ph0)" not in vectors:
            raise ValueError("a tuning run must keep v(ph0)")
        self.corner = corner
        self.vdd = corner.vdd if vdd is None else vdd
        self.vectors = ["time"] + list(vectors)
        self._deck = lambda fine: tuning_deck(corner, vctrl, fine, vectors, prescaler, self.vdd,
                                              temp, rail, sense_rail)
        self._start = vctrl
        self.step = step
        self.transient = shared.Transient(self._deck(step), folder, "tuning")
        self._clear()

    def _clear(self):
        self.now = 0.0
        self.band = START_BAND
        self.vctrl = self._start
        self.found = {}
        self.windows = {}

    def restart(self, step):
        """The same deck from its operating point again, at another step; all readings are dropped."""
        self.step = step
        self.transient.load(self._deck(step))
        self._clear()

    def table(self):
        return self.transient.table(self.vectors)

    def advance(self, duration):
        self.now += duration
        if self.now > LONGEST:
            raise MeasurementError("the tuning run reached its longest time")
        self.transient.run_to(self.now)

    def edges(self, begin, end, node="v(ph0)", edge="rise"):
        wave = self.transient.table(["time", node])
        times = measure.crossings(wave["time"], wave[node], self.vdd / 2, edge)
        return times[(times > begin) & (times <= end)]

    def _check_step(self, frequency):
        if frequency * self.step * MINIMUM_STEPS_PER_CYCLE > 1:
            raise FastRing(frequency)
        return frequency

    def settle_bias(self):
        """Run until two stretches in a row agree in frequency; return the last one's.

        The stretches begin once settle has fallen, so that the ring supply's
        rail is compared at its running level and not at its settle preset.
        """
        if self.now < decks.SETTLE_FALL:
            self.advance(decks.SETTLE_FALL - self.now)
        before = None
        for _ in range(SETTLE_STRETCHES):
            begin = self.now
            self.advance(SETTLE_STRETCH)

            # lengthen a stretch that a slow band leaves short of edges
            for _ in range(SETTLE_LENGTHENINGS):
                if self.edges(begin, self.now).size >= SETTLE_EDGES:
                    break
                self.advance(SETTLE_STRETCH)
            frequency = self._check_step(measure.frequency(self.edges(begin, self.now)))
            if before is not None and abs(frequency - before) <= SETTLE_TOLERANCE * before:
                return frequency
            before = frequency
        raise MeasurementError(f"the bias had not settled after {SETTLE_STRETCHES} stretches")

    def set(self, band=None, vctrl=None):
        """Step the band code or the vctrl source; the run goes on from the new setting."""
        vdd = self.vdd
        if band is not None and band != self.band:
            if not 0 <= band <= 15:
                raise ValueError(f"band {band} is outside 0 to 15")
            for index, bit in enumerate(decks.bits(band, 4)):
                self.transient.command(f"alter vband{index} dc={vdd if bit else 0:g}")
            self.band = band
        if vctrl is not None and vctrl != self.vctrl:
            self.transient.command(f"alter vctrl dc={vctrl:.6g}")
            self.vctrl = vctrl

    def frequency(self, band, vctrl, settle=BAND_SETTLE):
        """Settled frequency of ph0 in a band at a vctrl level, measured once.

        The window opens settle after the band and vctrl are set.
        """
        key = (band, vctrl)
        if key not in self.found:
            if abs(band - self.band) > SMALL_STEP or abs(vctrl - self.vctrl) > SMALL_VCTRL_STEP:
                settle = max(settle, LARGE_STEP_SETTLE)
            self.set(band, vctrl)
            self.advance(settle)
            begin = self.now
            for _ in range(WINDOW_STRETCHES):
                self.advance(WINDOW_STRETCH)
                edges = self.edges(begin, self.now)
                if edges.size >= WINDOW_EDGES:
                    break
            self.found[key] = self._check_step(measure.settled_frequency(edges))
            self.windows[key] = (begin, self.now)
        return self.found[key]

    def mean(self, vector, band, vctrl):
        """Mean of a kept vector over the window in which a band's frequency was measured."""
        self.frequency(band, vctrl)
        begin, end = self.windows[(band, vctrl)]
        wave = self.transient.table(["time", vector])
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"no samples of {vector} in band {band}'s window")
        return float(np.trapezoid(wave[vector][inside], wave["time"][inside])
                     / (wave["time"][inside][-1] - wave["time"][inside][0]))

    def search(self, target, vctrl):
        """The band that the controller's search picks for the target at vctrl."""
        band, _ = search_band(lambda code: self.frequency(code, vctrl), target)
        return band

    def lock_level(self, band, target, vctrl):
        """vctrl at which the band runs at the target, by the secant method from vctrl.

        Returns the level and the frequency measured there.
        """
        low, high = COMPLIANCE_MARGIN, self.vdd - COMPLIANCE_MARGIN
        level = vctrl

        # start from a settled reading, because the search may have read this band
        # a few ns after a small band step, while the rail still moved
        self.set(band, level)
        found = self.settle_bias()
        self.found[(band, level)] = found
        gain = GAIN_GUESS
        for _ in range(LEVEL_TRIES):
            if abs(found - target) <= LEVEL_TOLERANCE * target:
                return level, found
            move = float(np.clip((target - found) / gain, -LEVEL_STEP_LIMIT, LEVEL_STEP_LIMIT))
            before, level = level, float(np.clip(level + move, low, high))
            if level == before:
                break
            previous, found = found, self.frequency(band, level)
            gain = (found - previous) / (level - before)
            if gain <= 0:
                raise MeasurementError(f"band {band} does not rise with vctrl near {level:.3f} V")
        if abs(found - target) <= LEVEL_TOLERANCE * target:
            return level, found
        raise MeasurementError(f"band {band} reached {found / 1e6:.1f} MHz at vctrl "
                               f"{level:.3f} V, not {target / 1e6:.1f} MHz")


def at_fine_step(run, procedure):
    """procedure(run), begun again on a finer step each time the ring outruns the run's step.

    The step's guess comes before the ring has run; at a fast corner the top
    bands can outrun it, and every figure must come from at least
    MINIMUM_STEPS_PER_CYCLE steps a cycle, so the run starts again from its
    operating point at a fiftieth of the cycle it reached, less a tenth.
    """
    for _ in range(FINER_TRIES):
        try:
            return procedure(run)
        except FastRing as error:
            step = 1 / (FINER_MARGIN * MINIMUM_STEPS_PER_CYCLE * error.frequency)
            print(f"# {error}; again at a {step * 1e12:.2f} ps step", flush=True)
            run.restart(step)
    return procedure(run)
