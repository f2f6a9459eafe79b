#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cell_rout.py: MSB cell output impedance through its switch
# ------------------------------------------------------------------------------
"""Command bench (signoff): python3 benches/cell_rout.py, from the project's
root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Exits 1 when
the deck fails or a figure is missing.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

import make_decks  # noqa: E402
import static  # noqa: E402
from blucaldac import netlist, results  # noqa: E402

N_MSB = 15                  # thermometer cells 0..14 (datasheet section 4)
F_HI = 10e6                 # datasheet section 6: >= 100 kohm at 10 MHz
F_DC = 1.0                  # small-signal "DC": far below the bias loop's crossover
TOP = os.path.join(ROOT, "cells", "blucaldac.spice")
FIGURES = {"rout_10mhz_kohm": "kohm", "rout_10mhz_deg": "deg", "rout_dc_mohm": "Mohm",
           "rout_cell": "1", "rout_s_wiring_ff": "fF"}

BenchError = static.BenchError


def probed_top():
    """The top level as built, each MSB cell's OUTP switch drain taken
    through its own 0 V source VZk (the ammeter and the test source)."""
    with open(TOP) as f:
        text = f.read()
    for k in range(N_MSB):
        old = f"XD{k} T{k} CAL EN{k} CK S{k} OUTP OUTN "
        if text.count(old) != 1:
            raise BenchError(f"{TOP}: no single driver line {old.strip()!r}")
        text = text.replace(old, f"XD{k} T{k} CAL EN{k} CK S{k} OUTP{k} OUTN ")
    probes = ["* bench probes: OUTPk is cell k's OUTP switch drain"]
    probes += [f"VZ{k} OUTP{k} OUTP DC 0 AC 0" for k in range(N_MSB)]
    if text.count(".ends blucaldac") != 1:
        raise BenchError(f"{TOP}: no single .ends blucaldac")
    return text.replace(".ends blucaldac", "\n".join(probes) + "\n.ends blucaldac")


def s_wiring_ff(block):
    """Extracted capacitance touching each MSB cell's S node (fF), from the
    array's capacitors; all zero in the schematic, which has none."""
    total = [0.0] * N_MSB
    nodes = {f"S{k}": k for k in range(N_MSB)}
    for line in block.splitlines():
        t = line.split()
        if len(t) < 4 or not t[0].upper().startswith("C"):
            continue
        m = re.fullmatch(r"([-+0-9.eE]+)([fp]?)", t[3])
        if not m:
            raise BenchError(f"capacitor value not read: {line!r}")
        c = float(m.group(1)) * {"": 1e15, "f": 1.0, "p": 1e3}[m.group(2)]
        for n in {t[1], t[2]}:
            if n in nodes:
                total[nodes[n]] += c
    return total


def rout_deck(head, top_path, k):
    d = make_decks.dut("* cell_rout deck: MSB cell output impedance through its switch",
                       "* Code 1023 through the corner's loads (OUTP at its lowest in use),\n"
                       "* trims at mid code, CLK held high (latches transparent). 1 V AC on\n"
                       f"* cell {k}'s OUTP switch drain, Z = V / I there, 1 Hz to 10 MHz.",
                       head)
    inc = ".include $ROOT/cells/blucaldac.spice"
    if d.count(inc) != 1:
        raise BenchError("make_decks.dut no longer includes the top level")
    d[d.index(inc)] = f".include {top_path}"
    d += ["VCLK CLK 0 {vdd}", "VCLKC CLKC 0 {vdd}"] + make_decks.idle_controls()
    d += [f"V{n} {n} 0 {{vdd}}" for n in make_decks.DATA]
    d += [".control", "set num_threads=1",
          f"alter @v.xdut.vz{k}[acmag] = 1",
          # points at 1, 10, ... 1e7 Hz: index 0 is DC for the cell, 7 is 10 MHz
          f"ac dec 1 {F_DC:g} {F_HI:g}",
          # current into the cell: from OUTP through VZk (ngspice's i(V) flows + to -)
          f"let z = v(xdut.outp{k}) / (-i(v.xdut.vz{k}))",
          "let rout_dc_mohm = mag(z[0]) / 1e6",
          "let rout_10mhz_kohm = mag(z[7]) / 1000",
          "let rout_10mhz_deg = phase(z[7]) * 180 / pi",
          f"let rout_cell = {k}",
          "print frequency mag(z)",
          '  echo "rout_10mhz_kohm = $&rout_10mhz_kohm"',
          '  echo "rout_10mhz_deg = $&rout_10mhz_deg"',
          '  echo "rout_dc_mohm = $&rout_dc_mohm"',
          '  echo "rout_cell = $&rout_cell"',
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    path = os.environ["SIGNOFF_NETLIST"]
    # the cell with the most S-line capacitance: the lowest impedance at 10 MHz
    wiring = s_wiring_ff(netlist.array_block(path))
    k = max(range(N_MSB), key=lambda j: wiring[j])
    top_path = os.path.join(run_dir, "blucaldac_probed.spice")
    with open(top_path, "w") as f:
        f.write(probed_top())
    head = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {path}"]
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\n")
    text = rout_deck(head, top_path, k).replace("$ROOT", ROOT)
    figs = static.run_ngspice(run_dir, "cell_rout.sp", text,
                              [n for n in FIGURES if n != "rout_s_wiring_ff"])
    figs["rout_s_wiring_ff"] = wiring[k]
    print(f"# cell_rout: {static.CPU_S['cell_rout.sp'] / 60:.2f} CPU-minutes")
    results.print_figures([results.Figure(n, figs[n], u) for n, u in FIGURES.items()],
                          source=netlist.source_of(path),
                          run=f"cell_rout {os.environ.get('SIGNOFF_CORNER', '?')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, netlist.NetlistError, KeyError, OSError) as e:
        print(f"cell_rout bench failed: {e}", file=sys.stderr)
        sys.exit(1)
