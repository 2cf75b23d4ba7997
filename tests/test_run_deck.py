#!/usr/bin/env python3
# ============================================================================
# test_run_deck.py : figures and failed measures of bench/run_deck.py
# ============================================================================
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_DECK = ROOT / "bench" / "run_deck.py"
DECK = "../tests/cases/run_deck/search.sp"


def run(*args):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "header.spice").write_text("* test header\n.param vdd=1.8\n.temp 27\n")
        (folder / "cells.spice").write_text("* no cells\n")
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                   SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
        status = subprocess.run([sys.executable, str(RUN_DECK), *args], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        found = {m.group(1): float(m.group(2)) for m in
                 re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", status.stdout, re.M)}
        return status.returncode, found


class MayFail(unittest.TestCase):
    def test_listed_measure_passes_with_its_figure(self):
        status, found = run("--may-fail=t_never", DECK)
        self.assertEqual(status, 0)
        # 1 V step into 1 kohm and 1 pF: half way at ln 2 ns
        self.assertAlmostEqual(found["half_ps"], 693.1, delta=3)
        self.assertIn("cpu_s", found)

    def test_parameter_reaches_the_deck(self):
        status, found = run("--may-fail=t_never", DECK, "tau=2e-9")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["half_ps"], 1386.3, delta=5)

    def test_failed_measure_voids_the_run(self):
        status, found = run(DECK)
        self.assertEqual(status, 1)
        self.assertEqual(found, {})

    def test_other_name_does_not_cover_it(self):
        for names in ("t_neve", "t_never_", "t_half"):
            with self.subTest(names=names):
                self.assertEqual(run(f"--may-fail={names}", DECK)[0], 1)

    def test_empty_list_and_missing_deck_fail(self):
        self.assertEqual(run("--may-fail=", DECK)[0], 1)
        self.assertEqual(run("--may-fail=t_never", "../tests/cases/run_deck/missing.sp")[0], 1)


if __name__ == "__main__":
    unittest.main()
