"""Ring measurement tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from daplaneclock.characterise import ring as characterise_ring
from daplaneclock.measure import MeasurementError
from model import noise as model_noise
from model.parameters import BandTable


# oscillator gain

class CreepingRing:
    """A tuning run whose ring runs at 600 MHz + 400 MHz/V once settled.

    From the start it creeps up by 5 MHz with a 50 ns time constant, and
    after a vctrl step it lags by 2 MHz with a 20 ns one.
    """

    def __init__(self, corner, vctrl, step, folder):
        self.now, self.band, self.vctrl, self.since = 0.0, 8, vctrl, -1.0
        self.reads = []

    def set(self, band=None, vctrl=None):
        if band is not None:
            self.band = band
        if vctrl is not None and vctrl != self.vctrl:
            self.vctrl, self.since = vctrl, self.now

    def advance(self, duration):
        self.now += duration

    def frequency(self, band, vctrl, settle=3e-9):
        self.set(band, vctrl)
        self.advance(settle)
        self.reads.append((band, vctrl, self.now - self.since))
        return (600e6 + 400e6 * (vctrl - 1.0) - 5e6 * np.exp(-self.now / 50e-9)
                - 2e6 * np.exp(-(self.now - self.since) / 20e-9))


def test_settled_gain_reads_the_ring_after_it_has_settled(monkeypatch, tmp_path):
    runs = []

    def start(*arguments):
        runs.append(CreepingRing(*arguments))
        return runs[-1]

    monkeypatch.setattr(characterise_ring.tuning, "TuningRun", start)
    corner = SimpleNamespace(folder=tmp_path)
    gain = characterise_ring.kvco_settled(corner, 3, 1.0)
    print(f"settled gain {gain / 1e6:.2f} MHz/V, reads {runs[0].reads}")
    assert gain == pytest.approx(400e6, rel=0.01)
    (band_low, low, _), (band_high, high, since) = runs[0].reads
    assert (band_low, band_high) == (3, 3) and low < 1.0 < high
    assert since >= characterise_ring.SETTLED_STEP
    with pytest.raises(MeasurementError):
        characterise_ring.kvco_settled(corner, 3, 1.0, delta=0)


def test_band_table_follows_the_band_in_use():
    point = characterise_ring.LockPoint(
        preset_v=0.84, band=6, lock_v=0.85, kvco_hz_per_v=250e6,
        preset_hz=600e6 * 1.05 ** (np.arange(16) - 6) * (622.5 / 600),
        points_v=np.array([0.825, 0.85, 0.875]),
        points_hz=np.array([618.75e6, 625e6, 631.25e6]), rail_v=1.55, rail_a=0.8e-3)
    levels, rows = characterise_ring.band_table_points(point, 1.8)
    table = BandTable(levels, rows)
    assert table.frequency(6, 0.85) == pytest.approx(625e6)
    assert table.frequency(6, 0.84) == pytest.approx(622.5e6)
    assert table.frequency(7, 0.84) == pytest.approx(622.5e6 * 1.05)
    assert table.kvco(6, 0.85) == pytest.approx(250e6)
    assert levels[0] == pytest.approx(0.45) and levels[-1] == pytest.approx(1.35)


# ring sensitivity

def ring_edges(shift_per_c, period=1.6e-9, taps=5):
    """Edge classes of an ideal ring kicked as kick_plan places the kicks.

    Returns the classes, the plan, and each kick's true phase and shift.
    """
    plan = characterise_ring.kick_plan(period)
    offsets = [(tap * 0.4) % 1.0 for tap in range(taps)]
    offsets += [(offset + 0.5) % 1.0 for offset in offsets]
    cycles = np.arange(int(plan.stop / period) + 2)
    phases, shifts, applied = [], [], 0.0
    for time, charge in zip(plan.times, plan.charges):
        phase = ((time - applied) / period) % 1.0
        shift = shift_per_c(phase) * charge
        phases.append(phase)
        shifts.append(shift)
        applied += shift
    classes = []
    for offset in offsets:
        times = (cycles + offset) * period
        moved = times.copy()
        for time, shift in zip(plan.times, shifts):
            moved[times > time] += shift
        classes.append(moved[moved < plan.stop])
    return classes, plan, np.array(phases), np.array(shifts)


def circular_gap(first, second):
    return (np.asarray(first) - np.asarray(second) + 0.5) % 1.0 - 0.5


def sample_isf(phase):
    return 3e3 * np.sin(2 * np.pi * phase) + 0.5e3


def test_isf_recovers_a_known_sensitivity():
    print("ISF of an ideal ring with a known sensitivity")
    classes, plan, phases, shifts = ring_edges(sample_isf)
    found = characterise_ring.isf_from_edges(classes, plan.times, plan.charges)
    assert circular_gap(found.phase, phases) == pytest.approx(np.zeros(40), abs=1e-6)
    assert found.shift_s == pytest.approx(shifts, abs=1e-16)
    assert found.s_per_c == pytest.approx(sample_isf(phases), abs=1.0)
    assert found.frequency_hz == pytest.approx(625e6)


def test_isf_phase_is_counted_from_the_rising_edge():
    classes, plan, phases, _ = ring_edges(sample_isf)
    falling_first = classes[5:] + classes[:5]
    found = characterise_ring.isf_from_edges(falling_first, plan.times, plan.charges)
    assert circular_gap(found.phase, phases - 0.5) == pytest.approx(np.zeros(40), abs=1e-6)


def test_isf_refuses_missing_reference_cycles_and_bad_kicks():
    classes, plan, _, _ = ring_edges(sample_isf)
    late = [edges[edges > plan.times[0] - 3e-9] for edges in classes]
    with pytest.raises(MeasurementError):
        characterise_ring.isf_from_edges(late, plan.times, plan.charges)
    with pytest.raises(MeasurementError):
        characterise_ring.isf_from_edges(classes, plan.times[::-1], plan.charges)
    with pytest.raises(MeasurementError):
        characterise_ring.isf_from_edges(classes, plan.times, np.zeros(plan.times.size))


def test_kick_plan_spreads_over_the_cycle_with_alternate_signs():
    period = 1.6e-9
    plan = characterise_ring.kick_plan(period)
    phases = ((plan.times - plan.times[0]) / period) % 1.0
    assert characterise_ring.widest_gap(phases) < 0.04
    assert np.all(plan.charges[::2] > 0) and np.all(plan.charges[1::2] < 0)
    assert np.min(np.diff(plan.times)) >= (characterise_ring.KICK_SETTLE_CYCLES + 1.5) * period
    assert plan.stop > plan.times[-1]


@pytest.mark.parametrize("error", [-0.01, -0.005, 0.0, 0.003, 0.01])
def test_kick_plan_still_covers_the_cycle_of_a_ring_off_its_planned_period(error):
    """Five offsets out to 1 %; the plan alone does not cover every offset in that span."""
    period = 1.6e-9
    plan = characterise_ring.kick_plan(period)
    phases = ((plan.times - plan.times[0]) / (period * (1 + error))) % 1.0
    assert characterise_ring.widest_gap(phases) < characterise_ring.MAX_PHASE_GAP


def test_kick_plan_covers_the_cycle_within_the_creep_left_after_a_replan():
    """Planned on a measured period, the ring is off it by its creep, well under 0.2 %."""
    period = 1.6e-9
    plan = characterise_ring.kick_plan(period)
    for error in np.linspace(-0.002, 0.002, 81):
        phases = ((plan.times - plan.times[0]) / (period * (1 + error))) % 1.0
        assert characterise_ring.widest_gap(phases) < characterise_ring.MAX_PHASE_GAP


def test_kick_plan_bunches_on_the_target_period_of_a_ring_as_slow_as_at_ss():
    """0.54 % slow, as the kicked ring ran at ss, is why ring_sensitivity plans again."""
    period = 1.6e-9
    plan = characterise_ring.kick_plan(period)
    phases = ((plan.times - plan.times[0]) / (period * 1.0054)) % 1.0
    assert characterise_ring.widest_gap(phases) > characterise_ring.MAX_PHASE_GAP


def test_isf_refuses_kicks_bunched_in_part_of_the_cycle():
    classes, plan, _, _ = ring_edges(sample_isf)
    period = 1.6e-9
    bunched = plan.times[0] + np.arange(plan.times.size) * (4 + 0.005) * period
    with pytest.raises(MeasurementError, match="unsampled"):
        characterise_ring.isf_from_edges(classes, bunched, plan.charges)


def test_bias_phases_crowd_the_switching_edges():
    grid = np.arange(400) / 400
    tap0 = 0.9 + 0.9 * np.clip(4 * np.cos(2 * np.pi * (grid - 0.25)), -1, 1)
    phases = characterise_ring.bias_phases(tap0, 1.8)
    inside = np.count_nonzero((phases > 0.45) & (phases < 0.55))
    assert inside >= 8
    assert np.count_nonzero((phases > 0.1) & (phases < 0.4)) <= 6
    with pytest.raises(MeasurementError):
        characterise_ring.bias_phases(np.full(400, 1.8), 1.8)


def test_tap_levels_of_a_known_wave():
    time = np.linspace(0, 20e-9, 20001)
    taps = [0.9 + 0.9 * np.sin(2 * np.pi * (time / 1e-9 - shift)) for shift in (0, 0.25)]
    levels = characterise_ring.tap_levels(time, taps, 2e-9, 1e-9, [0.0, 0.25], 5)
    assert levels == pytest.approx(np.array([[0.9, 0.0], [1.8, 0.9]]), abs=1e-3)
    with pytest.raises(MeasurementError):
        characterise_ring.tap_levels(time, taps, 2e-9, 1e-9, [0.0], 30)


# ring noise

def test_ring_rows_add_bias_noise_coherently_over_nodes_and_halves():
    print("ring rows: own stage noise in power, bias-line noise coherently")
    phases = np.arange(16) / 16
    sensitivity = characterise_ring.Sensitivity(
        frequency_hz=625e6, phase=(np.arange(40) / 40 + 0.0125) % 1.0,
        s_per_c=np.where(((np.arange(40) / 40 + 0.0125) % 1.0) < 0.5, 2e3, -1e3),
        shift_s=np.zeros(40), origin_s=0.0, period_s=1.6e-9)
    p_side = phases >= 0.5
    devices = characterise_ring.RingDeviceNoise(
        bias_phase=phases, p_side=p_side,
        white={"xbias.xm1": np.full(16, 4e-22), "xoscillator.xring.xnt4": np.full(16, 1e-22)},
        flicker={"xbias.xm1": np.full(16, 1e-16), "xoscillator.xring.xnt4": np.full(16, 3e-17)})
    ring, names = characterise_ring.ring_rows(sensitivity, devices)
    assert names.count("xbias.xm1") == 2 and names.count("xoscillator.xring.xnt4") == 1

    # the bias device, in the model's sum, equals the coherent sum over five nodes
    rows = [index for index, name in enumerate(names) if name == "xbias.xm1"]
    alone = model_noise.RingNoise(
        ring.frequency_hz, ring.isf_phase, ring.isf_s_per_c, phases,
        ring.white_a2_per_hz[rows], ring.flicker_a2[rows], ring.nodes)
    zero = np.zeros(16)
    halves = [np.sqrt(characterise_ring._coefficients(sensitivity, phases, zero,
                                                      np.where(mask, 1e-16, 0.0))[1])
              for mask in (p_side, ~p_side)]
    assert ring.nodes * alone.coefficients()[1] == pytest.approx(25 * sum(halves) ** 2,
                                                                  rel=1e-9)

    # the stage's own device passes unscaled
    row = names.index("xoscillator.xring.xnt4")
    assert ring.flicker_a2[row] == pytest.approx(np.full(16, 3e-17))


def flat_sensitivity(value):
    phase = (np.arange(40) / 40 + 0.0125) % 1.0
    return characterise_ring.Sensitivity(frequency_hz=625e6, phase=phase,
                                         s_per_c=np.full(40, value), shift_s=np.zeros(40),
                                         origin_s=0.0, period_s=1.6e-9)


def test_kvco_through_isf_of_a_flat_sensitivity():
    print("Kvco through the ISF: five nodes, flat sensitivity and gain")
    phases = np.arange(16) / 16
    for value, p_side in ((1e3, np.zeros(16, bool)), (-1e3, np.ones(16, bool))):
        devices = characterise_ring.RingDeviceNoise(phases, p_side, {}, {}, np.full(16, 1e-4))
        kvco = characterise_ring.kvco_through_isf(flat_sensitivity(value), devices)
        assert kvco == pytest.approx(5 * 625e6 * 1e3 * 1e-4, rel=1e-9)
    with pytest.raises(MeasurementError):
        characterise_ring.kvco_through_isf(flat_sensitivity(1e3),
                                           characterise_ring.RingDeviceNoise(phases, p_side,
                                                                             {}, {}))


def test_vctrl_gain_from_input_and_output_spectra():
    columns = {"frequency": np.array([1e3, 1e4]), "onoise_spectrum": np.array([4e-22, 1e-22]),
               "inoise_spectrum": np.array([1e-13, 1e-13])}
    assert characterise_ring.vctrl_gain(columns) == pytest.approx(np.sqrt(4e-9))
    with pytest.raises(MeasurementError):
        characterise_ring.vctrl_gain({"frequency": columns["frequency"],
                                      "onoise_spectrum": columns["onoise_spectrum"]})
    with pytest.raises(MeasurementError):
        characterise_ring.vctrl_gain(dict(columns, inoise_spectrum=np.zeros(2)))
