#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py: calibration logic bench as a command bench
# ------------------------------------------------------------------------------
"""Command bench for the calibration logic: builds and runs the logic bench
(rtl/tb_bcd_cal.sv, Icarus Verilog) in $SIGNOFF_DIR and prints its counts as
figures: logic_passed, logic_failed. The bench's closing line must read
'N passed, N failed'; a build error, a crash or a missing closing line makes
this command fail (exit 1). Failing cases are a figure, judged by the row.
No corner bears on it (digital, behavioural comparator).
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(run_dir, exist_ok=True)
    vvp = os.path.join(run_dir, "tb_bcd_cal.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", vvp,
                            os.path.join(ROOT, "rtl", "tb_bcd_cal.sv"),
                            os.path.join(ROOT, "rtl", "bcd_cal.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        print("logic bench: the build failed", file=sys.stderr)
        return 1
    res = subprocess.run(["vvp", "-N", vvp], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "logic.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    closing = [m for m in (re.match(r"^(\d+) passed, (\d+) failed\s*$", ln)
                           for ln in res.stdout.splitlines()) if m]
    if not closing:
        print(res.stdout[-2000:] + res.stderr[-2000:], file=sys.stderr)
        print("logic bench: no closing 'N passed, N failed' line", file=sys.stderr)
        return 1
    passed, failed = int(closing[-1].group(1)), int(closing[-1].group(2))
    if failed == 0 and res.returncode != 0:
        print(f"logic bench: exit {res.returncode} with no failed case", file=sys.stderr)
        return 1
    print(f"logic_passed = {passed}")
    print(f"logic_failed = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
