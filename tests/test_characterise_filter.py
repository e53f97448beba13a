"""Filter measurement tests"""

import numpy as np
import pytest

from daplaneclock.characterise import filter as characterise_filter
from daplaneclock.measure import MeasurementError

R_OHM, C1_F, C2_F = 16.4e3, 44.2e-12, 2.36e-12


def filter_admittance(r=R_OHM, c1=C1_F, c2=C2_F, points=41):
    frequency = np.geomspace(10e3, 100e6, points)
    omega = 2 * np.pi * frequency
    return frequency, 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def test_filter_fit_recovers_r_c1_c2():
    print("filter fit of a known admittance")
    values = characterise_filter.fit_filter(*filter_admittance())
    assert values.r_ohm == pytest.approx(R_OHM, rel=1e-4)
    assert values.c1_f == pytest.approx(C1_F, rel=1e-4)
    assert values.c2_f == pytest.approx(C2_F, rel=1e-4)
    assert values.worst_fit < 1e-4


def test_filter_fit_tells_c1_from_c2_and_follows_r():
    values = characterise_filter.fit_filter(*filter_admittance(r=2 * R_OHM, c1=C2_F * 20,
                                                               c2=C1_F / 20))
    assert values.r_ohm == pytest.approx(2 * R_OHM, rel=1e-4)
    assert values.c1_f == pytest.approx(C2_F * 20, rel=1e-4)
    assert values.c2_f == pytest.approx(C1_F / 20, rel=1e-4)


def test_filter_fit_refuses_a_bare_capacitor_and_garbled_sweeps():
    frequency, _ = filter_admittance()
    with pytest.raises(MeasurementError):
        characterise_filter.fit_filter(frequency, 2j * np.pi * frequency * 40e-12)
    _, admittance = filter_admittance()
    admittance[5] = np.nan
    with pytest.raises(MeasurementError):
        characterise_filter.fit_filter(frequency, admittance)
    with pytest.raises(MeasurementError):
        characterise_filter.fit_filter(frequency[:3], admittance[:3])


def test_filter_fit_reports_a_misfit():
    frequency, admittance = filter_admittance()
    admittance = admittance * (1 + 0.1 * (frequency > 1e6))
    worst = characterise_filter.fit_filter(frequency, admittance).worst_fit
    assert worst > characterise_filter.FIT_TOLERANCE
