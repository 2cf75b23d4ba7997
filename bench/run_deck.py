#!/usr/bin/env python3
# ============================================================================
# run_deck.py : one block deck at one corner, with its CPU time
# ============================================================================
"""usage: run_deck.py [--may-fail=MEASURE,...] DECK [NAME=VALUE ...]

Runs bench/DECK under signoff's header and cell netlist with the given
.param values, and prints the deck's figures and cpu_s. Any ngspice error
voids the run, except a failed measure named in --may-fail, which the
deck's own search expects. A parameter that a
row sets with `at` reaches the bench as SIGNOFF_<NAME> and is given to the
deck's .param line of that name, as a value on the command line is."""

import os
import sys

from spicerun import BenchError, Corner, figures, report

# What signoff sets for every run; any other SIGNOFF_ name is a parameter
CORNER_KEYS = {"corner", "process", "vdd", "temp", "seed", "dir", "header", "netlist", "res", "cap", "hbt"}


def main(argv):
    may_fail = ()
    if len(argv) > 1 and argv[1].startswith("--may-fail="):
        may_fail = tuple(name for name in argv[1].partition("=")[2].split(",") if name)
        if not may_fail:
            raise BenchError("--may-fail names no measure")
        argv = argv[:1] + argv[2:]
    if len(argv) < 2:
        raise BenchError("usage: run_deck.py [--may-fail=MEASURE,...] DECK [NAME=VALUE ...]")
    params = {}
    for key, value in os.environ.items():
        name = key[len("SIGNOFF_"):].lower()
        if key.startswith("SIGNOFF_") and name not in CORNER_KEYS:
            try:
                params[name] = float(value)
            except ValueError:
                raise BenchError(f"bad parameter {key}={value}")
    for item in argv[2:]:
        name, _, value = item.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            raise BenchError(f"bad parameter {item}")
    corner = Corner()
    deck = corner.deck(argv[1], corner.dir / "deck", params)
    corner.ngspice(deck, may_fail=may_fail)
    found = figures((corner.dir / "deck" / "run.log").read_text(errors="replace"))
    if not found:
        raise BenchError(f"{argv[1]} printed no figure")
    found["cpu_s"] = corner.cpu_s
    report(found)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as error:
        print(f"run_deck: {error}", file=sys.stderr)
        sys.exit(1)
