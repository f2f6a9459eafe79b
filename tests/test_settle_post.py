# ------------------------------------------------------------------------------
# test_settle_post.py: settling time, drift void and bias kick
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle_post as sp  # noqa: E402

from blucaldac.results import ResultFileError  # noqa: E402

VDD = 1.8
VFS = 0.39906          # full-scale differential output, V (1023 LSB at 200 ohm)
CLK_DELAY = 0.12e-9    # the CLK pin crosses VDD/2 this late after the nominal edge
SENS = {"s_n": 2.9, "s_c": 0.0073, "lsb_v": VFS / 1023, "vdd_v": VDD,
        "gate_rail_mv": 0.01, "nrows": 0}


def grid():
    """A time grid as a transient makes it: fine around each CLK edge."""
    coarse = np.arange(0.0, sp.T_STOP, 50e-12)
    fine = np.concatenate([np.arange(k * 5e-9, k * 5e-9 + 0.5e-9, 5e-12)
                           for k in range(int(round(sp.T_STOP / 5e-9)))])
    return np.unique(np.concatenate([coarse, fine, [sp.T_STOP]]))


def clk_wave(t):
    """CLK at the DAC pin: high at t = 0, low from 5 ns, rising at k x 10 ns."""
    ph = np.mod(t - CLK_DELAY, sp.T_CLK)
    return np.where((ph < 5e-9) | (t < CLK_DELAY), VDD, 0.0)


def response(t, t_edge, tau, tail, tau_tail, delay=0.3e-9):
    """Unit step through an exponential of tau plus a slow tail of relative
    size tail (time constant tau_tail), starting delay after t_edge."""
    x = np.clip(t - t_edge - delay, 0.0, None)
    r = 1.0 - (1.0 - tail) * np.exp(-x / tau) - tail * np.exp(-x / tau_tail)
    return np.where(t - t_edge - delay > 0, r, 0.0)


def feedthrough(t, size=0.2e-3):
    """Clock feedthrough: a short pulse after every CLK edge, mean zero over a period."""
    ph = np.mod(t, 5e-9)
    return size * (np.exp(-ph / 0.1e-9) - 0.1e-9 / 5e-9)


def waveform(tau=0.4e-9, tail=0.0, tau_tail=20e-9, drift=0.0, ft=0.2e-3):
    """diff = -VFS at code 0, +VFS at code 1023: up and down at the deck's edges."""
    t = grid()
    e1, e2 = sp.EDGES[0] + CLK_DELAY, sp.EDGES[1] + CLK_DELAY
    up = response(t, e1, tau, tail, tau_tail)
    dn = response(t, e2, tau, tail, tau_tail)
    d = -VFS + 2 * VFS * up - 2 * VFS * dn + feedthrough(t, ft)
    d += drift * np.clip(t, 0, sp.EDGES[0]) / sp.EDGES[0]
    vbn = 0.8 + 1e-6 * np.exp(-np.clip(t - e1, 0, None) / 50e-9) * (t > e1)
    vbc = 1.27 + np.zeros_like(t)
    return t, d, clk_wave(t), vbn, vbc


def expected_settle(tau, tail, tau_tail, delay=0.3e-9):
    """Hand solution: the last time that 2 VFS x (1 - r) exceeds the band."""
    f = lambda x: 2 * VFS * ((1 - tail) * math.exp(-x / tau) + tail * math.exp(-x / tau_tail)) - sp.BAND
    lo, hi = 0.0, 200e-9
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    return (lo + delay) * 1e9


def test_single_exponential():
    t, d, clk, vbn, vbc = waveform(tau=0.4e-9)
    out = sp.figures(t, d, clk, vbn, vbc, SENS)
    # 2 VFS e^(-x/tau) = 0.39 mV: x = tau ln(2 VFS / 0.39 mV) = 2.99 ns, plus 0.3 ns delay
    want = expected_settle(0.4e-9, 0.0, 1.0)
    assert abs(want - (0.3 + 0.4 * math.log(2 * VFS / sp.BAND))) < 1e-6
    # feedthrough of 0.2 mV stays inside the band after the edge's pulse
    assert out["settle_up_ns"] == pytest.approx(want, abs=0.02)
    assert out["settle_down_ns"] == pytest.approx(want, abs=0.02)
    assert out["settle_ns"] == pytest.approx(want, abs=0.02)
    assert out["step_mv"] == pytest.approx(2 * VFS * 1e3, abs=0.01)


def test_slow_tail_sets_the_figure():
    # a tail of 0.2 % of the step (1.6 mV) with 4 ns, no feedthrough: the
    # band is left on the tail
    t, d, clk, vbn, vbc = waveform(tau=0.4e-9, tail=0.002, tau_tail=4e-9, ft=0.0)
    out = sp.figures(t, d, clk, vbn, vbc, SENS)
    want = expected_settle(0.4e-9, 0.002, 4e-9)
    assert want > 5.0
    assert out["settle_ns"] == pytest.approx(want, abs=0.05)


def test_bias_kick_in_lsb():
    # VBN 1 uV up at the edge, decaying with 50 ns: at 6 ns the error is
    # S_N x (0.887 uV less VBN's final excess) / LSB
    t, d, clk, vbn, vbc = waveform()
    out = sp.figures(t, d, clk, vbn, vbc, SENS)
    e1 = sp.EDGES[0] + CLK_DELAY
    end = sp.EDGES[1] - sp.T_DATA_BEFORE
    # VBN's final value: its mean over the hold's last clock period
    final = 1e-6 * 50e-9 / sp.T_CLK * (math.exp(-(end - sp.T_CLK - e1) / 50e-9)
                                        - math.exp(-(end - e1) / 50e-9))
    want = SENS["s_n"] * (1e-6 * math.exp(-sp.KICK_FROM / 50e-9) - final) / SENS["lsb_v"]
    assert out["bias_kick_up_lsb"] == pytest.approx(want, rel=0.02)


def test_drift_before_step_voids_the_run():
    # a ramp of 0.5 LSB over the 50 ns before the first step: the periods
    # compared differ by 0.2 LSB
    t, d, clk, vbn, vbc = waveform(drift=0.5 * sp.LSB)
    with pytest.raises(sp.Void, match="drifts"):
        sp.figures(t, d, clk, vbn, vbc, SENS)


def test_small_drift_is_reported_not_void():
    t, d, clk, vbn, vbc = waveform(drift=0.02 * sp.LSB)
    out = sp.figures(t, d, clk, vbn, vbc, SENS)
    assert 0.005 < out["drift_lsb"] < 0.1


def test_unsettled_hold_voids_the_run():
    # a tail of 100 ns: still moving at the end of the 50 ns hold
    t, d, clk, vbn, vbc = waveform(tail=0.01, tau_tail=100e-9)
    with pytest.raises(sp.Void):
        sp.figures(t, d, clk, vbn, vbc, SENS)


def test_gate_off_rail_voids_the_run():
    t, d, clk, vbn, vbc = waveform()
    with pytest.raises(sp.Void, match="rail"):
        sp.figures(t, d, clk, vbn, vbc, dict(SENS, gate_rail_mv=700.0))


def write_run(folder, t, d, clk, vbn, vbc, nrows=None, cut=0):
    rows = [f"{a:.12e} {b:.12e} {c:.12e} {e:.12e} {f:.12e}" for a, b, c, e, f in
            zip(t, d, clk, vbn, vbc)]
    if cut:
        rows = rows[:-cut]
    (folder / "settle.txt").write_text("\n".join(rows) + "\n")
    n = len(t) if nrows is None else nrows
    s = dict(SENS, nrows=n)
    (folder / "sens.txt").write_text("".join(f"{k} = {s[k]:e}\n" for k in sp.SENS_NAMES))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settle_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write_run(tmp_path, *waveform())
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = dict(x.split(" = ") for x in r.stdout.strip().split("\n"))
    assert float(lines["settle_ns"]) == pytest.approx(expected_settle(0.4e-9, 0, 1.0), abs=0.02)


def test_post_voids_on_drift(tmp_path):
    write_run(tmp_path, *waveform(drift=0.5 * sp.LSB))
    r = run_post(tmp_path)
    assert r.returncode == 1
    assert "settle_ns" not in r.stdout
    assert "drifts" in r.stderr


def test_post_refuses_a_short_file(tmp_path):
    # the deck counted more rows than the file holds
    write_run(tmp_path, *waveform(), cut=7)
    with open(tmp_path / "sens.txt") as f:
        n = int(float([x for x in f if x.startswith("nrows")][0].split(" = ")[1]))
    r = run_post(tmp_path)
    assert r.returncode == 1
    assert f"{n - 7} rows, expected {n}" in r.stderr


def test_sens_file_is_read_strictly(tmp_path):
    p = tmp_path / "sens.txt"
    p.write_text("s_n = 2.9\ns_c = 0.0073\nlsb_v = x\nvdd_v = 1.8\ngate_rail_mv = 0\nnrows = 5\n")
    with pytest.raises(ResultFileError, match="not a number"):
        sp.read_sens(p)
    p.write_text("s_n = 2.9\ns_c = 0.0073\n")
    with pytest.raises(ResultFileError, match="expected 6"):
        sp.read_sens(p)
