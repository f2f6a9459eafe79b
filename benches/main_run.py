#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# main_run.py: one calibration at tt, shown as it runs
# ------------------------------------------------------------------------------
"""The main job (make run): the static bench once at tt without mismatch,
through the sign-off's `signoff sim`. Shows the bench's phases as they come
(progress.log of its run folder), then INL, DNL, gain error, the calibration
time and the trim codes, and draws the INL/DNL plot. Exits with the bench's
status.
"""
import csv
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

RUN_DIR = os.path.join(ROOT, "build", "signoff", "blucaldac.sim.static", "spec", "static", "tt")
OUT_DIR = os.path.join(ROOT, "build", "run")
POLL_S = 2.0


def follow(proc, path, t_start):
    """Echo the lines of path as they are written, until proc ends."""
    seen = 0
    while True:
        ended = proc.poll() is not None
        if os.path.isfile(path) and os.path.getmtime(path) >= t_start - 1:
            with open(path) as f:
                lines = f.read().splitlines()
            for ln in lines[seen:]:
                print(f"  {ln}", flush=True)
            seen = len(lines)
        if ended:
            return
        time.sleep(POLL_S)


def figures(path):
    with open(path, newline="") as f:
        return {r["name"]: float(r["value"]) for r in csv.DictReader(f)}


def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    log = os.path.join(OUT_DIR, "signoff_sim.log")
    cmd = ["signoff", "sim", "signoff/blucaldac.toml", "static", "--corner", "tt",
           "--samples", "0"]
    print("main job: " + " ".join(cmd), flush=True)
    print(f"  (about 10 to 15 minutes; the sign-off's log: {os.path.relpath(log, ROOT)})",
          flush=True)
    t0 = time.time()
    with open(log, "w") as f:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
        follow(proc, os.path.join(RUN_DIR, "progress.log"), t0)
    with open(log) as f:
        text = f.read()
    print(f"main job: the bench ended after {(time.time() - t0) / 60:.1f} minutes,"
          f" exit {proc.returncode}", flush=True)
    fig_csv = os.path.join(RUN_DIR, "static_figures.csv")
    if proc.returncode != 0 or not os.path.isfile(fig_csv):
        print(text[-3000:])
        print("main job: the static bench failed")
        return 1
    g = figures(fig_csv)
    print("results (static bench at tt, no mismatch; schematic with the extracted array):")
    print(f"  INL after calibration   {g['inl_lsb']:.3f} LSB  (before: {g['inl_precal_lsb']:.3f})")
    print(f"  DNL after calibration   {g['dnl_lsb']:.3f} LSB  (before: {g['dnl_precal_lsb']:.3f})")
    print(f"  gain error              {g['gain_error_pct']:+.3f} %")
    print(f"  calibration time        {g['cal_time_us']:.2f} us")
    print(f"  reference trim code     {int(g['code_ref'])} of 0..127")
    print("  MSB trim codes          "
          + " ".join(str(int(g[f'code_m{k}'])) for k in range(15)) + "  (0..31 each)")
    png = os.path.join(OUT_DIR, "static_tt.png")
    import plot_static
    plot_static.main(os.path.join(RUN_DIR, "static_table.txt"), png)
    print(f"  INL and DNL plot        {os.path.relpath(png, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
