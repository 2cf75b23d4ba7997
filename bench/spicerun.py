#!/usr/bin/env python3
# ============================================================================
# spicerun.py : corner decks, ngspice runs and tool calls
# ============================================================================
"""Shared by the command benches: signoff hands each run the corner header,
the cell netlist and a run folder through the environment."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


class BenchError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"{where}: no figure {name}")
    return found[name]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"environment: {missing} is not set; run through signoff")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), re.I | re.M))
        self.cpu_s = 0.0

    def deck(self, template, folder, params, keep=(), extra=None):
        """Copy a deck into its own folder with the corner header and cells."""
        folder.mkdir(parents=True, exist_ok=True)
        lines = (ROOT / "bench" / template).read_text().splitlines()
        body = []
        for line in lines[1:]:
            match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
            if match:
                target = match.group(1).strip("\"'")
                if target in ("codes.spice", "frame.spice", "sweep.spice"):
                    body.append(line)
                    continue
                name = Path(target).stem
                if target.startswith("spice/") and name in self.cells:
                    continue
                body.append(f".include {ROOT / target}")
                continue
            if re.match(r"^\s*\.param\s", line, re.I):
                for key, value in params.items():
                    line = re.sub(rf"\b{key}\s*=\s*[^\s]+", f"{key}={value:.12g}", line)
            body.append(line)
        text = [lines[0], f".include {self.header}", f".include {self.netlist}"] + body
        (folder / "run.sp").write_text("\n".join(text) + "\n")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        with open(folder / "codes.spice", "w") as out:
            out.write("* written by bench/spicerun.py\n")
            for key, value in params.items():
                out.write(f".param {key}={value:.12g}\n")
        for source in keep:
            shutil.copy(source, folder / Path(source).name)
        if extra:
            for name, content in extra.items():
                (folder / name).write_text(content)
        return folder / "run.sp"

    def ngspice(self, deck, may_fail=()):
        """Runs a deck; any error voids it but a failed measure named in
        may_fail, which a search in the deck expects and retries."""
        folder = deck.parent
        start = os.times()
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        end = os.times()
        self.cpu_s += (end.children_user - start.children_user) + (end.children_system - start.children_system)
        text = (folder / "run.log").read_text(errors="replace")
        errors = [line for line in re.findall(r"^\s*(?:Error|ERROR)\b.*$", text, re.M)
                  if not any(re.match(rf"\s*Error: measure\s+{name}\s", line) for name in may_fail)]
        if status.returncode != 0 or errors or "simulation(s) aborted" in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"ngspice failed in {folder}:\n{tail}")
        return figures(text)


def progress(text):
    print(f"{Path(sys.argv[0]).stem}: {text}", file=sys.stderr, flush=True)


def tool(name, *args):
    path = BIN / name
    if not path.is_file():
        path = ROOT / "build" / "model" / name
    if not path.is_file():
        raise BenchError(f"missing program {name}; build with make")
    status = subprocess.run([str(path), *map(str, args)], capture_output=True, text=True)
    if status.returncode != 0:
        raise BenchError(f"{name} failed: {status.stderr.strip()}")
    return figures(status.stdout)


def report(out):
    for key, value in out.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
