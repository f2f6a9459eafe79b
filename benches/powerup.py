#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# powerup.py: reference search from power-up against a settled start
# ------------------------------------------------------------------------------
"""Command bench (signoff): python3 benches/powerup.py, from the project's root,
with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_VDD set. Exits 1 when a simulation or a self-check fails."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import static as S  # noqa: E402
from blucaldac import netlist  # noqa: E402
from blucaldac import results  # noqa: E402

# rule of use (datasheet section 8): VDD up, IREF and CLKC on together at
# t = 0, RST_N released one CLKC cycle later
T_CLKC = S.T_CLKC
T_RELEASE = 0.10e-6
T_E0 = 0.15e-6              # E0, the first rising CLKC edge with RST_N high
REF_CYCLES = list(range(17, 24))   # E17..E23 sample the 7 reference decisions
T_STOP = T_E0 + 23 * T_CLKC + 5e-9


def decision_edges():
    """Falling CLKC edges of the 7 reference decisions (datasheet section 5)."""
    return [T_E0 + (n - 0.5) * T_CLKC for n in REF_CYCLES]


def event_rises():
    return [0] + list(range(16, 24))


def clkc_lines():
    """CLKC from t = 0 as in the static bench, through the reference search."""
    return S.clkc_lines(int(round((T_STOP - T_CLKC / 2) / T_CLKC)) + 1, T_STOP)


def clkc_corners():
    out = []
    for n in event_rises():
        tr = T_E0 + n * T_CLKC
        out += [tr, tr + S.T_RISE]
    for tf in decision_edges():
        out += [tf, tf + S.T_EDGE]
    return out


def deck(logic_text, powerup):
    title = ("* blucaldac power-up bench: IREF and CLKC from zero" if powerup
             else "* blucaldac power-up bench: the same from a settled bias")
    d = S.common_lines(title)
    iref = f"IREF VDDA IREF {S.I_REF}"
    if powerup:
        # operating point with IREF = 0, CLKC low, RST_N low: no bias at all
        d[d.index(iref)] = f"IREF VDDA IREF PWL(0 0 1n {S.I_REF})"
    d += ["* the logic, through d_cosim", logic_text] + clkc_lines() + [
        f"VRST RST_N 0 PWL(0 0 {T_RELEASE} 0 {T_RELEASE + 1e-9} {{vdd}})",
        "VNAVG NAVG 0 0",
        "* code 0"]
    d += [f"V{name} {name} 0 0" for name in S.DATA]
    saves = ["v(OUTP)", "v(OUTN)", "v(CMP)", "v(xdut.vbn)", "v(xdut.vbc)"] + S.LOAD_PROBES["ip"]
    saves += [f"v(TR{b})" for b in range(7)]
    d.append(S.wrap(".save", saves))
    d += S.step_control(decision_edges(), clkc_corners())
    d += [".control",
          f"tran 10n {T_STOP} 0 {S.TMAX}",
          "rusage totiter traniter tranpoints",
          "set wr_singlescale",
          f"let ipx = {S.probe_sum('ip')}",
          "wrdata wave.txt v(OUTP) v(OUTN) v(CMP) ipx v(xdut.vbn) v(xdut.vbc)"]
    for b in range(7):
        d += [f"meas tran tr{b}_end FIND v(TR{b}) AT={T_STOP - 1e-9}",
              f"echo \"tr{b}_end = $&tr{b}_end\""]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(S.SPICEINIT)
    lib = os.path.join(S.ROOT, "build", "cosim", "bcd_cal.so")
    if not os.path.isfile(lib):
        raise S.BenchError(f"{lib} is missing: build it with `make cosim`")
    vdd = S.VDD
    if not vdd > 0:
        raise S.BenchError("SIGNOFF_VDD is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    source = netlist.source_of(os.environ["SIGNOFF_NETLIST"])
    with open(os.path.join(S.ROOT, "benches", "cal_logic.inc")) as f:
        logic = f.read().replace("$ROOT", S.ROOT)
    edges = decision_edges()
    runs = {}
    for name, pu in (("settled", False), ("powerup", True)):
        sub = os.path.join(run_dir, name)
        os.makedirs(sub, exist_ok=True)
        with open(os.path.join(sub, ".spiceinit"), "w") as f:
            f.write(S.SPICEINIT)
        figs = S.run_ngspice(sub, f"{name}.sp", deck(logic, pu),
                             [f"tr{b}_end" for b in range(7)])
        w = results.read_wrdata(os.path.join(sub, "wave.txt"), nvec=6, singlescale=True)
        if not w.x[-1] >= T_STOP * (1 - 1e-9):
            raise S.BenchError(f"{name}: the transient ends at {w.x[-1]:.4e} s")
        dec = S.decisions(w.x, w.y[:, 0], w.y[:, 1], w.y[:, 2], vdd, edges)
        if min(d[2] for d in dec) < S.window_min_points() or max(d[3] for d in dec) > S.WINDOW_STEP:
            raise S.BenchError(f"{name}: a decision window lost its step bound")
        code = sum(1 << b for b in range(7) if figs[f"tr{b}_end"] > vdd / 2)
        for b in range(7):
            v = figs[f"tr{b}_end"]
            if min(abs(v), abs(vdd - v)) > 0.05 * vdd:
                raise S.BenchError(f"{name}: TR{b} at {v:.3f} V, not at a rail")
        t0 = edges[0] - S.T_EDGE
        at = {k: float(np.interp(t0, w.x, w.y[:, j])) for k, j in
              (("vp", 0), ("ip", 3), ("vbn", 4), ("vbc", 5))}
        runs[name] = (dec, code, at)
    dec_s, code_s, at_s = runs["settled"]
    dec_p, code_p, at_p = runs["powerup"]
    # 1 LSB at the comparator input: IREF/16 through this corner's load
    r_load = (vdd - at_s["vp"]) / at_s["ip"]
    lsb_v = S.LSB * r_load
    errs = [abs(a[0] - b[0]) / lsb_v for a, b in zip(dec_p, dec_s)]
    figs = [
        ("pu_decision_err_lsb", max(errs), "LSB"),
        ("pu_first_decision_us", edges[0] * 1e6, "us"),
        ("pu_decisions_differ", sum(1 for a, b in zip(dec_p, dec_s) if a[1] != b[1]), "decisions"),
        ("pu_code_ref", code_p, "1"),
        ("settled_code_ref", code_s, "1"),
        ("pu_vbn_first_mv", (at_p["vbn"] - at_s["vbn"]) * 1e3, "mV"),
        ("pu_vbc_first_mv", (at_p["vbc"] - at_s["vbc"]) * 1e3, "mV"),
        ("lsb_at_input_uv", lsb_v * 1e6, "uV"),
    ] + [(f"pu_err{k}_lsb", e, "LSB") for k, e in enumerate(errs)] + [
        ("cpu_min", sum(S.CPU_S.values()) / 60, "min"),
    ]
    results.print_figures([results.Figure(n, v, u) for n, v, u in figs], source=source,
                          run=f"powerup {corner}, no mismatch")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (S.BenchError, results.ResultFileError, netlist.NetlistError, KeyError) as e:
        print(f"powerup bench failed: {e}", file=sys.stderr)
        sys.exit(1)
