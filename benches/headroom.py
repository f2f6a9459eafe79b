#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headroom.py: margins above saturation at full scale
# ------------------------------------------------------------------------------
"""Command bench (signoff): python3 benches/headroom.py, from the project's
root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Exits 1 when
the deck fails or the array's devices cannot be found.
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

N_MSB_SOURCES = 64          # 16 cells of 4 unit-source groups (datasheet section 4.1)
SOURCE_WL = ("2", "8")      # unit source w, l (um); the trims' w=1.4 are apart
CASCODE_WL = ("2", "0.5")   # unit cascode w, l (um)
FIGURES = {"hr_source_mv": "mV", "hr_cascode_mv": "mV", "hr_switch_mv": "mV",
           "hr_gate_rail_mv": "mV", "hr_outp_v": "V", "hr_iref_headroom_v": "V",
           "hr_devices": "1"}


BenchError = static.BenchError


def array_devices(block):
    """Instance paths of the array's unit sources and unit cascodes: by name
    in the schematic, by terminals and size in a flat extraction (its device
    names are the extractor's)."""
    if not netlist.is_extracted(block):
        src = [f"xdut.xmsb.xc{k}.xa{s}" for k in range(16) for s in range(4)]
        cas = [f"xdut.xmsb.xc{k}.xk{s}" for k in range(16) for s in range(4)]
        return src, cas
    src, cas = [], []
    for line in block.splitlines():
        t = line.split()
        if not t or not t[0].upper().startswith("X") or len(t) < 6:
            continue
        d, g, s = t[1], t[2], t[3]
        p = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        wl = (p.get("w"), p.get("l"))
        ends = {d, s}
        if g == "VBN" and wl == SOURCE_WL and "VSS" in ends and ends != {"VSS"}:
            src.append(f"xdut.xmsb.{t[0].lower()}")
        elif g == "VBC" and wl == CASCODE_WL and any(re.fullmatch(r"S\d+", e) for e in ends):
            cas.append(f"xdut.xmsb.{t[0].lower()}")
    return src, cas


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    path = os.environ["SIGNOFF_NETLIST"]
    src, cas = array_devices(netlist.array_block(path))
    # one device a group in either view: a count off means a wrong pick
    if len(src) != N_MSB_SOURCES or len(cas) != N_MSB_SOURCES:
        raise BenchError(f"found {len(src)} unit sources and {len(cas)} cascodes in the"
                         f" array, not {N_MSB_SOURCES} each")
    head = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {path}"]
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\n")
    text = make_decks.headroom_deck(src, cas, head).replace("$ROOT", ROOT)
    figs = static.run_ngspice(run_dir, "headroom.sp", text, FIGURES)
    results.print_figures([results.Figure(n, figs[n], u) for n, u in FIGURES.items()],
                          source=netlist.source_of(path),
                          run=f"headroom {os.environ.get('SIGNOFF_CORNER', '?')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, netlist.NetlistError, KeyError, OSError) as e:
        print(f"headroom bench failed: {e}", file=sys.stderr)
        sys.exit(1)
