# ------------------------------------------------------------------------------
# test_cell_rout.py: the cell output impedance bench's probes and cell choice
# ------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cell_rout  # noqa: E402


def test_every_msb_driver_probed():
    text = cell_rout.probed_top()
    for k in range(cell_rout.N_MSB):
        assert f"XD{k} T{k} CAL EN{k} CK S{k} OUTP{k} OUTN " in text
        assert f"VZ{k} OUTP{k} OUTP DC 0 AC 0" in text
    # the reference and binary cells keep OUTP
    assert "XD15 VSS VSS EN15 CK S15 OUTP OUTN " in text
    assert "XD21 B5 CAL EN21 CK S21 OUTP OUTN " in text


def test_wiring_summed_per_s_node():
    block = "\n".join([".subckt bcd_msb_array S0 S1 VSS",
                       "C1 S3 VSS 0.5f", "C2 RND0 S3 0", "C3 S3 S7 1.5f",
                       "C4 S14 VSS 0.001p", "C5 S15 VSS 9p", ".ends"])
    w = cell_rout.s_wiring_ff(block)
    assert w[3] == pytest.approx(2.0)
    assert w[7] == pytest.approx(1.5)
    assert w[14] == pytest.approx(1.0)
    assert max(range(cell_rout.N_MSB), key=lambda j: w[j]) == 3


def test_unread_capacitor_fails():
    with pytest.raises(cell_rout.BenchError):
        cell_rout.s_wiring_ff("C1 S3 VSS 2.0x\n")
