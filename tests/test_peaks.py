# ------------------------------------------------------------------------------
# test_peaks.py: peak and worst-spur picks with two unequal peaks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from blucaldac.linearity import linearity, peak
from blucaldac.spectrum import sfdr

N, K = 4096, 401


@pytest.mark.parametrize("first, second", [(0.7, -0.4), (0.4, -0.7), (-0.7, 0.4), (-0.4, 0.7)])
def test_peak_takes_the_larger_magnitude_in_either_order(first, second):
    v = np.zeros(100)
    v[20], v[60] = first, second
    top, code = peak(v)
    assert top == pytest.approx(max(abs(first), abs(second)))
    assert code == (20 if abs(first) > abs(second) else 60)


def ramp_with_two_bends(a_code, a_lsb, b_code, b_lsb):
    """Ideal ramp of 1 uA a code, with code a_code raised by a_lsb and
    b_code by b_lsb (endpoint codes untouched)."""
    d = np.arange(1024) * 1e-6
    d[a_code] += a_lsb * 1e-6
    d[b_code] += b_lsb * 1e-6
    return d


@pytest.mark.parametrize("a, b", [(0.6, -0.3), (0.3, -0.6)])
def test_inl_and_dnl_peaks_in_either_order(a, b):
    lin = linearity(ramp_with_two_bends(300, a, 700, b))
    big_code = 300 if abs(a) > abs(b) else 700
    assert lin.inl_lsb == pytest.approx(max(abs(a), abs(b)), abs=1e-9)
    assert lin.inl_code == big_code
    # a bent code moves the step into it and the step out of it
    assert lin.dnl_lsb == pytest.approx(max(abs(a), abs(b)), abs=1e-9)
    assert lin.dnl_code in (big_code, big_code + 1)


def tone(h3_dbc, spur_bin, spur_dbc):
    n = np.arange(N)
    x = np.sin(2 * np.pi * K * n / N)
    x += 10 ** (h3_dbc / 20) * np.sin(2 * np.pi * 3 * K * n / N)
    x += 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_bin * n / N)
    return x


@pytest.mark.parametrize("h3, spur, worst", [(-62.0, -70.0, "h3"), (-70.0, -62.0, "spur")])
def test_worst_spur_in_either_order(h3, spur, worst):
    r = sfdr(tone(h3, 1000, spur), K)
    assert r.worst.name == worst
    assert r.sfdr_dbc == pytest.approx(-max(h3, spur), abs=0.05)
    assert r.spur.bin == 1000
