#!/usr/bin/env python3
# ============================================================================
# logic.py : logic bench and reset test, with their CPU time
# ============================================================================
"""Runs `make -C rtl logic` (Icarus reset test, logic bench on the link
model) and prints its figures and cpu_s."""

import os
import subprocess
import sys

from spicerun import ROOT, figures, report


def main():
    start = os.times()
    status = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "logic"], capture_output=True, text=True)
    end = os.times()
    sys.stdout.write(status.stdout)
    sys.stderr.write(status.stderr)
    found = figures(status.stdout)
    missing = [name for name in ("reset_unknowns", "failures", "trim_fail_reported") if name not in found]
    if status.returncode != 0 or missing:
        print(f"logic: the bench did not finish{': no ' + ', '.join(missing) if missing else ''}", file=sys.stderr)
        return 1
    report({"cpu_s": (end.children_user - start.children_user) + (end.children_system - start.children_system)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
