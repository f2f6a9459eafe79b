# ------------------------------------------------------------------------------
# test_results.py: strict result files refuse faults
# ------------------------------------------------------------------------------
import io

import numpy as np
import pytest

from blucaldac.results import (Figure, ResultFileError, print_figures, read_table,
                               read_wrdata, write_table)

# (file, line the reader names, words of its message): faults as make_cases.py writes them
BAD_TABLES = [
    ("bad_cut_midline.txt", 522, "truncated"),
    ("bad_cut_before_end.txt", 1028, "no end line"),
    ("bad_letter.txt", 205, "not a number"),
    ("bad_missing_code.txt", 405, "code 401 where code 400 belongs"),
    ("bad_source.txt", 2, "unknown source 'simulation'"),
    ("bad_end_count.txt", 1029, "end line counts 1023 rows, file holds 1024"),
    ("bad_after_end.txt", 1030, "after the end line"),
    ("bad_columns.txt", 15, "expected 3 columns"),
    ("bad_nan.txt", 25, "not a number: 'nan'"),
    ("bad_inf.txt", 35, "not finite: '1e999'"),
    ("bad_header.txt", 1, "first line must read"),
    ("bad_order.txt", 15, "code 11 where code 10 belongs"),
]

BAD_WRDATA = [
    ("bad_wrdata_short.txt", 60, "60 rows, expected 64"),
    ("bad_wrdata_letter.txt", 11, "not a number"),
    ("bad_wrdata_columns.txt", 21, "expected 2 columns"),
    ("bad_wrdata_cut.txt", 41, "truncated"),
]


@pytest.mark.parametrize("name, line, words", BAD_TABLES)
def test_bad_table_refused(case, name, line, words):
    path = case(name)
    with pytest.raises(ResultFileError) as e:
        read_table(path)
    assert str(e.value).startswith(f"{path}:{line}: ")
    assert words in str(e.value)
    assert isinstance(e.value, ValueError)


@pytest.mark.parametrize("name, line, words", BAD_WRDATA)
def test_bad_wrdata_refused(case, name, line, words):
    path = case(name)
    with pytest.raises(ResultFileError) as e:
        read_wrdata(path, nvec=1, nrows=64)
    assert str(e.value).startswith(f"{path}:{line}: ")
    assert words in str(e.value)


def test_table_round_trip(tmp_path):
    rng = np.random.default_rng(3)
    p, n = rng.uniform(0, 2e-3, 1024), rng.uniform(0, 2e-3, 1024)
    path = tmp_path / "t.txt"
    write_table(path, np.arange(1024), p, n, "extracted layout", "static ss_hot seed 2")
    t = read_table(path)
    assert (t.source, t.run) == ("extracted layout", "static ss_hot seed 2")
    assert np.allclose(t.i_outp, p, rtol=1e-12, atol=0)
    assert np.allclose(t.i_outn, n, rtol=1e-12, atol=0)


def test_writer_refuses_unknown_source(tmp_path):
    with pytest.raises(ValueError):
        write_table(tmp_path / "t.txt", np.arange(1024), np.zeros(1024), np.zeros(1024),
                    "nokit", "x")


def test_empty_file_refused(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ResultFileError, match="empty"):
        read_table(path)


def test_wrdata_pairs_and_names(case, tmp_path):
    named = read_wrdata(case("sine_h3_pos.txt"), nvec=1, nrows=4096)
    assert named.names == ["time", "v(outd)"]
    assert read_wrdata(case("sine_h3_neg.txt"), nvec=1).names is None
    path = tmp_path / "two.txt"
    path.write_text(" 0.0e+00  1.0e-03  0.0e+00 -2.0e-03 \n 1.0e+00  2.0e-03  1.0e+00 -4.0e-03 \n")
    w = read_wrdata(path, nvec=2, nrows=2)
    assert np.array_equal(w.x, [0.0, 1.0])
    assert np.array_equal(w.y, [[1e-3, -2e-3], [2e-3, -4e-3]])
    path.write_text(" 0.0e+00  1.0e-03  0.0e+00 -2.0e-03 \n 1.0e+00  2.0e-03  2.0e+00 -4.0e-03 \n")
    with pytest.raises(ResultFileError, match=":2: scale of vector 2"):
        read_wrdata(path, nvec=2)


def test_figures_print_and_csv(tmp_path):
    out, csv = io.StringIO(), tmp_path / "f.csv"
    print_figures([Figure("inl_lsb", 0.25, "LSB"), Figure("inl_code", 17, "code")],
                  "schematic", "static tt, seed 1", csv_path=csv, file=out)
    assert out.getvalue() == ("# source: schematic; run: static tt, seed 1\n"
                              "inl_lsb = 0.25\ninl_code = 17\n")
    assert csv.read_text() == ("name,value,unit,source,run\n"
                               'inl_lsb,0.25,LSB,schematic,"static tt, seed 1"\n'
                               'inl_code,17,code,schematic,"static tt, seed 1"\n')
    with pytest.raises(ValueError):
        print_figures([Figure("inl_lsb", float("nan"), "LSB")], "schematic", "x", file=out)
