#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# static.py: calibration transient, then the static currents of all codes
# ------------------------------------------------------------------------------
"""Command bench (signoff): python3 benches/static.py, from the project's root,
with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_SEED set. Exits 1 when a simulation or a self-check
fails. benches/comparator_transfer.py takes its simulator settings from here.
"""
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from blucaldac import linearity as lin  # noqa: E402
from blucaldac import netlist  # noqa: E402
from blucaldac import results  # noqa: E402

# bench conditions (specification, conventions)
I_REF = 31.25e-6
LSB = I_REF / 16.0
NAVG = 0                    # N = 1: transient devices are noiseless

# calibration clock: CLKC rises at 50 + 100 m ns (0.5 ns edge) and falls at
# 100 m ns (1 ns edge, the deciding one). A 1 ns rising ramp held the
# comparator's clock gate in its linear region at ff_cold, where ngspice rang
# from point to point through it (289 Newton iterations an edge against 45 at
# tt); 0.5 ns cures it, and the comparator bench shows the circuit itself
# decides alike with 0.5, 1 and 2 ns edges (datasheet section 10).
T_CLKC = 100e-9
T_EDGE = 1e-9               # falling edge
T_RISE = 0.5e-9             # rising edge
T_RELEASE = 0.32e-6         # RST_N released after three CLKC cycles: the logic
                            # takes its reset state at a rising CLKC edge
T_E0 = 0.35e-6              # E0, the first rising CLKC edge with RST_N high
CAL_CYCLES = 144            # E0 to DONE at N = 1 (rtl/bcd_cal.sv, cycle count)
T_CODE = 15.0e-6            # code 512 applied (DONE is due at E144, 14.75 us)
T_HOLD = 0.3e-6             # code 512 held before its currents are taken: the
                            # bias is within 0.01 LSB 300 ns after a code step
                            # (bias recovery bench)
T_STOP = T_CODE + T_HOLD
CLKC_PULSES = int(round((T_E0 - T_CLKC / 2) / T_CLKC)) + CAL_CYCLES + 1   # through E144

# Step control of every calibration transient: deck 1 here and the comparator
# transfer bench. The comparator decides from the falling CLKC edge; a step as
# long as the latch's regeneration time constant makes the decision depend on
# the step sequence, which depends on the input: decisions were non-monotonic
# in the input with tmax 10 ns and trtol 7 alone. Inside each decision window
# the truncation error of three dummy capacitors bounds the step, and over
# the 5 ns before it breakpoints do; elsewhere tmax and the circuit's own
# truncation error do.
TMAX = 10e-9
SIM_OPTIONS = "xtrtol=7 klu"
WINDOW_START = 0.3e-9       # decision window, from the falling CLKC edge: the
WINDOW_STOP = 2.5e-9        # StrongARM's integration and regeneration to 0.1 V
WINDOW_STEP = 0.1e-9        # longest step allowed inside a window
# Step bound: BOUND_V cos(BOUND_W t - k 60 deg) on BOUND_C, k = 0, 1, 2,
# switched on by an envelope of time for each window. Breakpoints every 0.2 ns
# bounded it before, but ngspice restarts at a tenth of the gap after each
# breakpoint (56 points a window). Each charge stays below chgtol, so its
# truncation error at trtol 7 allows steps of about (5e-15 / (Q W^3 |cos|))^(1/3)
# whatever the circuit does; three phases keep |cos| above 0.87 on one of them,
# so the bound moves by under 5 % (two phases: 19 %, and about one step in
# two rejected inside the windows).
BOUND_W = 1.25e10           # rad/s: steps of 0.084 to 0.091 ns
BOUND_V = 5.0               # V: 5 fC on BOUND_C, half of chgtol
BOUND_C = 1e-15
BOUND_RISE = 0.1e-9         # envelope up from the falling edge, down after
BOUND_FALL = 0.2e-9         # the window (smoothstep in each)

# Ahead of each decision the trapezoidal rule rang on the cell node S (time
# constant about 0.5 ns) at the 10 ns steps after a trim change: tens of uV
# at the input read 1 ns before the edge, on the extracted array. Breakpoints
# 1 ns apart from 6 ns before the edge restart the step at first order and
# hold it at 0.52 ns or less, so the input read and integrated is that of a
# tmax 0.5 ns run within 0.2 uV (doc/failures.md).
QUIET_START = -6e-9         # settled-input breakpoints, from the falling edge
QUIET_STOP = -T_EDGE        # to the point where the input is read
QUIET_BREAK = 1e-9

NCELL = 23
TRIM_BITS = [5] * 15 + [7]  # cells 0..14 MSB, 15 reference

TOP_PORTS = ([f"T{i}" for i in range(15)] + [f"B{i}" for i in range(6)]
             + ["CLK", "CLKC", "IREF", "CAL", "STB"] + [f"EN{i}" for i in range(23)]
             + [f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
             + [f"RND{i}" for i in range(16)] + ["CMP", "OUTP", "OUTN", "VDDA", "VSS"])
TRIMS = ([f"TM{i}" for i in range(75)] + [f"TR{i}" for i in range(7)]
         + [f"RND{i}" for i in range(16)])
DATA = [f"T{k}" for k in range(15)] + [f"B{j}" for j in range(6)]

# switch gates of each driver (bcd_driver)
SWITCH_GATES = ("gp", "gn")

# output currents: the load resistors' body currents
LOAD_PROBES = {
    "ip": ["@r.xdut.xload.xrp1.x0.rbody[i]", "@r.xdut.xload.xrp2.x0.rbody[i]"],
    "in": ["@r.xdut.xload.xrn1.x0.rbody[i]", "@r.xdut.xload.xrn2.x0.rbody[i]"],
}

# self-check limits
DC_MATCH_LSB = 0.02         # deck 2's code 512 against deck 1's settled currents
MISFIT_LSB = 0.02           # construction against the directly solved codes
SUM_SPREAD_LSB = 0.5        # I(OUTP) + I(OUTN) about its mean, every code
DRIFT_LSB = 0.002           # a state's differential current over its hold's last quarter
PRECAL_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")   # figures before calibration
GATE_RAIL_FRAC = 0.05       # switch gate from its rail, of the lowest supply
DONE_SLIP = 5e-9            # DONE against its schedule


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


def event_rises():
    """Rising CLKC edges (n of E(n)) at which the logic's outputs change at
    N = 1: E0 (enables), E16 to E23 (STB, the reference search), for each
    cell k E(25 + 7k) to E(30 + 7k) (STB, its search, the swap), E144
    (DONE). At the others only the logic's counters move."""
    cycles = [0] + list(range(16, 24))
    cycles += [25 + 7 * k + i for k in range(15) for i in range(6)]
    return cycles + [CAL_CYCLES]


def decision_edges():
    """Falling CLKC edges whose decision the logic uses at N = 1: the decision
    sampled at E(n) is made from the falling edge 50 ns before it; 7 reference
    bits at E17..E23, then 5 bits of cell k at E(26 + 7k)..E(30 + 7k)."""
    cycles = list(range(17, 24)) + [26 + 7 * k + b for k in range(15) for b in range(5)]
    return [T_E0 + (n - 0.5) * T_CLKC for n in cycles]


def window_min_points():
    """Time points a decision window holds at least under its step bound."""
    return int(np.ceil((WINDOW_STOP - WINDOW_START) / WINDOW_STEP - 1e-9)) + 1


def quiet_points():
    """Breakpoints ahead of one falling CLKC edge, from that edge, up to the
    point where the input is read."""
    n = int(round((QUIET_STOP - QUIET_START) / QUIET_BREAK))
    return [QUIET_START + k * QUIET_BREAK for k in range(n + 1)]


def step_control(edges, corners=()):
    """The simulator options and sources that bound the time step ahead of
    and inside the decision window of each falling CLKC edge in edges:
    breakpoints from QUIET_START to QUIET_STOP and at the window's start, and
    the truncation error of the bound's capacitors from the edge to the
    window's end."""
    lines = [f".option {SIM_OPTIONS}",
             f"* step bound: a breakpoint every {QUIET_BREAK * 1e9:g} ns from"
             f" {-QUIET_START * 1e9:g} to {-QUIET_STOP * 1e9:g} ns before each falling",
             "* CLKC edge that carries a decision and one at its window's start;",
             "* at the corners of the CLKC edges where something happens;",
             f"* from {WINDOW_START * 1e9:g} to {WINDOW_STOP * 1e9:g} ns after it"
             " the dummy capacitors' truncation error"]
    bps = sorted({round(t + w, 15) for t in edges for w in quiet_points() + [WINDOW_START]}
                 | {round(t, 15) for t in corners})
    pts = [f"{t:.6e} 0" for t in bps]
    lines += [wrap("VSTEP STEP 0 PWL(", pts + [")"]), "RSTEP STEP 0 1k"]
    env = ["0,0,"]
    for t in edges:
        env += [f"{t:.6e},0,", f"{t + BOUND_RISE:.6e},1,",
                f"{t + WINDOW_STOP:.6e},1,", f"{t + WINDOW_STOP + BOUND_FALL:.6e},0,"]
    # pwl() of a B source extrapolates its last segment: end on a flat one
    env.append(f"{edges[-1] + 1.0:.6e},0)")
    lines.append(wrap("BSTEPENV STEPENV 0 V = pwl(time,", env))
    smooth = "v(STEPENV)*v(STEPENV)*(3-2*v(STEPENV))"
    for k in range(3):
        lines += [f"BSTEPQ{k} STEPQ{k} 0 V = {BOUND_V:g}*{smooth}"
                  f"*cos({BOUND_W:g}*time-{np.pi * k / 3:.6f})",
                  f"CSTEPQ{k} STEPQ{k} 0 {BOUND_C:g}"]
    return lines


def clkc_lines(n_pulses=CLKC_PULSES, t_stop=T_STOP):
    """CLKC as a B source of time, which sets no breakpoints: n_pulses
    cycles, then low (the comparator idles and the logic with it after the
    edge that raises DONE). Breakpoints are set only at the corners of the
    rising edges where the logic's outputs change and of the falling edges
    that carry a decision (step_control()): at every other corner ngspice
    restarted its step at first order and took some 15 points to climb back,
    and in those cycles STB is low, so CLKC reaches only the logic's counters
    and the comparator's clock gate, which STB holds."""
    pts = ["0,0,"]
    for m in range(n_pulses):
        tr = T_CLKC / 2 + m * T_CLKC
        pts += [f"{tr:.6e},0,", f"{tr + T_RISE:.6e},1,",
                f"{tr + T_CLKC / 2:.6e},1,", f"{tr + T_CLKC / 2 + T_EDGE:.6e},0,"]
    # pwl() of a B source extrapolates its last segment: end on a flat one
    pts.append(f"{t_stop + 1e-6:.6e},0)")
    return ["* CLKC: 0.5 ns rising and 1 ns falling edges; no breakpoints of its own",
            wrap("BCLKC CLKC 0 V = {vdd}*pwl(time,", pts)]


def clkc_corners():
    """Breakpoints of CLKC: both corners of each rising edge in event_rises()
    and of each falling edge in decision_edges()."""
    out = []
    for n in event_rises():
        tr = T_E0 + n * T_CLKC
        out += [tr, tr + T_RISE]
    for tf in decision_edges():
        out += [tf, tf + T_EDGE]
    return out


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
    ] + clkc_lines() + [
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
    saves += [f"v({n})" for n in TRIMS]
    d.append(wrap(".save", saves))
    d += step_control(decision_edges(), clkc_corners())
    d += [
        ".control",
        f"tran 10n {T_STOP} 0 {TMAX}",
        "rusage totiter traniter tranpoints tranaccept tranrejected trantime",
        "set wr_singlescale",
        "wrdata cal_wave.txt v(OUTP) v(OUTN) v(CMP)",
        f"meas tran t_rel WHEN v(RST_N)={VDD / 2} RISE=1",
        f"meas tran t_done WHEN v(DONE)={VDD / 2} RISE=1",
        "let cal_time_us = (t_done - t_rel) * 1e6",
        "echo \"cal_time_us = $&cal_time_us\"",
        "echo \"t_done_s = $&t_done\"",
        f"let ipx = {probe_sum('ip')}",
        f"let inx = {probe_sum('in')}",
        f"meas tran ip512 AVG ipx FROM={T_STOP - 50e-9} TO={T_STOP}",
        f"meas tran in512 AVG inx FROM={T_STOP - 50e-9} TO={T_STOP}",
        "echo \"ip512 = $&ip512\"",
        "echo \"in512 = $&in512\"",
    ]
    t_end = T_STOP - 1e-9
    for name in TRIMS + ["ERR", "DONE"]:
        low = name.lower()
        d.append(f"meas tran {low}_end FIND v({name}) AT={t_end}")
        d.append(f"echo \"{low}_end = $&{low}_end\"")
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


# Static states. A .dc of all 1024 codes takes about 2 s a code (every point
# falls back to gmin stepping), so each trim set is solved in 51 states:
# code 0 and each data bit alone on it; code 1023 and each data bit cleared
# from it; and CHECK_CODES. A code's currents are code 0 plus the steps of its
# bits, each taken between its value on the empty and on the full background
# in proportion to the code (first order in the output voltages, which move in
# proportion to the code). The CHECK_CODES, solved directly, bound the error
# of this construction.
N_BITS = 21
CHECK_CODES = [512, 511, 341, 682, 64, 63, 960]
FULL = [1] * N_BITS

# The states are solved as one transient that holds each state until it has
# settled, each point starting from the one before. As separate .dc points
# every state was solved from scratch by gmin stepping: 3.6 CPU-seconds a
# state at tt, 15 at ff_cold, and at -40 C, 1.71 V it failed on most states
# and left some off their solution. A state's currents are read at the end of
# its hold; their drift over the hold's last quarter bounds what is left.
STATE_HOLD = 1.0e-6         # each state: the bias is within 0.01 LSB 300 ns
                            # after a code step (bias recovery bench)
FIRST_HOLD = 3.0e-6         # first state of a trim set: trims changed, or the
                            # operating point
# Data and trim edges of 0.2 ns: while a 1 ns edge ramps, each changing
# driver's input gate and latch sit in their high-gain region for several
# time points, and at ff and -40 C each of those points took 6 to 15 Newton
# iterations (doc/failures.md).
STATE_EDGE = 0.2e-9
STATE_TMAX = 0.25e-6
DRIFT_FRAC = 0.25           # drift read over the hold's last quarter
# Gear, not the trapezoidal rule: steps far longer than the circuit's time
# constants left the trapezoidal rule ringing from point to point (0.23 LSB
# over a hold's last quarter, switch gates 24 mV off their rails). Only the
# end of each hold is read, so the truncation error is loose (trtol 50).
STATE_OPTIONS = "klu method=gear trtol=50"


def state_list():
    empty = [0] * N_BITS
    states = [empty] + [[1 if i == k else 0 for i in range(N_BITS)] for k in range(N_BITS)]
    states += [FULL] + [[0 if i == k else 1 for i in range(N_BITS)] for k in range(N_BITS)]
    states += [bits(c) for c in CHECK_CODES]
    return states


def precal_trims():
    """Trims before calibration: each at mid code (TM bit 4 of every cell and
    TR bit 6), RND off."""
    return {n: n in ([f"TM{5 * k + 4}" for k in range(15)] + ["TR6"]) for n in TRIMS}


def state_times(n_sets):
    """Start and end of every state, set after set: [(start, end)] per set."""
    out, t = [], 0.0
    for _ in range(n_sets):
        spans = []
        for i in range(len(state_list())):
            hold = FIRST_HOLD if i == 0 else STATE_HOLD
            spans.append((t, t + hold))
            t += hold
        out.append(spans)
    return out


def deck_states(trim_sets, use=None):
    """Deck 2: CAL = 0, normal enables, CLK held transparent; for each trim set
    (name -> bool) in turn, the states of state_list() held one after another
    in one transient; writes I(OUTP), I(OUTN) and the worst switch-gate
    distance from a rail at every time point. With use = (temp, vdd): deck 3,
    the same at another temperature and supply (codes found at power-up are
    used at any temperature and supply)."""
    title = "* blucaldac static bench, deck 2: static states with the found and the mid trims"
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
    d.append("* calibration idle: CAL = 0, STB = 0, the normal enables")
    d.append("VCAL CAL 0 0")
    d.append("VSTB STB 0 0")
    for k in range(NCELL):
        on = k <= 14 or 16 <= k <= 21
        d.append(f"VEN{k} EN{k} 0 {vdd_node if on else 0}")
    d.append("VCLKC CLKC 0 0")
    times = state_times(len(trim_sets))
    states = state_list()
    d.append("* trims: each set from the start of its first state")
    for name in TRIMS:
        pts = []
        for s, ts in enumerate(trim_sets):
            v = vdd_num if ts[name] else 0
            t0 = times[s][0][0]
            pts += [f"{t0:.6e} {v}" if s == 0 else f"{t0 + STATE_EDGE:.6e} {v}"]
            if s + 1 < len(trim_sets):
                pts.append(f"{times[s + 1][0][0]:.6e} {v}")
        d.append(wrap(f"V{name} {name} 0 PWL(", pts + [")"]))
    d.append(f"* data: the states in turn, {STATE_EDGE * 1e9:g} ns edges")
    for j, name in enumerate(DATA):
        pts = []
        for s in range(len(trim_sets)):
            for (t0, t1), st in zip(times[s], states):
                v = vdd_num if st[j] else 0
                pts += [f"{t0 + STATE_EDGE if t0 > 0 else 0:.6e} {v}", f"{t1:.6e} {v}"]
        d.append(wrap(f"V{name} {name} 0 PWL(", pts + [")"]))
    d.append(f".option {STATE_OPTIONS}")
    gates = [f"v(xdut.xd{k}.{g})" for k in range(NCELL) for g in SWITCH_GATES]
    d.append(wrap(".save", LOAD_PROBES["ip"] + LOAD_PROBES["in"] + gates))
    t_stop = times[-1][-1][1]
    d.append(".control")
    if use is not None:
        d.append(f"option temp={use[0]}")
    d += [f"tran {STATE_TMAX:g} {t_stop:.6e} 0 {STATE_TMAX:g}",
          "rusage totiter traniter tranpoints",
          f"let ip = {probe_sum('ip')}",
          f"let in = {probe_sum('in')}",
          "let rail = 0 * ip"]
    for g in gates:   # distance of each switch gate from its nearest rail
        d.append(f"let dist = {vdd_num / 2} - abs({g} - {vdd_num / 2})")
        d.append("let rail = rail + (dist - rail) * (dist gt rail)")
    d += ["set wr_singlescale",
          f"wrdata {states_file(use)} ip in rail",
          "echo \"states_done = 1\"",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def states_file(use):
    return f"states_{'use' if use is not None else 'dc'}.txt"


def read_states(run_dir, name, n_sets):
    """Per trim set: I(OUTP), I(OUTN) and the gate-rail distance of every
    state at the end of its hold, and the largest drift of the differential
    current over the hold's last quarter (A)."""
    wd = results.read_wrdata(os.path.join(run_dir, name), nvec=3, singlescale=True)
    times = state_times(n_sets)
    if not wd.x[-1] >= times[-1][-1][1] * (1 - 1e-9):
        raise BenchError(f"{name}: the transient ends at {wd.x[-1]:.4e} s, before its last state")
    out = []
    for spans in times:
        cols, drift = [[], [], []], 0.0
        for t0, t1 in spans:
            at = [float(np.interp(t1, wd.x, wd.y[:, j])) for j in range(3)]
            tq = t1 - DRIFT_FRAC * (t1 - t0)
            before = [float(np.interp(tq, wd.x, wd.y[:, j])) for j in range(2)]
            drift = max(drift, abs((at[0] - at[1]) - (before[0] - before[1])))
            for j in range(3):
                cols[j].append(at[j])
        out.append((cols, drift))
    return out


def superpose(ip, inn, rail):
    """Currents of all 1024 codes from the states of state_list() (I(OUTP),
    I(OUTN), gate-rail distance per state, in that order); returns them, the
    largest misfit at the directly solved codes in LSB (differential), and the
    worst gate-rail distance of all states."""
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
    # side alone also carries a common part that grows with the code, which
    # I(OUTP) + I(OUTN) shows
    misfit = max(abs((ip[s] - inn[s]) - (i_outp[c] - i_outn[c])) / LSB for c, s in checks)
    return i_outp, i_outn, misfit, max(rail)


def gain_pct(ip):
    """Gain error in % from the directly solved states of code 0 and code 1023
    (state_list() order): exact, where each side of the construction carries a
    common part that cancels only in the differential."""
    table = [ip[0]] * 1023 + [ip[N_BITS + 1]]
    return lin.gain_error_pct(table, I_REF)


def decisions(t, vp, vn, cmp_, vdd, edges):
    """For each decision edge: the input V(OUTP) - V(OUTN) 1 ns before it,
    the decision (CMP just before the next rising edge), the time points in
    its window and the longest step there."""
    import numpy as np
    out = []
    for tf in edges:
        t0 = tf - T_EDGE
        vin = float(np.interp(t0, t, vp) - np.interp(t0, t, vn))
        q = bool(np.interp(tf + T_CLKC / 2 - T_EDGE, t, cmp_) > vdd / 2)
        w = t[(t >= tf + WINDOW_START - 1e-15) & (t <= tf + WINDOW_STOP + 1e-15)]
        out.append((vin, q, len(w), float(np.max(np.diff(w))) if len(w) > 1 else float("inf")))
    return out


def threshold_misses(vin, q):
    """Decisions that disagree with the best single threshold on the input,
    and the gap between the highest input decided 0 and the lowest decided 1
    (negative when the two overlap)."""
    order = sorted(set(vin))
    cands = [order[0] - 1.0] + [(a + b) / 2 for a, b in zip(order, order[1:])] + [order[-1] + 1.0]
    bad = min(sum(1 for v, d in zip(vin, q) if d != (v > th)) for th in cands)
    zeros = [v for v, d in zip(vin, q) if not d]
    ones = [v for v, d in zip(vin, q) if d]
    gap = (min(ones) - max(zeros)) if zeros and ones else float("inf")
    return bad, gap


def self_check(dc_match, spread, misfit, rail, drift, vdd_low):
    """Failures of the method, as sentences (empty when it holds). dc_match,
    spread, misfit, drift in LSB; rail in V; vdd_low the lowest supply of the
    decks, V."""
    failed = []
    if not dc_match <= DC_MATCH_LSB:
        failed.append(f"deck 2 misses deck 1's code-512 currents by {dc_match:.4f} LSB"
                      f" (limit {DC_MATCH_LSB})")
    if not spread <= SUM_SPREAD_LSB:
        failed.append(f"I(OUTP) + I(OUTN) strays {spread:.3f} LSB from its mean"
                      f" (limit {SUM_SPREAD_LSB})")
    if not misfit <= MISFIT_LSB:
        failed.append(f"the construction misses a directly solved code by {misfit:.4f} LSB"
                      f" (limit {MISFIT_LSB})")
    if not rail <= GATE_RAIL_FRAC * vdd_low:
        failed.append(f"a switch gate sits {rail * 1000:.1f} mV from its rail"
                      f" (limit {GATE_RAIL_FRAC * vdd_low * 1000:.1f} mV)")
    if not drift <= DRIFT_LSB:
        failed.append(f"a state still moved {drift:.4f} LSB at the end of its hold"
                      f" (limit {DRIFT_LSB})")
    return failed


FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
CPU_S = {}                  # CPU seconds of each deck
PHASES = {"cal.sp": "calibration transient", "states.sp": "static states",
          "use.sp": "found trims at the other temperature and supply"}


def progress(run_dir, text):
    """One line of progress, as it happens, to progress.log in the run folder
    (the main job shows it while the bench runs)."""
    line = f"{time.strftime('%H:%M:%S')} {text}"
    with open(os.path.join(run_dir, "progress.log"), "a") as f:
        f.write(line + "\n")


def run_ngspice(run_dir, deck_name, text, wanted):
    path = os.path.join(run_dir, deck_name)
    with open(path, "w") as f:
        f.write(text)
    log = path[:-3] + ".log"
    progress(run_dir, f"{PHASES.get(deck_name, deck_name)}: started")
    t0 = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck_name], cwd=run_dir,
                             stdout=f, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_S[deck_name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    progress(run_dir, f"{PHASES.get(deck_name, deck_name)}: ended (exit {rc}),"
                      f" {(time.time() - t0) / 60:.1f} minutes,"
                      f" {CPU_S[deck_name] / 60:.1f} CPU-minutes")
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

VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))   # the corner's supply


def codes_of(state):
    """MSB trim codes of cells 0..14 and the reference trim code."""
    codes_m = [sum(1 << b for b in range(5) if state[f"TM{5 * k + b}"]) for k in range(15)]
    code_r = sum(1 << b for b in range(7) if state[f"TR{b}"])
    return codes_m, code_r


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    lib = os.path.join(ROOT, "build", "cosim", "bcd_cal.so")
    if not os.path.isfile(lib):
        raise BenchError(f"{lib} is missing: build it with `make cosim`")
    if not VDD > 0:
        raise BenchError("SIGNOFF_VDD is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    run = f"static {corner}, " + (f"mismatch seed {seed}" if seed else "no mismatch")
    source = netlist.source_of(os.environ["SIGNOFF_NETLIST"])
    with open(os.path.join(ROOT, "benches", "cal_logic.inc")) as f:
        logic = f.read().replace("$ROOT", ROOT)

    # deck 1: calibration, then code 512
    names = TRIMS + ["ERR", "DONE"]
    wanted1 = ["cal_time_us", "t_done_s", "ip512", "in512"] + [n.lower() + "_end" for n in names]
    f1 = run_ngspice(run_dir, "cal.sp", deck_calibration(logic), wanted1)
    state = {n: f1[n.lower() + "_end"] > VDD / 2 for n in names}
    for n in names:   # every logic output must sit at a rail at the end
        v = f1[n.lower() + "_end"]
        if min(abs(v), abs(VDD - v)) > 0.05 * VDD:
            raise BenchError(f"logic output {n} at {v:.3f} V, not at a rail")
    if not state["DONE"]:
        raise BenchError("DONE did not rise in the calibration transient")
    # The decision windows follow the N = 1 schedule from E0; DONE on time
    # shows the logic kept it.
    t_due = T_E0 + CAL_CYCLES * T_CLKC + 2e-9
    if abs(f1["t_done_s"] - t_due) > DONE_SLIP:
        raise BenchError(f"DONE rose at {f1['t_done_s'] * 1e6:.4f} us, not at"
                         f" {t_due * 1e6:.4f} us: the decision windows missed the decisions")

    # the decisions of the calibration: every window kept its step bound, and
    # one threshold on the input serves all 16 searches
    wave = results.read_wrdata(os.path.join(run_dir, "cal_wave.txt"), nvec=3, singlescale=True)
    dec = decisions(wave.x, wave.y[:, 0], wave.y[:, 1], wave.y[:, 2], VDD, decision_edges())
    win_pts = min(d[2] for d in dec)
    win_step = max(d[3] for d in dec)
    if win_pts < window_min_points() or not win_step <= WINDOW_STEP:
        raise BenchError(f"a decision window lost its step bound: {win_pts} time points"
                         f" (at least {window_min_points()}), longest step"
                         f" {win_step * 1e12:.1f} ps (at most {WINDOW_STEP * 1e12:g})")
    dec_bad, dec_gap = threshold_misses([d[0] for d in dec], [d[1] for d in dec])

    # deck 2: the found trims, then the trims before calibration
    found = {n: state[n] for n in TRIMS}
    trim_sets = [found] + ([precal_trims()] if corner in PRECAL_CORNERS else [])
    run_ngspice(run_dir, "states.sp", deck_states(trim_sets), ["states_done"])
    sets = read_states(run_dir, states_file(None), len(trim_sets))
    (sp, sn, sr), drift = sets[0]
    i_outp, i_outn, misfit, rail = superpose(sp, sn, sr)
    results.write_table(os.path.join(run_dir, "static_table.txt"), list(range(1024)),
                        i_outp, i_outn, source=source, run=run)
    precal = []
    for (pp, pn, pr), drift_pre in sets[1:]:
        q_outp, q_outn, misfit_pre, rail_pre = superpose(pp, pn, pr)
        P = lin.linearity([a - b for a, b in zip(q_outp, q_outn)])
        precal = [("inl_precal_lsb", P.inl_lsb, "LSB"),
                  ("dnl_precal_lsb", P.dnl_lsb, "LSB"),
                  ("gain_error_precal_pct", gain_pct(pp), "%")]
        misfit, rail, drift = max(misfit, misfit_pre), max(rail, rail_pre), max(drift, drift_pre)

    s512 = 2 * N_BITS + 2 + CHECK_CODES.index(512)   # deck 2's own state of code 512
    dc_match = max(abs(sp[s512] - f1["ip512"]), abs(sn[s512] - f1["in512"])) / LSB
    total = [a + b for a, b in zip(i_outp, i_outn)]
    mean_total = sum(total) / len(total)
    spread = max(abs(t - mean_total) for t in total) / LSB

    L = lin.linearity([a - b for a, b in zip(i_outp, i_outn)])
    boundary = max(abs(L.dnl[64 * k]) for k in range(1, 16))  # step into code 64k
    gain = gain_pct(sp)

    # deck 3: the found trims used at the other temperature extreme and
    # supply limit
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    use = (125 if temp < 50 else -40, 1.71 if VDD >= 1.8 else 1.89)
    run_ngspice(run_dir, "use.sp", deck_states([found], use=use), ["states_done"])
    (up, un, ur), drift_use = read_states(run_dir, states_file(use), 1)[0]
    u_outp, u_outn, misfit_use, rail_use = superpose(up, un, ur)
    U = lin.linearity([a - b for a, b in zip(u_outp, u_outn)])

    codes_m, code_r = codes_of(state)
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
        ("cal_decisions_bad", dec_bad, "decisions"),
        ("cal_trip_gap_uv", dec_gap * 1e6, "uV"),
        ("cal_trip_overlap_uv", max(0.0, -dec_gap) * 1e6, "uV"),
        ("cal_window_points", win_pts, "1"),
        ("cal_window_step_ps", win_step * 1e12, "ps"),
        ("dc_match_lsb", dc_match, "LSB"),
        ("sum_spread_lsb", spread, "LSB"),
        ("gate_rail_mv", max(rail, rail_use) * 1000, "mV"),
        ("superpose_misfit_lsb", max(misfit, misfit_use), "LSB"),
        ("inl_use_lsb", U.inl_lsb, "LSB"),
        ("dnl_use_lsb", U.dnl_lsb, "LSB"),
        ("use_temp_c", use[0], "C"),
        ("use_vdd_v", use[1], "V"),
    ] + precal + [
        ("state_drift_lsb", max(drift, drift_use) / LSB, "LSB"),
        ("code_ref", code_r, "1"),
    ] + [(f"code_m{k}", c, "1") for k, c in enumerate(codes_m)] + [
        ("cpu_cal_min", CPU_S["cal.sp"] / 60, "min"),
        ("cpu_states_min", CPU_S["states.sp"] / 60, "min"),
        ("cpu_use_min", CPU_S["use.sp"] / 60, "min"),
    ]
    results.print_figures([results.Figure(n, v, u) for n, v, u in figs],
                          source=source, run=run,
                          csv_path=os.path.join(run_dir, "static_figures.csv"))

    failed = self_check(dc_match, spread, max(misfit, misfit_use), max(rail, rail_use),
                        max(drift, drift_use) / LSB, min(VDD, use[1]))
    if failed:
        raise BenchError("self-check failed: " + "; ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, results.ResultFileError, netlist.NetlistError, KeyError) as e:
        print(f"static bench failed: {e}", file=sys.stderr)
        sys.exit(1)
