# ------------------------------------------------------------------------------
# test_netlist.py: the array found in a simulated netlist
# ------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from blucaldac import netlist  # noqa: E402
import headroom  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def top(tmp_path, case):
    """A top file that includes a case by a path relative to itself."""
    p = tmp_path / "cells.spice"
    rel = os.path.relpath(os.path.join(CASES, case), tmp_path)
    p.write_text(f'* the cells\n.include "{rel}"\n.subckt other A B\nR1 A B 1k\n.ends\n')
    return str(p)


def test_extraction_found_through_include(tmp_path):
    path = top(tmp_path, "array_flat.spice")
    assert netlist.is_extracted(netlist.array_block(path))
    assert netlist.source_of(path) == "schematic, extracted array"


def test_schematic_recognised(tmp_path):
    path = top(tmp_path, "array_schematic.spice")
    assert not netlist.is_extracted(netlist.array_block(path))
    assert netlist.source_of(path) == "schematic"


def test_missing_array_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.array_block(str(p))


def test_headroom_picks_unit_sources_and_cascodes(tmp_path):
    block = netlist.array_block(top(tmp_path, "array_flat.spice"))
    src, cas = headroom.array_devices(block)
    # X2 has drain and source exchanged; the dummy, the trim and the switch stay out
    assert src == ["xdut.xmsb.x1", "xdut.xmsb.x2"]
    assert cas == ["xdut.xmsb.x3", "xdut.xmsb.x4"]


def test_headroom_schematic_names(tmp_path):
    block = netlist.array_block(top(tmp_path, "array_schematic.spice"))
    src, cas = headroom.array_devices(block)
    assert len(src) == len(cas) == 64
    assert src[0] == "xdut.xmsb.xc0.xa0" and cas[-1] == "xdut.xmsb.xc15.xk3"
