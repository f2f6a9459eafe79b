#!/usr/bin/env python3
"""Settling time of the settle bench (specification, How each row is measured:
settle): for each full-scale step, the time from its launching CLK edge
(VDD/2) to the last moment the differential output V(OUTN) - V(OUTP) is
outside +-0.5 LSB (0.39 mV) of its final value; the worse of the two steps.
The final value is the mean over the last whole clock period before the next
data change, so that clock feedthrough averages out; the window ends there.
Reads settle.txt (ngspice wrdata, single scale: time, diff, v(CLK)) in
$SIGNOFF_DIR and prints settle_ns and each direction's figure.
"""
import os
import sys

sys.path.insert(0, os.getcwd())
from blucaldac import results  # noqa: E402

BAND = 0.39e-3            # 0.5 LSB differential at 200 ohm (specification)
EDGES = (50e-9, 130e-9)   # launching CLK edges of the deck (0->1023, 1023->0)
WINDOW = 75e-9            # from the edge to the next data change
FINAL = 10e-9             # the last clock period of the window


def crossing(t, v, level, after):
    for i in range(1, len(t)):
        if t[i] >= after and v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    raise results.ResultFileError("settle.txt", 0, f"no rising CLK edge after {after:g} s")


def settle(t, d, t_edge):
    t_end = t_edge + WINDOW
    fin = [d[i] for i in range(len(t)) if t_end - FINAL <= t[i] <= t_end]
    if len(fin) < 10:
        raise results.ResultFileError("settle.txt", 0, "too few points in the final period")
    final = sum(fin) / len(fin)
    last = t_edge
    for i in range(len(t)):
        if t_edge <= t[i] <= t_end and abs(d[i] - final) > BAND:
            # interpolate the exit from the band to the next point
            last = t[i + 1] if i + 1 < len(t) else t[i]
    return last - t_edge, final


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    wd = results.read_wrdata(os.path.join(run_dir, "settle.txt"), nvec=2, singlescale=True)
    t, d, clk = list(wd.x), list(wd.y[:, 0]), list(wd.y[:, 1])
    vdd = float(os.environ.get("SIGNOFF_VDD", max(clk)))
    out = {}
    for name, e in zip(("up", "down"), EDGES):
        te = crossing(t, clk, vdd / 2, e - 2e-9)
        s, final = settle(t, d, te)
        out[name] = (s, final)
    print(f"settle_up_ns = {out['up'][0] * 1e9:.4f}")
    print(f"settle_down_ns = {out['down'][0] * 1e9:.4f}")
    print(f"step_mv = {(out['up'][1] - out['down'][1]) * 1e3:.3f}")
    print(f"settle_ns = {max(out['up'][0], out['down'][0]) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except results.ResultFileError as e:
        print(f"settle post failed: {e}", file=sys.stderr)
        sys.exit(1)
