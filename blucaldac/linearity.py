# ------------------------------------------------------------------------------
# linearity.py: INL, DNL and gain error from static currents
# ------------------------------------------------------------------------------
"""Static linearity of the DAC from its code-to-current table.

Specification, "How each row is measured", rows inl, dnl, gain_error:

    D(c)     = I(OUTP)(c) - I(OUTN)(c)                differential current
    q        = (D(1023) - D(0)) / 1023                 LSB of the endpoint line
    INL(c)   = (D(c) - D(0) - c q) / q                 endpoint INL, LSB
    DNL(c)   = (D(c) - D(c-1)) / q - 1,  c = 1..1023   (DNL(0) = 0: no step below)
    inl_lsb  = max |INL|,  dnl_lsb = max |DNL|         magnitudes
    gain     = (I(OUTP)(1023) - I(OUTP)(0)) / (1023/16 I_REF) - 1, in %, signed

Best-fit INL uses the least-squares line D ~ a + b c in place of the
endpoint line, in LSB of that line (b); it is reported beside the endpoint
INL, never in its place.

The code of a peak is the code whose value is largest; DNL(c) belongs to the
step from c-1 up to c. Values within 1e-9 LSB of each other are a tie and the
lower code wins, so that a result does not hang on rounding in the last bit.

Command line: python3 -m blucaldac.linearity TABLE [--csv OUT] [--iref A]
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import NCODES, FULL_SCALE_CODE
from .results import Figure, ResultFileError, print_figures, read_table

TIE_LSB = 1e-9


@dataclass(frozen=True)
class Linearity:
    inl_lsb: float           # max |endpoint INL|, LSB of the endpoint line
    inl_code: int
    dnl_lsb: float           # max |DNL|, LSB of the endpoint line
    dnl_code: int            # upper code of the worst step
    inl_bestfit_lsb: float   # max |best-fit INL|, LSB of the fitted line
    inl_bestfit_code: int
    lsb_a: float             # q, the endpoint line's LSB, in A (differential)
    inl: np.ndarray          # endpoint INL per code, signed, LSB
    dnl: np.ndarray          # DNL per code, signed, LSB; dnl[0] = 0
    inl_bestfit: np.ndarray  # best-fit INL per code, signed, LSB


def peak(values):
    """(max |v|, its code), a tie within TIE_LSB going to the lower code."""
    mag = np.abs(values)
    top = mag.max()
    code = int(np.flatnonzero(mag >= top - TIE_LSB)[0])
    return float(top), code


def linearity(i_diff):
    """Endpoint INL, DNL and best-fit INL of D(c) = I(OUTP) - I(OUTN), c = 0..1023."""
    d = np.asarray(i_diff, dtype=float)
    if d.shape != (NCODES,):
        raise ValueError(f"need {NCODES} differential currents, got shape {d.shape}")
    if not np.all(np.isfinite(d)):
        raise ValueError("differential current has a non-finite value")
    c = np.arange(NCODES)
    q = (d[FULL_SCALE_CODE] - d[0]) / FULL_SCALE_CODE
    if q == 0:
        raise ValueError("endpoint line is flat: D(1023) = D(0)")
    inl = (d - d[0] - c * q) / q
    dnl = np.concatenate(([0.0], np.diff(d) / q - 1.0))
    b, a = np.polyfit(c, d, 1)
    inl_bestfit = (d - (a + b * c)) / b
    inl_lsb, inl_code = peak(inl)
    dnl_lsb, dnl_code = peak(dnl)
    bf_lsb, bf_code = peak(inl_bestfit)
    return Linearity(inl_lsb, inl_code, dnl_lsb, dnl_code, bf_lsb, bf_code,
                     float(q), inl, dnl, inl_bestfit)


def gain_error_pct(i_outp, i_ref):
    """(I(OUTP)(1023) - I(OUTP)(0)) / (1023/16 I_REF) - 1, in percent, signed.

    i_outp: I(OUTP) at codes 0..1023 (current the DAC sinks from the OUTP
    load, positive, rising with code); i_ref: the bench reference current of
    that run, in A.
    """
    i = np.asarray(i_outp, dtype=float)
    if i.shape != (NCODES,):
        raise ValueError(f"need {NCODES} values of I(OUTP), got shape {i.shape}")
    if not (np.isfinite(i_ref) and i_ref > 0):
        raise ValueError(f"I_REF must be a positive current, got {i_ref!r}")
    ideal = FULL_SCALE_CODE / 16 * i_ref
    return float(((i[FULL_SCALE_CODE] - i[0]) / ideal - 1.0) * 100.0)


def figures(lin):
    return [Figure("inl_lsb", lin.inl_lsb, "LSB"),
            Figure("dnl_lsb", lin.dnl_lsb, "LSB"),
            Figure("inl_bestfit_lsb", lin.inl_bestfit_lsb, "LSB"),
            Figure("inl_code", lin.inl_code, "code"),
            Figure("dnl_code", lin.dnl_code, "code")]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m blucaldac.linearity",
                                 description="INL and DNL of a blucaldac static table")
    ap.add_argument("table", help="static table (format: blucaldac.results)")
    ap.add_argument("--csv", help="also write the figures as CSV records")
    ap.add_argument("--iref", type=float,
                    help="bench reference current in A: also print gain_error_pct")
    args = ap.parse_args(argv)
    try:
        t = read_table(args.table)
    except (ResultFileError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    lin = linearity(t.i_outp - t.i_outn)
    figs = figures(lin)
    if args.iref is not None:
        figs.append(Figure("gain_error_pct", gain_error_pct(t.i_outp, args.iref), "%"))
    print_figures(figs, t.source, t.run, csv_path=args.csv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
