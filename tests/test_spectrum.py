# ------------------------------------------------------------------------------
# test_spectrum.py: SFDR on sines with known harmonics
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from blucaldac.results import read_wrdata
from blucaldac.spectrum import fold, sfdr

N, K = 4096, 401
# as make_cases.py writes them
H3_DBC, H5_DBC, SPUR_DBC, SPUR_BIN = -63.0, -71.0, -75.0, 1000


def record(case, name):
    return read_wrdata(case(name), nvec=1, nrows=N).y[:, 0]


def test_harmonic_level_found(case):
    r = sfdr(record(case, "sine_h3_pos.txt"), K)
    lev = {s.name: s for s in r.levels()}
    assert lev["h3"].bin == 3 * K
    assert lev["h3"].level_dbc == pytest.approx(H3_DBC, abs=0.1)
    assert lev["h5"].bin == 5 * K                # 2005, below N/2
    assert lev["h5"].level_dbc == pytest.approx(H5_DBC, abs=0.1)
    assert lev["spur"].bin == SPUR_BIN
    assert lev["spur"].level_dbc == pytest.approx(SPUR_DBC, abs=0.1)
    assert r.worst.name == "h3"
    assert r.sfdr_dbc == pytest.approx(-H3_DBC, abs=0.1)


def same_levels(pos, neg, tol_db):
    for a, b in zip(pos.levels(), neg.levels()):
        assert (a.name, a.bin) == (b.name, b.bin)
        assert a.level_dbc == pytest.approx(b.level_dbc, abs=tol_db)
    assert pos.sfdr_dbc == pytest.approx(neg.sfdr_dbc, abs=tol_db)


def test_harmonic_sign_changes_no_level(case):
    """The two files differ only in h3's sign, and in their last digit where
    it rounds apart: some 1e-3 dB at the -140 dBc noise floor."""
    pos = sfdr(record(case, "sine_h3_pos.txt"), K)
    neg = sfdr(record(case, "sine_h3_neg.txt"), K)
    same_levels(pos, neg, 0.01)
    assert pos.worst.name == neg.worst.name == "h3"
    assert pos.worst.level_dbc == pytest.approx(neg.worst.level_dbc, abs=1e-4)


@pytest.mark.parametrize("h", [2, 3, 7])
def test_harmonic_sign_exact(h):
    """Unrounded records: every level the same whatever the harmonic's sign."""
    w = 2 * np.pi * K * np.arange(N) / N
    noise = np.fft.rfft(np.random.default_rng(1).normal(0, 1e-6, N))
    noise[fold(h * K, N)] = 0     # none in the harmonic's own bin
    noise = np.fft.irfft(noise, N)
    rec = lambda s: np.sin(w) + s * 10 ** (-64.5 / 20) * np.sin(h * w + 0.8) + noise
    pos, neg = sfdr(rec(+1), K), sfdr(rec(-1), K)
    same_levels(pos, neg, 1e-6)
    assert pos.worst.name == f"h{h}"
    assert pos.worst.level_dbc == pytest.approx(-64.5, abs=0.1)


def test_aliased_harmonics():
    """h6 of bin 401 lies at 2406, above N/2: it folds to 4096 - 2406 = 1690."""
    n = np.arange(N)
    w = 2 * np.pi * K * n / N
    x = np.cos(w) + 1e-3 * np.cos(6 * w + 0.5)
    r = sfdr(x, K)
    h6 = next(s for s in r.harmonics if s.name == "h6")
    assert h6.bin == 1690
    assert h6.level_dbc == pytest.approx(-60.0, abs=1e-6)
    assert r.worst == h6


def test_nyquist_spur_level():
    n = np.arange(N)
    x = np.cos(2 * np.pi * K * n / N) + 1e-3 * np.cos(np.pi * n)
    assert sfdr(x, K).spur.level_dbc == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("offset", [0.01, -0.003, 0.5])
def test_refuses_incoherent_record(offset):
    x = np.cos(2 * np.pi * (K + offset) * np.arange(N) / N + 0.3)
    with pytest.raises(ValueError, match="coherent|largest bin"):
        sfdr(x, K)


def test_refuses_wrong_tone_bin():
    x = np.cos(2 * np.pi * K * np.arange(N) / N)
    with pytest.raises(ValueError, match="largest bin"):
        sfdr(x, K + 3)
