#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle_post.py: settling time and bias kick of the settle bench
# ----------------------------------------------------------------------------
"""For each full-scale step of benches/settle.sp: the time from its launching
CLK edge (the DAC's CLK pin crossing VDD/2) to the last moment the
differential output V(OUTN) - V(OUTP) is outside +-0.5 LSB (0.39 mV) of its
final value; settle_ns is the worse of the two steps. The final value is
the time-weighted mean over the last whole clock period of the code's hold.

A run is void (exit 1, no settle figure) when the output moves by more than
0.1 LSB between the clock periods before a step, or over the last periods of
a hold (the final value is then not final), when a switch gate sits off its
rail at t = 0+, or when a file is short or garbled.

The bias kick is the output error that VBN and VBC cause, against their own
final values, in LSB: (S_N dVBN + S_C dVBC) / LSB, with the sensitivities
that the deck took at full scale (sens.txt); bias_kick_lsb is its largest
magnitude from 6 ns after each step to the end of the hold.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from blucaldac import results  # noqa: E402

BAND = 0.39e-3            # 0.5 LSB differential at 200 ohm (specification)
LSB = 0.78e-3             # 1 LSB differential at 200 ohm
DRIFT_MAX = 0.1           # LSB: largest move between clock periods before a step
GATE_RAIL_MAX = 50.0      # mV: switch gates at their rails at t = 0+
T_CLK = 10e-9
T_DATA_BEFORE = 2.5e-9    # data change before the launching edge
EDGES = (50e-9, 100e-9)   # launching CLK edges of the deck (0->1023, 1023->0)
T_STOP = 150e-9
DRIFT_PERIODS = 3         # clock periods compared before each step and at each hold's end
KICK_FROM = 6e-9          # the bias kick is judged from 6 ns after the edge
SENS_NAMES = ("s_n", "s_c", "lsb_v", "vdd_v", "gate_rail_mv", "nrows")
SENS_LINE = re.compile(r"([a-z_]+) = (\S+)\Z")


class Void(Exception):
    """A run whose figures cannot stand."""


def read_sens(path):
    """The deck's printed scalars, strictly: each name once, in order."""
    path = str(path)
    lines = results._lines(path)
    if len(lines) != len(SENS_NAMES):
        raise results.ResultFileError(path, len(lines), f"{len(lines)} lines, expected "
                                      f"{len(SENS_NAMES)}")
    out = {}
    for i, (line, name) in enumerate(zip(lines, SENS_NAMES), start=1):
        m = SENS_LINE.match(line.strip())
        if not m or m.group(1) != name:
            raise results.ResultFileError(path, i, f"expected '{name} = number', got {line!r}")
        out[name] = results._number(path, i, m.group(2), name)
    return out


def crossing(t, v, level, after):
    """First rising crossing of level after the given time, interpolated."""
    for i in range(1, len(t)):
        if t[i] >= after and v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    raise Void(f"no rising CLK edge after {after * 1e9:.3f} ns")


def window_mean(t, v, t0, t1):
    """Time-weighted (trapezoidal) mean of v over [t0, t1], with the end
    points interpolated; refuses a window the record does not cover."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise Void(f"window {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns is outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    if len(tt) < 12:
        raise Void(f"too few points in {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns")
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def period_drift(t, v, t_end, n=DRIFT_PERIODS):
    """Largest difference between the means of the n whole clock periods
    that end at t_end, and the mean of the last of them."""
    means = [window_mean(t, v, t_end - (k + 1) * T_CLK, t_end - k * T_CLK) for k in range(n)]
    return max(means) - min(means), means[0]


def settle_time(t, d, t_edge, t_end, final, band=BAND):
    """Time from t_edge to the last moment in [t_edge, t_end] that d is
    outside final +- band; the exit from the band is interpolated."""
    sel = np.flatnonzero((t >= t_edge) & (t <= t_end))
    err = np.abs(d[sel] - final)
    out = np.flatnonzero(err > band)
    if out.size == 0:
        return 0.0
    i = sel[out[-1]]
    if i + 1 >= len(t) or t[i + 1] > t_end:
        raise Void("the output is outside the band at the end of the hold")
    e0, e1 = abs(d[i] - final), abs(d[i + 1] - final)
    return t[i] + (e0 - band) / (e0 - e1) * (t[i + 1] - t[i]) - t_edge


def figures(t, d, clk, vbn, vbc, sens):
    """All figures of a run; raises Void when the run cannot stand."""
    t, d, clk, vbn, vbc = (np.asarray(a, dtype=float) for a in (t, d, clk, vbn, vbc))
    if sens["gate_rail_mv"] > GATE_RAIL_MAX:
        raise Void(f"a switch gate sits {sens['gate_rail_mv']:.1f} mV off its rail at t = 0+")
    vdd = sens["vdd_v"]
    holds = [EDGES[0], EDGES[1], T_STOP]
    out = {}
    drift_worst = 0.0
    kick_worst = 0.0
    for k, (name, e) in enumerate(zip(("up", "down"), EDGES)):
        # before the step: the output must not move between clock periods
        pre_end = e - T_DATA_BEFORE
        drift, _ = period_drift(t, d, pre_end)
        drift_worst = max(drift_worst, drift / LSB)
        if drift > DRIFT_MAX * LSB:
            raise Void(f"output drifts {drift / LSB:.3f} LSB before the {name} step")
        # the final value: the hold's last whole clock period, which must be flat
        hold_end = holds[k + 1] - (T_DATA_BEFORE if k + 1 < len(EDGES) else 0.0)
        drift, final = period_drift(t, d, hold_end)
        drift_worst = max(drift_worst, drift / LSB)
        if drift > DRIFT_MAX * LSB:
            raise Void(f"output still moves {drift / LSB:.3f} LSB at the end of the {name} hold")
        te = crossing(t, clk, vdd / 2, e - 2e-9)
        if te > e + 2e-9:
            raise Void(f"the {name} step's CLK edge is {(te - e) * 1e9:.3f} ns late")
        out[f"settle_{name}_ns"] = settle_time(t, d, te, hold_end, final) * 1e9
        out[f"final_{name}_mv"] = final * 1e3
        # bias kick against VBN and VBC's own final values
        vbn_f = window_mean(t, vbn, hold_end - T_CLK, hold_end)
        vbc_f = window_mean(t, vbc, hold_end - T_CLK, hold_end)
        sel = (t >= te + KICK_FROM) & (t <= hold_end)
        err = (sens["s_n"] * (vbn[sel] - vbn_f) + sens["s_c"] * (vbc[sel] - vbc_f)) / sens["lsb_v"]
        kick = float(np.max(np.abs(err)))
        out[f"bias_kick_{name}_lsb"] = kick
        kick_worst = max(kick_worst, kick)
    out["step_mv"] = out["final_up_mv"] - out["final_down_mv"]
    out["drift_lsb"] = drift_worst
    out["bias_kick_lsb"] = kick_worst
    out["settle_ns"] = max(out["settle_up_ns"], out["settle_down_ns"])
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    sens = read_sens(os.path.join(run_dir, "sens.txt"))
    wd = results.read_wrdata(os.path.join(run_dir, "settle.txt"), nvec=4,
                             nrows=int(sens["nrows"]), singlescale=True)
    try:
        out = figures(wd.x, wd.y[:, 0], wd.y[:, 1], wd.y[:, 2], wd.y[:, 3], sens)
    except Void as e:
        print(f"settle run void: {e}", file=sys.stderr)
        return 1
    order = ["settle_up_ns", "settle_down_ns", "step_mv", "drift_lsb",
             "bias_kick_up_lsb", "bias_kick_down_lsb", "bias_kick_lsb", "settle_ns"]
    for name in order:
        print(f"{name} = {out[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except results.ResultFileError as e:
        print(f"settle post failed: {e}", file=sys.stderr)
        sys.exit(1)
