#!/usr/bin/env python3
"""Static bench of blucaldac: calibration, then the static currents of all codes.

The two-deck method of the plan (blucaldac architecture, Benches and run budget: static;
design review DR6), run once for each corner and mismatch sample:

  deck 1 (transient): the logic (d_cosim) calibrates at N = 1 with CLK held at
      its transparent level (calibration needs no CLK); after DONE, code 512 is
      applied for 1.2 us (the plan's 200 ns leaves the bias 0.4 LSB off) and
      its settled output currents are taken.
  deck 2 (.dc): the same header and netlist; CAL = 0, the normal enables and
      the TRIM and RND codes found by deck 1 held as sources, CLK held
      transparent; 51 DC states over a state index (see state_list), from
      which the currents of all 1024 codes are built, and 8 codes solved
      directly that bound the error of that construction. (The plan's .dc of
      all 1024 codes took about 1 s a code: 17 minutes a run.)
  deck 3: deck 2 at the other temperature extreme and supply limit, with the
      codes deck 1 found (second plan review, case 1): inl_use_lsb,
      dnl_use_lsb.

The bench fails (exit 1) unless deck 2 reproduces deck 1's settled code-512
currents within 0.02 LSB, the construction meets every directly solved code
within 0.02 LSB (differential), I(OUTP) + I(OUTN) stays within 0.5 LSB of its
mean at every code, and every switch gate sits at a rail in every state.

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
T_RELEASE = 0.32e-6         # RST_N released after three CLKC cycles (the logic
                            # takes its reset state at a rising CLKC edge)
T_CODE = 15.0e-6            # code 512 applied (DONE is due at 0.37 + 14.4 us)
T_STOP = T_CODE + 1.2e-6    # code 512 held 1.2 us: the plan's 200 ns is too short
                            # for the bias, which a code step kicks (VBN +0.11 mV,
                            # recovering with about 300 ns; pending bias_recovery)
NAVG = 0                    # N = 1: transient devices are noiseless
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))   # the corner's supply
BYPASS = os.environ.get("BCD_BYPASS", "")

NCELL = 23
TRIM_BITS = [5] * 15 + [7]  # cells 0..14 MSB, 15 reference

TOP_PORTS = ([f"T{i}" for i in range(15)] + [f"B{i}" for i in range(6)]
             + ["CLK", "CLKC", "IREF", "CAL"] + [f"EN{i}" for i in range(23)]
             + [f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
             + [f"RND{i}" for i in range(16)] + ["CMP", "OUTP", "OUTN", "VDDA", "VSS"])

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
        "* The supply node is VDDA, not VDD: on an instance line this long ngspice's",
        "* parameter pass turns a node named like the parameter vdd into '{vdd}'.",
        wrap("XDUT", TOP_PORTS + ["blucaldac"]),
        "VSUP VDDA 0 {vdd}",
        "VSS VSS 0 0",
        f"IREF VDDA IREF {I_REF}",
        "* bench load: 1 pF from each output to ground (specification)",
        "CLP OUTP 0 1p",
        "CLN OUTN 0 1p",
        "* CLK held at the latches' transparent level",
        "VCLK CLK 0 {vdd}",
    ]


DATA = [f"T{k}" for k in range(15)] + [f"B{j}" for j in range(6)]


def bits(code):
    """Data bits T0..T14, B0..B5 of a code (thermometer MSBs, binary LSBs)."""
    return ([1 if code >= 64 * (k + 1) else 0 for k in range(15)]
            + [(code % 64 >> j) & 1 for j in range(6)])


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
    ]
    d.append(f"* code 0 until {T_CODE * 1e6:g} us, then code 512 (data edges of 1 ns)")
    for name, bit in zip(DATA, bits(512)):
        if bit:
            d.append(f"V{name} {name} 0 PWL(0 0 {T_CODE} 0 {T_CODE + 1e-9} {{vdd}})")
        else:
            d.append(f"V{name} {name} 0 0")
    saves = ["v(RST_N)", "v(DONE)", "v(ERR)", "v(CAL)", "v(CMP)", "v(CLKC)",
             "v(OUTP)", "v(OUTN)"] + LOAD_PROBES["ip"] + LOAD_PROBES["in"]
    saves += [f"v(TM{i})" for i in range(75)] + [f"v(TR{i})" for i in range(7)]
    saves += [f"v(RND{i})" for i in range(16)]
    d.append(wrap(".save", saves))
    d += [
        "* XSPICE makes ngspice cut trtol to 1; 7 (its default) took 30 % fewer",
        "* iterations with the same codes (first-cut timing runs). KLU solves this",
        "* 1300-device matrix twice as fast as the default solver.",
        f".option xtrtol=7 klu{BYPASS}",
        ".control",
        "* tmax 10 ns: with the default (the 1 ns print step) every 100 ns cycle",
        "* took 100 points; the edges and the comparator set their own steps",
        f"tran 10n {T_STOP} 0 10n",
        f"meas tran t_rel WHEN v(RST_N)={VDD / 2} RISE=1",
        f"meas tran t_done WHEN v(DONE)={VDD / 2} RISE=1",
        "let cal_time_us = (t_done - t_rel) * 1e6",
        "echo \"cal_time_us = $&cal_time_us\"",
        f"let ipx = {probe_sum('ip')}",
        f"let inx = {probe_sum('in')}",
        f"meas tran ip512 AVG ipx FROM={T_STOP - 50e-9} TO={T_STOP}",
        f"meas tran in512 AVG inx FROM={T_STOP - 50e-9} TO={T_STOP}",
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


# DC states of deck 2. A direct .dc of all 1024 codes took about 1 s a code
# (each code flips driver latches, and ngspice falls back to gmin stepping at
# every point): 17 minutes a run. So deck 2 solves 51 states of the same
# netlist in one .dc over a state index: code 0 and each data bit alone on it;
# code 1023 and each data bit cleared from it; and CHECK_CODES. A code's
# currents are code 0 plus the steps of its bits, each step taken between its
# value on the empty and on the full background in proportion to the code
# (first order in the output voltages, which move in proportion to the code).
# The CHECK_CODES, solved directly, bound the error of this reconstruction.
N_BITS = 21
CHECK_CODES = [512, 511, 341, 682, 64, 63, 960]
FULL = [1] * N_BITS


def state_list():
    empty = [0] * N_BITS
    states = [empty] + [[1 if i == k else 0 for i in range(N_BITS)] for k in range(N_BITS)]
    states += [FULL] + [[0 if i == k else 1 for i in range(N_BITS)] for k in range(N_BITS)]
    states += [bits(c) for c in CHECK_CODES]
    return states


def deck_static(state, use=None):
    """Deck 2: the found codes held as sources, CAL = 0, normal enables, CLK
    held transparent, a .dc over the state index of state_list(); writes
    I(OUTP), I(OUTN) and the worst switch-gate distance from a rail for each
    state. With use = (temp, vdd): the same at another temperature and supply
    (deck 3: codes found at power-up are used at any temperature and supply,
    second plan review, case 1)."""
    title = "* blucaldac static bench, deck 2: DC states with the found trims"
    if use is not None:
        title = (f"* blucaldac static bench, deck 3: the found trims used at {use[0]} C,"
                 f" {use[1]} V")
    d = common_lines(title)
    vdd_node = "{vdd}"
    if use is not None:
        d[d.index("VSUP VDDA 0 {vdd}")] = f"VSUP VDDA 0 {use[1]}"
        d[d.index("VCLK CLK 0 {vdd}")] = f"VCLK CLK 0 {use[1]}"
        vdd_node = str(use[1])
    vdd_num = VDD if use is None else use[1]
    d.append("* calibration idle: CAL = 0, the normal enables, the found codes held")
    d.append("VCAL CAL 0 0")
    for k in range(NCELL):
        on = k <= 14 or 16 <= k <= 21
        d.append(f"VEN{k} EN{k} 0 {vdd_node if on else 0}")
    for name in ([f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
                 + [f"RND{i}" for i in range(16)]):
        d.append(f"V{name} {name} 0 {vdd_node if state[name] else 0}")
    d.append("VCLKC CLKC 0 0")
    states = state_list()
    d.append("* the state index and each data bit as a table of it")
    d.append("VIDX IDX 0 0")
    for j, name in enumerate(DATA):
        pts = []
        for i, st in enumerate(states):
            pts.append(f"{i},{vdd_num if st[j] else 0}")
        d.append(wrap(f"B{name} {name} 0 V = pwl(v(IDX),", [p + "," for p in pts[:-1]] + [pts[-1] + ")"]))
    d.append(".option klu")
    gates = [f"v(xdut.xd{k}.{g})" for k in range(NCELL) for g in SWITCH_GATES]
    d.append(wrap(".save", ["v(IDX)"] + LOAD_PROBES["ip"] + LOAD_PROBES["in"] + gates))
    d.append(".control")
    if use is not None:
        d.append(f"option temp={use[0]}")
    d += [f"dc VIDX 0 {len(states) - 1} 1",
          f"let ip = {probe_sum('ip')}",
          f"let in = {probe_sum('in')}",
          "let rail = 0 * ip"]
    for g in gates:   # distance of each switch gate from its nearest rail, per state
        d.append(f"let dist = {vdd_num / 2} - abs({g} - {vdd_num / 2})")
        d.append("let rail = rail + (dist - rail) * (dist gt rail)")
    d += ["set wr_singlescale",
          f"wrdata {'states_dc.txt' if use is None else 'states_use.txt'} ip in rail",
          "echo \"states_done = 1\"",
          ".endc", ".end"]
    return "\n".join(d) + "\n", len(states)


def read_states(run_dir, name, n_states):
    wd = results.read_wrdata(os.path.join(run_dir, name), nvec=3, nrows=n_states,
                             singlescale=True)
    idx = [int(round(x)) for x in wd.x]
    if idx != list(range(n_states)):
        raise BenchError(f"{name}: the sweep is not states 0..{n_states - 1}")
    return [list(wd.y[:, j]) for j in range(3)]


def superpose(ip, inn, rail):
    """Currents of all 1024 codes from the states; the largest misfit at
    CHECK_CODES in LSB; the worst gate-rail distance of all states."""
    n = N_BITS
    a_p = [ip[1 + k] - ip[0] for k in range(n)]               # steps on code 0
    a_n = [inn[1 + k] - inn[0] for k in range(n)]
    b_p = [ip[n + 1] - ip[n + 2 + k] for k in range(n)]       # steps on code 1023
    b_n = [inn[n + 1] - inn[n + 2 + k] for k in range(n)]
    i_outp, i_outn = [], []
    for c in range(1024):
        w = c / 1023.0
        on = bits(c)
        i_outp.append(ip[0] + sum((1 - w) * x + w * y for x, y, o in zip(a_p, b_p, on) if o))
        i_outn.append(inn[0] + sum((1 - w) * x + w * y for x, y, o in zip(a_n, b_n, on) if o))
    checks = [(1023, n + 1)] + [(c, 2 * n + 2 + j) for j, c in enumerate(CHECK_CODES)]
    # judged on the differential current, from which INL and DNL come; each
    # side alone also carries a common part that grows with the code (0.08
    # LSB at full scale, tt, first cut), which I(OUTP) + I(OUTN) shows
    misfit = max(abs((ip[s] - inn[s]) - (i_outp[c] - i_outn[c])) / LSB for c, s in checks)
    return i_outp, i_outn, misfit, max(rail)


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


SPICEINIT = """* written by benches/static.py: the settings of every bench run
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set numdgt=10
"""


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    lib = os.path.join(ROOT, "build", "cosim", "bcd_cal.so")
    if not os.path.isfile(lib):
        raise BenchError(f"{lib} is missing: build it with `make cosim`")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    run = f"static {corner}, " + (f"mismatch seed {seed}" if seed else "no mismatch")
    with open(os.path.join(ROOT, "benches", "cal_logic.inc")) as f:
        logic = f.read().replace("$ROOT", ROOT)

    names = ([f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
             + [f"RND{i}" for i in range(16)] + ["ERR", "DONE"])
    wanted1 = ["cal_time_us", "ip512", "in512"] + [n.lower() + "_end" for n in names]
    f1 = run_ngspice(run_dir, "cal.sp", deck_calibration(logic), wanted1)
    vdd = VDD
    if not vdd > 0:
        raise BenchError("SIGNOFF_VDD is not set")
    state = {n: f1[n.lower() + "_end"] > vdd / 2 for n in names}
    for n in names:   # every logic output must sit at a rail at the end
        v = f1[n.lower() + "_end"]
        if min(abs(v), abs(vdd - v)) > 0.05 * vdd:
            raise BenchError(f"logic output {n} at {v:.3f} V, not at a rail")
    if not state["DONE"]:
        raise BenchError("DONE did not rise in the calibration transient")

    text, n_states = deck_static(state)
    run_ngspice(run_dir, "dc.sp", text, ["states_done"])
    sp, sn, sr = read_states(run_dir, "states_dc.txt", n_states)
    i_outp, i_outn, misfit, rail = superpose(sp, sn, sr)
    codes = list(range(1024))
    results.write_table(os.path.join(run_dir, "static_table.txt"), codes,
                        i_outp, i_outn, source="schematic", run=run)

    # self-checks of the two-deck method (DR6)
    s512 = 2 * N_BITS + 2 + CHECK_CODES.index(512)   # deck 2's own DC state of code 512
    dc_match = max(abs(sp[s512] - f1["ip512"]), abs(sn[s512] - f1["in512"])) / LSB
    total = [a + b for a, b in zip(i_outp, i_outn)]
    mean_total = sum(total) / len(total)
    spread = max(abs(t - mean_total) for t in total) / LSB
    rail_mv = rail * 1000

    i_diff = [a - b for a, b in zip(i_outp, i_outn)]
    L = lin.linearity(i_diff)
    boundary = max(abs(L.dnl[64 * k]) for k in range(1, 16))  # step into code 64k
    gain = lin.gain_error_pct(i_outp, I_REF)

    # the found codes used at the other temperature extreme and supply limit
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    use = (125 if temp < 50 else -40, 1.71 if VDD >= 1.8 else 1.89)
    text3, _ = deck_static(state, use=use)
    run_ngspice(run_dir, "use.sp", text3, ["states_done"])
    up, un, misfit3, rail3 = superpose(*read_states(run_dir, "states_use.txt", n_states))
    L3 = lin.linearity([a - b for a, b in zip(up, un)])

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
        ("superpose_misfit_lsb", max(misfit, misfit3), "LSB"),
        ("inl_use_lsb", L3.inl_lsb, "LSB"),
        ("dnl_use_lsb", L3.dnl_lsb, "LSB"),
        ("use_temp_c", use[0], "C"),
        ("use_vdd_v", use[1], "V"),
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
    if misfit > 0.02 or misfit3 > 0.02:
        failed.append(f"the reconstruction misses a directly solved code by {max(misfit, misfit3):.4f} LSB (limit 0.02)")
    if max(rail_mv, rail3 * 1000) > 0.05 * 1.71 * 1000:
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
