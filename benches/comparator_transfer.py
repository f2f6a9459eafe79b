#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator_transfer.py: comparator decisions under the calibration step control
# ------------------------------------------------------------------------------
"""Command bench (signoff): python3 benches/comparator_transfer.py, from the
project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD set. Exits 1 when the simulation fails or the sweep does not
straddle the trip point.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import static  # noqa: E402
from static import ROOT, BenchError, T_CLKC, T_EDGE, T_RISE, wrap  # noqa: E402

sys.path.insert(0, ROOT)
from blucaldac import results  # noqa: E402

# The comparator alone, fed as in the reference search: each input through
# its 200 ohm load (bcd_load) from VDD, 64 LSB drawn from each, the bench's
# 1 pF and the top level's 60 fF of wire. Its preamplifier is static, so the
# rest of the DAC reaches a decision only through this source impedance; the
# whole top level takes about 9 CPU-minutes a sweep (9,360 equations). Alone,
# the comparator repeats its step sequence every cycle, so it decided
# monotonically even under the loose step that broke the whole DAC's
# decisions: the calibration transient checks its own decisions against one
# threshold (static.py, cal_decisions_bad and cal_trip_overlap_uv).
I_SIDE = 64 * static.LSB
R_NOM = 200.0

# input difference, as the volts it makes across 200 ohm: a bisection from
# +-SPAN, then a sweep over +-SWEEP about the point found, up and then down
# in STEP
N_BISECT = 15
SPAN = 8e-3
SWEEP = 0.5e-3
STEP = 0.02e-3


def levels():
    """Sweep levels about the point found, half a step off it on either side:
    the bisection leaves that point within 1 uV of the trip point, where a
    decision may go either way."""
    k = int(round(SWEEP / STEP))
    up = [(i + 0.5) * STEP for i in range(-k, k)]
    return up + up[::-1]


def deck():
    lev = levels()
    n_dec = N_BISECT + len(lev)
    edges = [m * T_CLKC for m in range(1, n_dec + 1)]       # falling CLKC edges
    t_stop = edges[-1] + T_CLKC / 2
    d = [
        "* blucaldac comparator transfer bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "VSUP VDDA 0 {vdd}",
        "VSS VSS 0 0",
        "XLOAD OUTP OUTN VDDA VSS bcd_load",
        f"IP OUTP VSS {I_SIDE:.6e}",
        f"IN OUTN VSS {I_SIDE:.6e}",
        "CLP OUTP 0 1p",
        "CLN OUTN 0 1p",
        "CWP OUTP VSS 60f",
        "CWN OUTN VSS 60f",
        "XCMP OUTP OUTN CLKC CAL STB CMP VDDA VSS bcd_comparator",
        "VCAL CAL 0 {vdd}",
        "* every cycle decides: STB high",
        "VSTB STB 0 {vdd}",
        "* CLKC as in calibration (1 ns falling, 0.5 ns rising edges); high",
        "* (comparator in reset) at the operating point",
        f"VCLKC CLKC 0 PULSE({{vdd}} 0 {T_CLKC:g} {T_EDGE:g} {T_RISE:g}"
        f" {T_CLKC / 2 - T_EDGE:g} {T_CLKC:g})",
        "* CMP read as the logic reads it (and the same XSPICE step settings)",
        "acmp [CMP] [cmpd] cmpadc",
        ".model cmpadc adc_bridge (in_low={vdd/2} in_high={vdd/2}",
        "+ rise_delay=10p fall_delay=10p)",
    ]
    # bisection: VD moves by the decision's step after each rising edge, down
    # when CMP = 1, within the nanosecond that starts 1 ns after the edge (as
    # the logic's trims move)
    pw = []
    for m in range(1, N_BISECT + 1):
        a = SPAN / 2 ** (m - 1)
        pw += [f"{edges[m - 1]:.6e} {a:.6e}", f"{edges[m - 1] + 0.99 * T_CLKC:.6e} {a:.6e}"]
    pw.append(f"{edges[N_BISECT - 1] + T_CLKC:.6e} 0")
    d.append(wrap("VSTP STP 0 PWL(", pw + [")"]))
    d.append(f"VWIN WIN 0 PULSE(0 1 {T_CLKC * 1.5 + T_EDGE:g} {T_EDGE / 2:g} {T_EDGE / 2:g} 1p {T_CLKC:g})")
    d.append(f"BI 0 VD I = v(WIN)*v(STP)/{T_EDGE / 2 + 1e-12:g}*(v(CMP) > {{vdd/2}} ? -1 : 1)")
    d.append("CI VD 0 1")
    d.append("RI VD 0 1e15")
    # sweep: the level of decision j is set 1 ns after the rising edge before it
    pw = ["0 0"]
    last = 0.0
    for j, v in enumerate(lev):
        t = edges[N_BISECT + j] - T_CLKC / 2 + T_EDGE
        pw += [f"{t:.6e} {last:.6e}", f"{t + T_EDGE:.6e} {v:.6e}"]
        last = v
    d.append(wrap("VSW SW 0 PWL(", pw + [")"]))
    d.append(f"BINJ OUTN OUTP I = (v(VD) + v(SW))/{2 * R_NOM:g}")
    d += static.step_control(edges)
    d.append(".save v(OUTP) v(OUTN) v(CMP) v(SW)")
    d += [".control",
          f"tran 10n {t_stop:.6e} 0 {static.TMAX:g}",
          "rusage totiter tranpoints",
          "set wr_singlescale",
          "wrdata transfer.txt v(OUTP) v(OUTN) v(CMP) v(SW)",
          "echo \"transfer_done = 1\"",
          ".endc", ".end"]
    return "\n".join(d) + "\n", edges, lev


def judge(vin, q, applied):
    """Decisions against one threshold on the applied input: (the count that
    disagree with the best threshold, the measured input at the up and down
    transitions). Both sweeps share the threshold, so hysteresis counts too."""
    order = sorted(set(applied))
    cands = [order[0] - 1.0] + [(a + b) / 2 for a, b in zip(order, order[1:])] + [order[-1] + 1.0]
    bad = min(sum(1 for u, d in zip(applied, q) if d != (u > th)) for th in cands)
    half = len(q) // 2
    ups = [i for i in range(1, half) if q[i] and not q[i - 1]]
    downs = [i for i in range(half + 1, len(q)) if q[i - 1] and not q[i]]
    if not ups or not downs:
        raise BenchError("the sweep does not cross the trip point in both directions")
    t_up = (vin[ups[0]] + vin[ups[0] - 1]) / 2
    t_down = (vin[downs[-1]] + vin[downs[-1] - 1]) / 2
    return bad, t_up, t_down


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD is not set")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(static.SPICEINIT)
    text, edges, lev = deck()
    static.run_ngspice(run_dir, "transfer.sp", text, ["transfer_done"])
    wd = results.read_wrdata(os.path.join(run_dir, "transfer.txt"), nvec=4, singlescale=True)
    t = wd.x
    vp, vn, cmp_, sw = wd.y.T
    vin, q, pts = [], [], []
    for tf in edges:
        t0 = tf - T_EDGE                      # input just before the strobe
        vin.append(np.interp(t0, t, vp) - np.interp(t0, t, vn))
        q.append(bool(np.interp(tf + T_CLKC / 2 - T_EDGE, t, cmp_) > vdd / 2))
        pts.append(int(np.count_nonzero((t >= tf + static.WINDOW_START)
                                        & (t <= tf + static.WINDOW_STOP))))
    vin_s, q_s = vin[N_BISECT:], q[N_BISECT:]
    bad, t_up, t_down = judge(vin_s, q_s, lev)
    step = np.mean(np.abs(np.diff(vin_s[:len(lev) // 2])))
    figs = [
        ("xfer_bad", bad, "decisions"),
        ("xfer_trip_mv", 1e3 * (t_up + t_down) / 2, "mV"),
        ("xfer_hyst_uv", 1e6 * abs(t_up - t_down), "uV"),
        ("xfer_step_uv", 1e6 * step, "uV"),
        ("xfer_decisions", len(q_s), "1"),
        ("xfer_window_points", min(pts), "1"),
    ]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    run = f"comparator_transfer {corner}, " + (f"mismatch seed {seed}" if seed else "no mismatch")
    results.print_figures([results.Figure(n, v, u) for n, v, u in figs],
                          source="schematic", run=run,
                          csv_path=os.path.join(run_dir, "transfer_figures.csv"))
    with open(os.path.join(run_dir, "transfer_decisions.txt"), "w") as f:
        f.write("# decision applied_mv input_mv cmp window_points\n")
        for j, (u, v, d, p) in enumerate(zip([float("nan")] * N_BISECT + lev, vin, q, pts)):
            f.write(f"{j + 1} {u * 1e3:.5f} {v * 1e3:.5f} {int(d)} {p}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, results.ResultFileError) as e:
        print(f"comparator transfer bench failed: {e}", file=sys.stderr)
        sys.exit(1)
