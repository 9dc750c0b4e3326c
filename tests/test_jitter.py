import math

import numpy as np
import pytest

from ganfll import jitter
from ganfll.measure import MeasurementError


def test_white_noise_integrates_to_density_times_bandwidth():
    freq = np.linspace(0, 1e6, 1001)
    assert jitter.integrate(freq, np.full_like(freq, 4e-16)) == pytest.approx(4e-10)


def test_integrate_and_dump_has_the_noise_bandwidth_of_half_over_the_window():
    freq = np.linspace(0, 2e10, 2000001)
    total = jitter.integrate(freq, np.ones_like(freq), jitter.integrate_and_dump(50e-9))
    assert total == pytest.approx(1 / (2 * 50e-9), rel=2e-3)


def test_rc_noise_is_kt_over_c():
    # thermal noise of 36 kohm into 2 pF, one-sided, integrates to kT/C
    r, c, temp = 36e3, 2e-12, 300.15
    freq = np.logspace(0, 12, 20001)
    density = 4 * jitter.BOLTZMANN * temp * r / (1 + (2 * math.pi * freq * r * c) ** 2)
    assert jitter.integrate(freq, density) == pytest.approx(jitter.BOLTZMANN * temp / c, rel=1e-3)


def test_loop_jitter_of_a_known_case():
    # 100 uV on a 4 V/us slope moves a 100 ns period by 25 ps, 250 ppm; L = 1 removes it at once
    assert jitter.loop_period_ppm(100e-6, 1.0, -4e6, 100e-9) == pytest.approx(250.0)
    assert jitter.loop_period_ppm(100e-6, 0.5, -4e6, 100e-9) == pytest.approx(125.0 / math.sqrt(0.75))
    with pytest.raises(MeasurementError):
        jitter.loop_period_ppm(100e-6, 2.5, -4e6, 100e-9)


def test_vco_jitter_of_white_noise_over_one_period():
    freq = np.linspace(0, 2e10, 2000001)
    v2 = jitter.integrate(freq, np.full_like(freq, 1e-14), jitter.integrate_and_dump(100e-9))
    base = jitter.vco_period_ppm(v2, 36e6, 10e6)
    assert base == pytest.approx(1e6 * 3.6 * math.sqrt(1e-14 * 5e6), rel=2e-3)
    assert jitter.vco_period_ppm(4 * v2, 36e6, 10e6) == pytest.approx(2 * base)
    assert jitter.vco_period_ppm(v2, 72e6, 10e6) == pytest.approx(2 * base)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasurementError):
        jitter.integrate([1.0, 1.0], [1e-16, 1e-16])
    with pytest.raises(MeasurementError):
        jitter.integrate([1.0, 2.0], [1e-16, float("nan")])
