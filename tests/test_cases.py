# ------------------------------------------------------------------------------
# test_cases.py: the case files equal their generator's output
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_cases_are_what_the_generator_writes(tmp_path):
    """Every file in tests/cases/ but the script is rewritten byte for byte."""
    r = subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    made = sorted(p.name for p in tmp_path.iterdir())
    kept = sorted(p.name for p in CASES.iterdir()
                  if p.is_file() and p.name != "make_cases.py")
    assert made == kept
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
