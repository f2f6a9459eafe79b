# ------------------------------------------------------------------------------
# results.py: strict readers and writers of result files
# ------------------------------------------------------------------------------
"""Strict result files: the static bench's code table, ngspice wrdata output,
and the figures printed for sign-off and recorded for the datasheet.

Every reader refuses what it cannot read in full, raising ResultFileError
with the file and line. A truncated or garbled file is never a result.

Static table (written by write_table, read by read_table):

    # blucaldac static table
    # source: schematic                 model | schematic | schematic, extracted array | extracted layout
    # run: <free text>
    # columns: code i_outp_a i_outn_a
    0 <I(OUTP)> <I(OUTN)>               1024 lines, codes 0..1023 in order, A
    ...
    # end: 1024 rows

The file ends with a newline after the end line and holds nothing after it.
"""

import csv
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import NCODES

SOURCES = ("model", "schematic", "schematic, extracted array", "extracted layout")
TABLE_MAGIC = "# blucaldac static table"
TABLE_COLUMNS = "# columns: code i_outp_a i_outn_a"
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\Z")
INTEGER = re.compile(r"\d+\Z")
END = re.compile(r"# end: (\d+) rows\Z")


class ResultFileError(ValueError):
    """A result file that is missing, truncated or garbled."""

    def __init__(self, path, line, message):
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")
        self.path, self.line = path, line


def _lines(path):
    """The file's lines without their newline; refuses a file cut mid-line."""
    with open(path, encoding="ascii", errors="strict", newline="\n") as f:
        try:
            text = f.read()
        except UnicodeDecodeError as e:
            raise ResultFileError(path, None, f"not ASCII text ({e.reason})") from None
    if not text:
        raise ResultFileError(path, None, "empty file")
    if not text.endswith("\n"):
        raise ResultFileError(path, text.count("\n") + 1,
                              "last line has no newline: file truncated")
    return text[:-1].split("\n")


def _number(path, lineno, token, what):
    if not NUMBER.match(token):
        raise ResultFileError(path, lineno, f"{what} is not a number: {token!r}")
    value = float(token)
    if not math.isfinite(value):
        raise ResultFileError(path, lineno, f"{what} is not finite: {token!r}")
    return value


# ---------------------------------------------------------------- static table

@dataclass(frozen=True)
class StaticTable:
    path: str
    source: str              # one of SOURCES
    run: str
    codes: np.ndarray        # 0..1023
    i_outp: np.ndarray       # A
    i_outn: np.ndarray       # A


def write_table(path, codes, i_outp, i_outn, source, run):
    """Write the static table (format in the module text)."""
    codes = np.asarray(codes)
    i_outp = np.asarray(i_outp, dtype=float)
    i_outn = np.asarray(i_outn, dtype=float)
    if source not in SOURCES:
        raise ValueError(f"source must be one of {SOURCES}, got {source!r}")
    if "\n" in run or not run.strip():
        raise ValueError("run must be one non-empty line of text")
    if not np.array_equal(codes, np.arange(NCODES)):
        raise ValueError(f"codes must be 0..{NCODES - 1} in order")
    if i_outp.shape != (NCODES,) or i_outn.shape != (NCODES,):
        raise ValueError(f"need {NCODES} currents per output")
    if not (np.all(np.isfinite(i_outp)) and np.all(np.isfinite(i_outn))):
        raise ValueError("a current is not finite")
    with open(path, "w", encoding="ascii", newline="\n") as f:
        f.write(f"{TABLE_MAGIC}\n# source: {source}\n# run: {run.strip()}\n{TABLE_COLUMNS}\n")
        for c, p, n in zip(codes, i_outp, i_outn):
            f.write(f"{int(c)} {p:.12e} {n:.12e}\n")
        f.write(f"# end: {NCODES} rows\n")


def read_table(path, ncodes=NCODES):
    """Read a static table strictly; ResultFileError on any fault."""
    path = str(path)
    lines = _lines(path)
    header = [(TABLE_MAGIC, "first line"), ("# source: ", "source line"),
              ("# run: ", "run line"), (TABLE_COLUMNS, "columns line")]
    if len(lines) < len(header):
        raise ResultFileError(path, len(lines), "header incomplete: file truncated")
    for i, (expect, what) in enumerate(header):
        line = lines[i].rstrip()
        ok = line == expect if i in (0, 3) else line.startswith(expect)
        if not ok:
            raise ResultFileError(path, i + 1, f"{what} must read {expect!r}, got {line!r}")
    source = lines[1].rstrip()[len("# source: "):]
    if source not in SOURCES:
        raise ResultFileError(path, 2, f"unknown source {source!r}, expected one of {SOURCES}")
    run = lines[2].rstrip()[len("# run: "):].strip()
    if not run:
        raise ResultFileError(path, 3, "run line is empty")

    rows = []
    end_at = None
    for lineno, raw in enumerate(lines[len(header):], start=len(header) + 1):
        line = raw.rstrip()
        if line.startswith("#"):
            m = END.match(line)
            if not m:
                raise ResultFileError(path, lineno, f"garbled line {line!r}")
            if int(m.group(1)) != len(rows):
                raise ResultFileError(path, lineno, f"end line counts {m.group(1)} rows, "
                                      f"file holds {len(rows)}")
            end_at = lineno
            break
        tokens = line.split()
        if len(tokens) != 3:
            raise ResultFileError(path, lineno, f"expected 3 columns (code i_outp i_outn), "
                                  f"got {len(tokens)}: {line!r}")
        if not INTEGER.match(tokens[0]):
            raise ResultFileError(path, lineno, f"code is not an integer: {tokens[0]!r}")
        code = int(tokens[0])
        if code != len(rows):
            raise ResultFileError(path, lineno, f"code {code} where code {len(rows)} "
                                  "belongs: codes must run 0..1023 in order")
        if code >= ncodes:
            raise ResultFileError(path, lineno, f"code {code} beyond {ncodes - 1}")
        rows.append((_number(path, lineno, tokens[1], "i_outp"),
                     _number(path, lineno, tokens[2], "i_outn")))
    if end_at is None:
        raise ResultFileError(path, len(lines), "no end line: file truncated")
    if end_at != len(lines):
        raise ResultFileError(path, end_at + 1, "text after the end line")
    if len(rows) != ncodes:
        raise ResultFileError(path, end_at, f"{len(rows)} codes, expected {ncodes}")
    i = np.array(rows)
    return StaticTable(path, source, run, np.arange(ncodes), i[:, 0], i[:, 1])


# ---------------------------------------------------------------- ngspice wrdata

@dataclass(frozen=True)
class WrData:
    path: str
    names: list | None       # column names when `set wr_vecnames` was on
    x: np.ndarray            # scale (time, sweep or frequency), shape (rows,)
    y: np.ndarray            # vectors, shape (rows, nvec)


def read_wrdata(path, nvec, nrows=None, singlescale=False):
    """Read ngspice `wrdata` output of nvec real vectors, strictly.

    Columns are x y pairs, one per vector (x once when `set wr_singlescale`
    was on: singlescale=True). A first line of names (`set wr_vecnames`) is
    accepted. Every vector's x column must be the same. With nrows given,
    the file must hold exactly that many rows.
    """
    path = str(path)
    ncol = nvec + 1 if singlescale else 2 * nvec
    lines = _lines(path)
    names = None
    first = 0
    head = lines[0].split()
    if head and not all(NUMBER.match(t) for t in head):
        if len(head) != ncol or any(NUMBER.match(t) for t in head):
            raise ResultFileError(path, 1, f"garbled header, expected {ncol} names: {lines[0]!r}")
        names, first = head, 1
    rows = []
    for lineno, raw in enumerate(lines[first:], start=first + 1):
        tokens = raw.split()
        if len(tokens) != ncol:
            raise ResultFileError(path, lineno, f"expected {ncol} columns for {nvec} "
                                  f"vector(s), got {len(tokens)}: {raw!r}")
        rows.append([_number(path, lineno, t, f"column {k + 1}") for k, t in enumerate(tokens)])
    if not rows:
        raise ResultFileError(path, len(lines), "no data rows")
    if nrows is not None and len(rows) != nrows:
        raise ResultFileError(path, len(lines), f"{len(rows)} rows, expected {nrows}")
    a = np.array(rows)
    if singlescale:
        x, y = a[:, 0], a[:, 1:]
    else:
        x, y = a[:, 0], a[:, 1::2]
        for k in range(1, nvec):
            bad = np.flatnonzero(a[:, 2 * k] != x)
            if bad.size:
                raise ResultFileError(path, first + bad[0] + 1,
                                      f"scale of vector {k + 1} differs from vector 1")
    return WrData(path, names, x, y)


# ---------------------------------------------------------------- figures

@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str


FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
CSV_HEADER = ("name", "value", "unit", "source", "run")


def format_value(value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    return f"{float(value):.6g}"


def print_figures(figures, source, run, csv_path=None, file=None):
    """Print `name = value` lines (plain numbers) under a comment naming the
    source and run; with csv_path, also write `name,value,unit,source,run`
    records (with a header line) for the datasheet, replacing that file."""
    if source not in SOURCES:
        raise ValueError(f"source must be one of {SOURCES}, got {source!r}")
    for f in figures:
        if not FIGURE_NAME.match(f.name):
            raise ValueError(f"figure name {f.name!r} is not an identifier")
        if not math.isfinite(f.value):
            raise ValueError(f"figure {f.name} is not finite: {f.value!r}")
    out = file or sys.stdout
    print(f"# source: {source}; run: {run}", file=out)
    for f in figures:
        print(f"{f.name} = {format_value(f.value)}", file=out)
    if csv_path:
        with open(csv_path, "w", encoding="ascii", newline="") as fh:
            w = csv.writer(fh, lineterminator="\n")
            w.writerow(CSV_HEADER)
            for f in figures:
                w.writerow((f.name, format_value(f.value), f.unit, source, run))
