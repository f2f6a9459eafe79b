# ------------------------------------------------------------------------------
# test_static_superpose.py: the static bench's construction and self-checks
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import static  # noqa: E402

LSB = static.LSB
VDD = 1.8
R_LOAD = 200.0
WEIGHTS = [64] * 15 + [1, 2, 4, 8, 16, 32]      # T0..T14, B0..B5, in LSB


def cell_set(g_msb, g_lsb, seed=7):
    """A made-up set of 21 cells: currents with fixed errors (1 % sigma) and
    an output conductance g (A/V, per LSB of weight) to the side they are
    steered to, about VDD - 0.2 V."""
    rng = np.random.default_rng(seed)
    i0 = np.array([w * LSB for w in WEIGHTS]) * (1 + 0.01 * rng.standard_normal(21))
    g = np.array([w * (g_msb if w == 64 else g_lsb) for w in WEIGHTS])
    return i0, g


def direct(on, i0, g, v0=VDD - 0.2):
    """I(OUTP), I(OUTN) of one data pattern, solved exactly: on each side
    I = sum(i0 + g (V - v0)) with V = VDD - R I."""
    out = []
    for side in (on, 1 - on):
        a = np.sum(side * (i0 + g * (VDD - v0)))
        gs = np.sum(side * g)
        out.append(a / (1 + R_LOAD * gs))
    return out


def states_of(i0, g):
    ip, inn = [], []
    for st in static.state_list():
        p, n = direct(np.array(st), i0, g)
        ip.append(p)
        inn.append(n)
    return ip, inn, [0.0] * len(ip)


def construction_error(i0, g):
    ip, inn, rail = states_of(i0, g)
    cp, cn, misfit, _ = static.superpose(ip, inn, rail)
    err = []
    for c in range(1024):
        p, n = direct(np.array(static.bits(c)), i0, g)
        err.append(((cp[c] - cn[c]) - (p - n)) / LSB)
    return np.array(err), misfit


def test_exact_without_output_conductance():
    err, misfit = construction_error(*cell_set(0.0, 0.0))
    assert np.max(np.abs(err)) < 1e-9
    assert misfit < 1e-9


def test_first_order_with_output_conductance():
    # 5 Mohm per 64 LSB cell, 320 Mohm per LSB unit: a 1 % current shift on
    # each side over the output swing
    err, misfit = construction_error(*cell_set(1 / 5e6 / 64, 1 / 5e6 / 64))
    assert np.max(np.abs(err)) < 0.002
    assert misfit < 0.002


def test_unequal_conductance_stays_second_order():
    # MSB cells 20 times as conductive per LSB as the binary ones
    err, misfit = construction_error(*cell_set(1 / 1e6 / 64, 1 / 20e6 / 64))
    assert np.max(np.abs(err)) < 0.01
    # the misfit reports the construction's error at the solved codes
    checks = [1023] + static.CHECK_CODES
    assert misfit == pytest.approx(max(abs(err[c]) for c in checks), rel=1e-6)


def test_misfit_exceeds_its_limit_when_the_model_fails():
    # 50 kohm per MSB cell: far from the first-order regime
    err, misfit = construction_error(*cell_set(1 / 50e3 / 64, 0.0))
    assert misfit > static.MISFIT_LSB
    assert static.self_check(0.0, 0.0, misfit, 0.0, 0.0, 1.71)


def test_one_sided_error_is_common_mode():
    # each side alone is off by about I R / Rout at full scale; the
    # differential current, which INL and DNL use, is not
    i0, g = cell_set(1 / 2e6 / 64, 1 / 10e6 / 64)
    ip, inn, rail = states_of(i0, g)
    cp, cn, misfit, _ = static.superpose(ip, inn, rail)
    n = static.N_BITS
    assert cp[0] == pytest.approx(ip[0], abs=1e-15)
    assert cn[0] == pytest.approx(inn[0], abs=1e-15)
    side = (cp[1023] - ip[n + 1]) / LSB
    assert abs(side) > 0.5
    assert abs((cn[1023] - inn[n + 1]) / LSB - side) < 0.01
    assert abs(((cp[1023] - cn[1023]) - (ip[n + 1] - inn[n + 1])) / LSB) <= misfit + 1e-12


def test_gain_from_the_solved_states():
    i0, g = cell_set(1 / 2e6 / 64, 1 / 10e6 / 64)
    ip, _, _ = states_of(i0, g)
    p0, _ = direct(np.zeros(21), i0, g)
    p1, _ = direct(np.ones(21), i0, g)
    ideal = 1023 / 16 * static.I_REF
    assert static.gain_pct(ip) == pytest.approx(((p1 - p0) / ideal - 1) * 100, abs=1e-9)


def test_superpose_returns_the_worst_rail():
    i0, g = cell_set(0.0, 0.0)
    ip, inn, rail = states_of(i0, g)
    rail = list(rail)
    rail[17] = 0.042
    assert static.superpose(ip, inn, rail)[3] == 0.042


# self-check limits: each holds at its limit and fails just beyond it
@pytest.mark.parametrize("arg, limit", [
    (0, static.DC_MATCH_LSB),
    (1, static.SUM_SPREAD_LSB),
    (2, static.MISFIT_LSB),
    (3, static.GATE_RAIL_FRAC * 1.71),
    (4, static.DRIFT_LSB),
])
def test_self_check_limits(arg, limit):
    ok = [0.0] * 5
    ok[arg] = limit
    assert static.self_check(*ok, 1.71) == []
    bad = [0.0] * 5
    bad[arg] = limit * 1.001
    assert len(static.self_check(*bad, 1.71)) == 1
    nan = [0.0] * 5
    nan[arg] = math.nan
    assert len(static.self_check(*nan, 1.71)) == 1


def test_self_check_reports_every_failure():
    assert len(static.self_check(1.0, 1.0, 1.0, 1.0, 1.0, 1.71)) == 5


def test_decision_windows_fall_on_the_used_decisions():
    edges = static.decision_edges()
    assert len(edges) == 7 + 15 * 5
    period = static.T_CLKC
    for t in edges:   # falling CLKC edges: multiples of the period
        assert abs(t / period - round(t / period)) < 1e-6
    # first reference bit sampled at E17, last cell bit at E128
    assert edges[0] == pytest.approx(static.T_E0 + 16.5 * period)
    assert edges[-1] == pytest.approx(static.T_E0 + 127.5 * period)
    # the window ends before the next rising edge, where the logic samples CMP
    assert static.WINDOW_STOP < period / 2


def test_precal_trims_are_mid_codes():
    codes_m, code_r = static.codes_of(static.precal_trims())
    assert codes_m == [16] * 15
    assert code_r == 64
    assert not any(v for k, v in static.precal_trims().items() if k.startswith("RND"))


def test_decisions_on_one_threshold():
    vin = [-4.5e-3, -2.3e-3, -1.2e-3, -0.7e-3, -1.0e-3, -1.1e-3, 0.1e-3, -0.6e-3]
    q = [v > -1.05e-3 for v in vin]
    bad, gap = static.threshold_misses(vin, q)
    assert bad == 0
    assert gap == pytest.approx(0.1e-3)


def test_decisions_on_two_thresholds():
    # a reference search tripping at -1.46 mV and cell searches at -0.65 mV
    ref = [-2.0e-3, -1.5e-3, -1.4e-3, -1.2e-3]
    cells = [-1.0e-3, -0.8e-3, -0.7e-3, -0.6e-3]
    vin = ref + cells
    q = [v > -1.46e-3 for v in ref] + [v > -0.65e-3 for v in cells]
    bad, gap = static.threshold_misses(vin, q)
    assert bad == 2
    assert gap < -0.5e-3
