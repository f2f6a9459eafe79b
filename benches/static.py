#!/usr/bin/env python3
"""Static bench of blucaldac: calibration, then the static currents of all codes.

The two-deck method of the plan (architecture, Benches and run budget: static;
design review DR6), run once for each corner and mismatch sample:

  deck 1 (transient): the logic (d_cosim) calibrates at N = 1 with CLK held at
      its transparent level (calibration needs no CLK); after DONE, code 512 is
      applied for 200 ns and its settled output currents are taken.
  deck 2 (.dc): the same header and netlist; CAL = 0, the normal enables and
      the TRIM and RND codes found by deck 1 held as sources, CLK held
      transparent, one code source swept 0..1023 through behavioural bit
      decoders.

The bench fails (exit 1) unless deck 2 reproduces deck 1's settled code-512
currents within 0.02 LSB, I(OUTP) + I(OUTN) stays within 0.5 LSB of its mean
at every code, and every switch gate sits at a rail at every code.

It prints the figures of the limits file (inl_lsb, dnl_lsb, cal_time_us,
gain_error_pct) and beside them best-fit INL, DNL at the MSB boundaries, the
trim codes and the smallest trim-code margin (DR3), and the self-check figures.
Output currents are the load resistors' body currents: I(OUTP) is the current
that the DAC draws from VDD through the OUTP load.

Environment (signoff's command-bench contract): SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_SEED. Run from the
project's root.
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from blucaldac import linearity as lin  # noqa: E402
from blucaldac import results  # noqa: E402

I_REF = 31.25e-6            # bench reference current (specification, conventions)
LSB = I_REF / 16.0
T_RELEASE = 1.0e-6          # RST_N released 1 us after the start
T_CODE = 17.0e-6            # code 512 applied (DONE is due at 1 + 14.4 us)
T_STOP = T_CODE + 200e-9    # 200 ns of code 512
NAVG = 0                    # N = 1: transient devices are noiseless

NCELL = 23
TRIM_BITS = [5] * 15 + [7]  # cells 0..14 MSB, 15 reference

TOP_PORTS = ([f"T{i}" for i in range(15)] + [f"B{i}" for i in range(6)]
             + ["CLK", "CLKC", "IREF", "CAL"] + [f"EN{i}" for i in range(23)]
             + [f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
             + [f"RND{i}" for i in range(16)] + ["CMP", "OUTP", "OUTN", "VDD", "VSS"])

# Switch gates of each driver, as the driver cell names them (bcd_driver).
SWITCH_GATES = ("gp", "gn")

LOAD_PROBES = {
    "ip": ["@r.xdut.xload.xrp1.x0.rbody[i]", "@r.xdut.xload.xrp2.x0.rbody[i]"],
    "in": ["@r.xdut.xload.xrn1.x0.rbody[i]", "@r.xdut.xload.xrn2.x0.rbody[i]"],
}


class BenchError(RuntimeError):
    pass


def wrap(head, items, width=78):
    out, cur = [], head
    for it in items:
        if len(cur) + 1 + len(it) > width:
            out.append(cur)
            cur = "+"
        cur += " " + it
    out.append(cur)
    return "\n".join(out)


def common_lines(title):
    """Header, netlist, top level and the bench's fixed sources."""
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/blucaldac.spice",
        wrap("XDUT", TOP_PORTS + ["blucaldac"]),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"IREF VDD IREF {I_REF}",
        "* bench load: 1 pF from each output to ground (specification)",
        "CLP OUTP 0 1p",
        "CLN OUTN 0 1p",
        "* CLK held at the latches' transparent level",
        "VCLK CLK 0 {vdd}",
    ]


def decoder_lines():
    """Behavioural bit decoders from the code node CODE (a voltage 0..1023)."""
    out = ["* thermometer and binary bits of the code (behavioural decoders)"]
    for k in range(15):
        out.append(f"BT{k} T{k} 0 V = v(CODE) > {64 * (k + 1) - 0.5} ? {{vdd}} : 0")
    for j in range(6):
        w = 1 << j
        out.append(f"BB{j} B{j} 0 V = {{vdd}} * (floor((v(CODE) + 0.25) / {w})"
                   f" - 2 * floor((v(CODE) + 0.25) / {2 * w}))")
    return out


def probe_sum(name):
    return " + ".join(LOAD_PROBES[name])


def deck_calibration(logic_text):
    d = common_lines("* blucaldac static bench, deck 1: calibration at N = 1, then code 512")
    d += [
        "* the logic, through d_cosim",
        logic_text,
        "VCLKC CLKC 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)",
        f"VRST RST_N 0 PWL(0 0 {T_RELEASE} 0 {T_RELEASE + 1e-9} {{vdd}})",
        f"VNAVG NAVG 0 {'{vdd}' if NAVG else 0}",
        f"VCODE CODE 0 PWL(0 0 {T_CODE} 0 {T_CODE + 1e-9} 512)",
    ]
    d += decoder_lines()
    saves = ["v(RST_N)", "v(DONE)", "v(ERR)", "v(CAL)", "v(CMP)", "v(CLKC)",
             "v(OUTP)", "v(OUTN)"] + LOAD_PROBES["ip"] + LOAD_PROBES["in"]
    saves += [f"v(TM{i})" for i in range(75)] + [f"v(TR{i})" for i in range(7)]
    saves += [f"v(RND{i})" for i in range(16)]
    d.append(wrap(".save", saves))
    d += [
        ".control",
        f"tran 1n {T_STOP}",
        "meas tran t_rel WHEN v(RST_N)={vdd}/2 RISE=1",
        "meas tran t_done WHEN v(DONE)={vdd}/2 RISE=1",
        "let cal_time_us = (t_done - t_rel) * 1e6",
        "echo \"cal_time_us = $&cal_time_us\"",
        f"meas tran ip512 AVG {probe_sum('ip')} FROM={T_STOP - 50e-9} TO={T_STOP}",
        f"meas tran in512 AVG {probe_sum('in')} FROM={T_STOP - 50e-9} TO={T_STOP}",
        "echo \"ip512 = $&ip512\"",
        "echo \"in512 = $&in512\"",
    ]
    t_end = T_STOP - 1e-9
    for name in ([f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
                 + [f"RND{i}" for i in range(16)] + ["ERR", "DONE"]):
        d.append(f"meas tran {name.lower()}_end FIND v({name}) AT={t_end}")
        d.append(f"echo \"{name.lower()}_end = ${name.lower()}_end\"".replace("$", "$&"))
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def deck_static(state):
    d = common_lines("* blucaldac static bench, deck 2: .dc of the code with the found trims")
    vdd_node = "{vdd}"
    d.append("* calibration idle: CAL = 0, the normal enables, the found codes held")
    d.append("VCAL CAL 0 0")
    for k in range(NCELL):
        on = k <= 14 or 16 <= k <= 21
        d.append(f"VEN{k} EN{k} 0 {vdd_node if on else 0}")
    for name in ([f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
                 + [f"RND{i}" for i in range(16)]):
        d.append(f"V{name} {name} 0 {vdd_node if state[name] else 0}")
    d.append("VCLKC CLKC 0 0")
    d.append("VCODE CODE 0 0")
    d += decoder_lines()
    gates = [f"v(xdut.xd{k}.{g})" for k in range(NCELL) for g in SWITCH_GATES]
    d.append(wrap(".save", ["v(CODE)"] + LOAD_PROBES["ip"] + LOAD_PROBES["in"] + gates))
    d += [".control", "dc VCODE 0 1023 1",
          f"let ip = {probe_sum('ip')}",
          f"let in = {probe_sum('in')}",
          "let rail = 0"]
    # distance of each switch gate from its nearest rail, worst over all codes
    for g in gates:
        d.append(f"let dist = vecmax({{vdd}}/2 - abs({g} - {{vdd}}/2))")
        d.append("if dist > rail\n let rail = dist\nend")
    d += ["let gate_rail_mv = rail * 1000",
          "echo \"gate_rail_mv = $&gate_rail_mv\"",
          "set wr_singlescale",
          "wrdata static_dc.txt ip in",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


def run_ngspice(run_dir, deck_name, text, wanted):
    path = os.path.join(run_dir, deck_name)
    with open(path, "w") as f:
        f.write(text)
    log = path[:-3] + ".log"
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck_name], cwd=run_dir,
                             stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        lines = f.read().splitlines()
    errors = [ln for ln in lines if re.search(r"\berror\b", ln, re.I)
              and "no error" not in ln.lower()]
    if rc != 0 or errors:
        raise BenchError(f"{deck_name}: ngspice exit {rc}; " + "; ".join(errors[:5]))
    if any("failed" in ln and "measure" in ln.lower() for ln in lines):
        raise BenchError(f"{deck_name}: a measurement failed (see {log})")
    figs = {}
    for ln in lines:
        m = FIG.match(ln.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    missing = [w for w in wanted if w not in figs]
    if missing:
        raise BenchError(f"{deck_name}: no value printed for {', '.join(missing)} (see {log})")
    return figs


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "?")
    run = f"static {corner} seed {seed}"
    with open(os.path.join(ROOT, "benches", "cal_logic.inc")) as f:
        logic = f.read().replace("$ROOT", ROOT)

    names = ([f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
             + [f"RND{i}" for i in range(16)] + ["ERR", "DONE"])
    wanted1 = ["cal_time_us", "ip512", "in512"] + [n.lower() + "_end" for n in names]
    f1 = run_ngspice(run_dir, "cal.sp", deck_calibration(logic), wanted1)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    state = {n: f1[n.lower() + "_end"] > vdd / 2 for n in names}
    for n in names:   # every logic output must sit at a rail at the end
        v = f1[n.lower() + "_end"]
        if min(abs(v), abs(vdd - v)) > 0.05 * vdd:
            raise BenchError(f"logic output {n} at {v:.3f} V, not at a rail")
    if not state["DONE"]:
        raise BenchError("DONE did not rise in the calibration transient")

    f2 = run_ngspice(run_dir, "dc.sp", deck_static(state), ["gate_rail_mv"])
    wd = results.read_wrdata(os.path.join(run_dir, "static_dc.txt"), nvec=2,
                             nrows=1024, singlescale=True)
    codes = [int(round(c)) for c in wd.x]
    if codes != list(range(1024)):
        raise BenchError("static_dc.txt: the sweep is not codes 0..1023")
    i_outp, i_outn = list(wd.y[:, 0]), list(wd.y[:, 1])
    results.write_table(os.path.join(run_dir, "static_table.txt"), codes,
                        i_outp, i_outn, source="schematic", run=run)

    # self-checks of the two-deck method (DR6)
    dc_match = max(abs(i_outp[512] - f1["ip512"]), abs(i_outn[512] - f1["in512"])) / LSB
    total = [a + b for a, b in zip(i_outp, i_outn)]
    mean_total = sum(total) / len(total)
    spread = max(abs(t - mean_total) for t in total) / LSB
    rail_mv = f2["gate_rail_mv"]

    i_diff = [a - b for a, b in zip(i_outp, i_outn)]
    L = lin.linearity(i_diff)
    boundary = max(abs(L.dnl[64 * k]) for k in range(1, 16))  # step into code 64k
    gain = lin.gain_error_pct(i_outp, I_REF)

    codes_m = [sum((1 << b) for b in range(5) if state[f"TM{5 * k + b}"]) for k in range(15)]
    code_r = sum((1 << b) for b in range(7) if state[f"TR{b}"])
    margins = [min(c, 31 - c) / 32 for c in codes_m] + [min(code_r, 127 - code_r) / 128]
    figs = [
        ("inl_lsb", L.inl_lsb, "LSB"),
        ("dnl_lsb", L.dnl_lsb, "LSB"),
        ("cal_time_us", f1["cal_time_us"], "us"),
        ("gain_error_pct", gain, "%"),
        ("inl_bestfit_lsb", L.inl_bestfit_lsb, "LSB"),
        ("dnl_boundary_lsb", boundary, "LSB"),
        ("trim_margin_frac", min(margins), "1"),
        ("err", 1.0 if state["ERR"] else 0.0, "1"),
        ("dc_match_lsb", dc_match, "LSB"),
        ("sum_spread_lsb", spread, "LSB"),
        ("gate_rail_mv", rail_mv, "mV"),
        ("code_ref", code_r, "1"),
    ] + [(f"code_m{k}", c, "1") for k, c in enumerate(codes_m)]
    results.print_figures([results.Figure(n, v, u) for n, v, u in figs],
                          source="schematic", run=run,
                          csv_path=os.path.join(run_dir, "static_figures.csv"))

    failed = []
    if dc_match > 0.02:
        failed.append(f"deck 2 misses deck 1's code-512 currents by {dc_match:.4f} LSB (limit 0.02)")
    if spread > 0.5:
        failed.append(f"I(OUTP) + I(OUTN) strays {spread:.3f} LSB from its mean (limit 0.5)")
    if rail_mv > 0.05 * vdd * 1000:
        failed.append(f"a switch gate sits {rail_mv:.1f} mV from its rail")
    if failed:
        raise BenchError("self-check failed: " + "; ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, results.ResultFileError, KeyError) as e:
        print(f"static bench failed: {e}", file=sys.stderr)
        sys.exit(1)
