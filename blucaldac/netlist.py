# ------------------------------------------------------------------------------
# netlist.py: reading the netlist that a bench simulates
# ------------------------------------------------------------------------------
import os
import re

ARRAY = "bcd_msb_array"


class NetlistError(RuntimeError):
    pass


def read_netlist(path):
    """The netlist with its .include files in place (a relative path from
    the including file's folder) and continuation lines joined."""
    with open(path) as f:
        text = f.read().replace("\n+", " ")
    out = []
    for line in text.splitlines():
        m = re.match(r'^\.include\s+"?([^"\s]+)"?', line.strip(), re.I)
        out.append(read_netlist(os.path.join(os.path.dirname(path), m.group(1)))
                   if m else line)
    return "\n".join(out)


def array_block(path):
    """Text of the array's subcircuit in the netlist at path."""
    m = re.search(rf"^\.subckt\s+{ARRAY}\b.*?^\.ends", read_netlist(path),
                  re.I | re.M | re.S)
    if not m:
        raise NetlistError(f"no subcircuit {ARRAY} in {path}")
    return m.group(0)


def is_extracted(block):
    """True for the flat extraction, False for the schematic (its cells are
    subcircuits bcd_msb_cell and bcd_ref_cell)."""
    return not re.search(r"\bbcd_msb_cell\b", block)


def source_of(path):
    """The results' source of a run on the netlist at path (the array is
    the only drawn block)."""
    return "schematic, extracted array" if is_extracted(array_block(path)) else "schematic"
