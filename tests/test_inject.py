"""Bias-line injection bench tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from daplaneclock.benches import inject
from daplaneclock.characterise import ring as characterise_ring
from daplaneclock.measure import MeasurementError
from daplaneclock.ngspice import Corner

CARRIER = 625e6
MODULATION = 5e6
BEGIN, END = inject.window()


def modulated_classes(beta, angle=0.0, creep=2e-3, jitter=0.2e-12, seed=7, taps=5):
    """Edge classes of a ring whose phase moves by beta sin(2 pi fm t + angle).

    The ring also creeps up by creep of its frequency with a 60 ns time
    constant, and every edge carries seeded white jitter.
    """
    rng = np.random.default_rng(seed)
    offsets = [(tap * 0.4) % 1.0 for tap in range(taps)]
    offsets += [(offset + 0.5) % 1.0 for offset in offsets]
    classes = []
    for offset in offsets:
        count = np.arange(int(END * CARRIER * 1.01) + 2) + offset
        times = count / CARRIER
        for _ in range(40):
            phase = (beta * np.sin(2 * np.pi * MODULATION * times + angle)
                     - 2 * np.pi * creep * CARRIER * 60e-9 * np.exp(-times / 60e-9))
            times = (count - phase / (2 * np.pi)) / CARRIER
        times = times + rng.normal(0.0, jitter, times.size)
        classes.append(times[(times >= BEGIN) & (times <= END)])
    return classes


def test_a_known_modulation_gives_its_index_and_phase():
    for beta in (0.05, 0.25):
        found = inject.frequency_modulation(modulated_classes(beta, angle=0.7), MODULATION)
        print(f"beta {beta}: found {found.beta:.5f}, "
              f"phase {np.angle(found.deviation_hz):.4f} rad, "
              f"carrier {found.carrier_hz / 1e6:.2f} MHz, residual {found.residual_s * 1e15:.0f} fs")
        assert found.beta == pytest.approx(beta, rel=0.02)
        assert np.angle(found.deviation_hz) == pytest.approx(0.7, abs=0.02)
        assert found.carrier_hz == pytest.approx(CARRIER, rel=1e-3)
        assert found.sideband_dbc == pytest.approx(20 * np.log10(beta / 2), abs=0.2)


def test_a_doubled_or_inverted_modulation_is_told_apart():
    print("modulation index doubled, and its sign swapped")
    base = inject.frequency_modulation(modulated_classes(0.05), MODULATION)
    doubled = inject.frequency_modulation(modulated_classes(0.1), MODULATION)
    swapped = inject.frequency_modulation(modulated_classes(-0.05), MODULATION)
    assert doubled.beta / base.beta == pytest.approx(2.0, rel=0.02)
    assert doubled.sideband_dbc - base.sideband_dbc == pytest.approx(6.02, abs=0.1)
    assert swapped.beta == pytest.approx(base.beta, rel=0.02)
    assert swapped.deviation_hz / base.deviation_hz == pytest.approx(-1.0, abs=0.03)


def test_a_ring_slowed_by_the_current_reads_a_negative_transfer():
    print("frequency falling as the injected current rises")
    amplitude, gain = 1e-6, 1e12
    # the current A sin(wt) moves the frequency by -gain A sin(wt), and the
    # phase by gain A cos(wt) / fm
    beta = gain * amplitude / MODULATION
    found = inject.frequency_modulation(modulated_classes(beta, angle=np.pi / 2), MODULATION)
    transfer = found.deviation_hz / inject.injected_phasor(amplitude)
    assert transfer.real == pytest.approx(-gain, rel=0.02)
    assert abs(transfer.imag) < 0.02 * gain


def test_a_sideband_needs_a_positive_index():
    assert inject.sideband_dbc(2e-3) == pytest.approx(-60.0)
    for beta in (0.0, -1e-3, np.nan):
        with pytest.raises(MeasurementError):
            inject.sideband_dbc(beta)


def test_missing_or_garbled_edges_are_refused():
    print("missing, doubled, undefined and too few edges, short window")
    classes = modulated_classes(0.05)
    dropped = [np.delete(classes[0], 100)] + classes[1:]
    doubled = [np.sort(np.append(classes[0], classes[0][50] + 1e-12))] + classes[1:]
    undefined = [np.where(np.arange(classes[0].size) == 30, np.nan, classes[0])] + classes[1:]
    short = [edges[edges < BEGIN + 1.5 / MODULATION] for edges in classes]
    for bad in (dropped, doubled, undefined, short, [classes[0][:10]], []):
        with pytest.raises(MeasurementError):
            inject.frequency_modulation(bad, MODULATION)
    with pytest.raises(MeasurementError):
        inject.frequency_modulation(classes, 0.0)


def test_window_holds_whole_periods_after_the_settle():
    begin, end = inject.window()
    assert begin >= 170e-9
    assert (end - begin) * MODULATION == pytest.approx(inject.WINDOW_PERIODS)
    assert inject.WINDOW_PERIODS >= 2
    with pytest.raises(MeasurementError):
        inject.window(start_periods=0.5)


# lock point

class SettlingRing:
    """A tuning run whose band 5 runs at 600 MHz + 150 MHz/V once settled, 10 MHz a band apart.

    After each vctrl step it lags by 1 % of the step's frequency change with a 20 ns
    time constant, and the rail sits at 1.5 V.
    """

    def __init__(self, corner, vctrl, step, folder, vectors=()):
        self.now, self.vctrl, self.since, self.jump = 0.0, vctrl, 0.0, 0.0
        self.reads = []

    def settled(self, band, vctrl):
        return 600e6 + 10e6 * (band - 5) + 150e6 * (vctrl - 1.0)

    def settle_bias(self):
        self.now += 40e-9

    def search(self, target, vctrl):
        return 5

    def lock_level(self, band, target, vctrl):
        return 1.0 + (target - 600e6) / 150e6 + 0.01, target * 1.001

    def frequency(self, band, vctrl, settle=3e-9):
        if vctrl != self.vctrl:
            self.jump = self.settled(band, vctrl) - self.settled(band, self.vctrl)
            self.vctrl, self.since = vctrl, self.now
        self.now += settle
        self.reads.append((band, vctrl, self.now - self.since))
        lag = 0.01 * self.jump * np.exp(-(self.now - self.since) / 20e-9)
        return self.settled(band, vctrl) - lag

    def mean(self, vector, band, vctrl):
        return 1.5


def test_search_point_reads_a_settled_gain_about_the_level(monkeypatch, tmp_path):
    runs = []

    def start(*arguments, **keywords):
        runs.append(SettlingRing(*arguments, **keywords))
        return runs[-1]

    monkeypatch.setattr(characterise_ring.tuning, "TuningRun", start)
    point = characterise_ring.search_point(SimpleNamespace(folder=tmp_path), 0.9, 625e6)
    print(f"search point {point}, reads {runs[0].reads}")
    assert point.band == 5 and point.rail_v == pytest.approx(1.5)
    assert point.kvco_hz_per_v == pytest.approx(150e6, rel=1e-3)
    assert point.lock_v == pytest.approx(1.0 + 25 / 150, abs=1e-4)
    assert all(since >= 0.999 * characterise_ring.SETTLED_STEP for _, _, since in runs[0].reads)


# prediction through the ISF

def flat_sensitivity(value):
    phase = (np.arange(40) / 40 + 0.0125) % 1.0
    return characterise_ring.Sensitivity(frequency_hz=CARRIER, phase=phase,
                                         s_per_c=np.full(40, value), shift_s=np.zeros(40),
                                         origin_s=0.0, period_s=1 / CARRIER)


def test_prediction_of_a_flat_sensitivity_and_gain():
    print("deviation per ampere through the ISF: five nodes, flat sensitivity and gain")
    phases = np.arange(16) / 16
    p_side = np.zeros(16, bool)
    gain = np.full(16, -0.02 + 0.01j)
    size = characterise_ring.gain_through_isf(flat_sensitivity(2e3), phases, p_side, gain)
    assert size == pytest.approx(5 * CARRIER * 2e3 * abs(gain[0]), rel=1e-6)
    signed = characterise_ring.signed_gain_through_isf(flat_sensitivity(2e3), phases, gain)
    assert signed == pytest.approx(-5 * CARRIER * 2e3 * gain[0], rel=1e-6)


def test_halves_of_opposite_sign_add_in_the_model_and_cancel_in_the_phasor():
    print("an ISF and a gain that change sign between the halves")
    phases = np.arange(256) / 256 + 1 / 512
    p_side = phases < 0.5
    sensitivity = characterise_ring.Sensitivity(
        frequency_hz=CARRIER, phase=phases, s_per_c=np.where(p_side, -1e3, 1e3),
        shift_s=np.zeros(256), origin_s=0.0, period_s=1 / CARRIER)
    both_faster = np.where(p_side, 0.01, -0.01)
    size = characterise_ring.gain_through_isf(sensitivity, phases, p_side, both_faster)
    signed = characterise_ring.signed_gain_through_isf(sensitivity, phases, both_faster)
    assert size == pytest.approx(5 * CARRIER * 1e3 * 0.01, rel=0.02)
    assert signed.real == pytest.approx(size, rel=0.02)
    opposed = np.full(256, 0.01)
    cancelled = characterise_ring.signed_gain_through_isf(sensitivity, phases, opposed)
    assert abs(cancelled) < 0.05 * size


def gain_log(count):
    lines = []
    for index in range(count):
        lines += [f"p_{index}_a = {-1e-4 if index % 2 else -2e-4:e}",
                  f"n_{index}_a = {1.5e-4:e}",
                  f"vctrl_{index}_re = {2e-4 * (index + 1):e}", f"vctrl_{index}_im = 0",
                  f"inject_{index}_re = {-0.01:e}", f"inject_{index}_im = {0.002:e}"]
    return "\n".join(lines) + "\n"


def test_gains_are_read_from_the_log():
    phases = np.arange(4) / 4
    gains = characterise_ring.gains_from_log(gain_log(4), phases, MODULATION)
    assert list(gains.p_side) == [True, False, True, False]
    assert gains.vctrl == pytest.approx(2e-4 * np.arange(1, 5))
    assert gains.injection == pytest.approx(np.full(4, -0.01 + 0.002j))
    with pytest.raises(Exception):
        characterise_ring.gains_from_log(gain_log(3), phases, MODULATION)
    silent = "\n".join(line if not line.startswith("inject_") else line.split("=")[0] + "= 0"
                       for line in gain_log(4).splitlines())
    with pytest.raises(MeasurementError):
        characterise_ring.gains_from_log(silent, phases, MODULATION)


# decks

def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 110\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Corner("ss", 1.71, 110.0, header, netlist, tmp_path, "")


def test_injection_deck_drives_a_sine_into_the_node_after_a_settle(tmp_path):
    text = characterise_ring.ring_injection_deck(fake_corner(tmp_path), 5, 0.9, inject.NODE,
                                                 4e-7, MODULATION, 16e-12, END)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith(("Iinject", "Vsettle", ".tran"))))
    assert f"Iinject 0 {inject.NODE} SIN(0 4.000000e-07 5e+06 0 0)" in lines
    settle = next(line for line in lines if line.startswith("Vsettle"))
    assert settle.startswith("Vsettle settle_source 0 PWL(0 1.71 2e-08 1.71")
    assert ".option klu" in lines and not any("bypass=1" in line for line in lines)
    assert any(line.startswith(".tran 1.6e-11 6e-07") for line in lines)


def test_gain_deck_reads_both_inputs_at_each_bias_point(tmp_path):
    points = [[0.0, 1.71, 0.0, 1.71, 0.9], [0.9, 1.71, 0.0, 1.71, 0.0]]
    text = characterise_ring.ring_gain_deck(fake_corner(tmp_path), 5, 0.9, points, inject.NODE,
                                            MODULATION, rail=1.5)
    lines = text.splitlines()
    assert f"Iinject 0 {inject.NODE} DC 0 AC 0" in lines
    assert "Vrail vring vss DC 1.5" in text
    assert lines.count("ac lin 1 1000 1000") == 2 and lines.count("ac lin 1 5e+06 5e+06") == 2
    assert lines.count("alter @iinject[acmag] = 1") == 2
    assert lines.count("alter @vctrl[acmag] = 1") == 2
    assert "print inject_1_re inject_1_im" in lines and "print p_1_a n_1_a" in lines
    assert "Vsettle settle_source 0 0" in lines
