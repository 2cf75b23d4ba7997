#!/usr/bin/env python3
# ============================================================================
# flow.py : stock OpenROAD flow of the byte logic, routed and timed
# ============================================================================
"""Runs flow/run.sh once, then times the routed database at the slow and the
fast corner, one corner's Liberty at a time, and prints the figures of the
flow bench with the CPU time of the whole run."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "abidqs_byte" / "base"
LOGS = WORK / "logs" / "sky130hd" / "abidqs_byte" / "base"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# Must agree with SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Physical-only masters that the budget leaves out
PHYSICAL = re.compile(r"__(fill_\d+|tapvpwrvgnd_\d+)$")

ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def sections(text):
    """Splits report.tcl's output into its '== NAME' ... '== end' sections.
    A section that is opened twice or never closed is an error."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            tag = line[3:].strip()
            if tag == "end":
                if name is None:
                    raise FlowError("report: '== end' outside a section")
                name = None
            else:
                if name is not None:
                    raise FlowError(f"report: section {name} is not closed")
                if tag in found:
                    raise FlowError(f"report: section {tag} twice")
                name = tag
                found[name] = []
        elif name is not None:
            found[name].append(line)
    if name is not None:
        raise FlowError(f"report: section {name} is not closed")
    return found


def need_section(found, name):
    if name not in found:
        raise FlowError(f"report: no section {name}")
    return found[name]


SLACK = re.compile(r"^worst slack (max|min) ([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def worst_slacks(lines):
    """Setup and hold slack from report_worst_slack -max and -min. Each must
    appear exactly once, and nothing else may stand in the section."""
    slack = {}
    for line in lines:
        line = line.strip()
        if not line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"slack: unparsed line '{line}'")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slack:
            raise FlowError(f"slack: {kind} twice")
        slack[kind] = float(match.group(2))
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"slack: no {kind} slack")
    return slack


UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")


def unconstrained(lines):
    """Count of check_setup -unconstrained_endpoints. It prints nothing for
    none, a warning with the count and one line an endpoint otherwise."""
    count = None
    listed = 0
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = UNCONSTRAINED.match(text)
        if match:
            if count is not None:
                raise FlowError("unconstrained: two counts")
            count = int(match.group(1))
        elif count is not None and " " not in text:
            listed += 1
        else:
            raise FlowError(f"unconstrained: unparsed line '{text}'")
    if count is None:
        return 0
    if listed != count:
        raise FlowError(f"unconstrained: {count} counted, {listed} listed")
    return count


GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group .+$")
ENDPOINT = re.compile(r"\s([-+]?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)$")
TABLE = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")


def group_slacks(lines):
    """Worst endpoint slack of each path group from report_checks -format
    end, for setup and for hold. A slack line outside a group, or a line of
    any other form, is an error."""
    slacks = {"setup": [], "hold": []}
    kind = None
    for line in lines:
        text = line.strip()
        if not text or TABLE.match(text):
            continue
        header = GROUP.match(text)
        if header:
            kind = "setup" if header.group(1) == "max_delay/setup" else "hold"
            continue
        match = ENDPOINT.search(text)
        if not match or kind is None:
            raise FlowError(f"groups: unparsed line '{text}'")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"groups: slack {slack} marked {match.group(2)}")
        slacks[kind].append(slack)
    for kind in ("setup", "hold"):
        if not slacks[kind]:
            raise FlowError(f"groups: no {kind} group")
    return {kind: min(values) for kind, values in slacks.items()}


def checked_slacks(slack_lines, group_lines, tolerance=2e-4):
    """report_worst_slack's figures, which must agree with the worst group."""
    slack = worst_slacks(slack_lines)
    groups = group_slacks(group_lines)
    for kind in ("setup", "hold"):
        if abs(slack[kind] - groups[kind]) > tolerance:
            raise FlowError(f"slack: worst {kind} {slack[kind]} but worst group {groups[kind]}")
    return slack


def setup_warnings(lines):
    """check_setup in full: every line is a finding."""
    return [line.strip() for line in lines if line.strip()]


def masters(lines):
    """Instance count and area a master, from 'NAME COUNT AREA' lines."""
    table = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise FlowError(f"masters: unparsed line '{line.strip()}'")
        name = fields[0]
        try:
            number, area = int(fields[1]), float(fields[2])
        except ValueError:
            raise FlowError(f"masters: unparsed line '{line.strip()}'") from None
        if name in table:
            raise FlowError(f"masters: {name} twice")
        table[name] = (number, area)
    if not table:
        raise FlowError("masters: no instance")
    return table


def cell_budget(table):
    """Standard cells and their area, fill and tap cells left out."""
    cells = sum(number for name, (number, _) in table.items() if not PHYSICAL.search(name))
    area = sum(number * area for name, (number, area) in table.items() if not PHYSICAL.search(name))
    if cells == 0:
        raise FlowError("masters: no standard cell")
    return cells, area


def core_figures(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("core_area_um2", "flip_flops"):
            raise FlowError(f"core: unparsed line '{line.strip()}'")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise FlowError(f"core: unparsed line '{line.strip()}'") from None
    for name in ("core_area_um2", "flip_flops"):
        if name not in found:
            raise FlowError(f"core: no {name}")
    if found["core_area_um2"] <= 0:
        raise FlowError("core: empty core")
    return found


def route_violations(metrics):
    """Detailed route's violation count from its metrics file."""
    if ROUTE_METRIC not in metrics:
        raise FlowError(f"route: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise FlowError(f"route: {ROUTE_METRIC} is {value!r}")
    return int(value)


def corner_figures(text):
    """Everything the bench takes from one corner's report."""
    found = sections(text)
    slack = checked_slacks(need_section(found, "slack"), need_section(found, "groups"))
    table = masters(need_section(found, "masters"))
    cells, area = cell_budget(table)
    core = core_figures(need_section(found, "core"))
    return {
        "setup": slack["setup"],
        "hold": slack["hold"],
        "unconstrained": unconstrained(need_section(found, "unconstrained")),
        "warnings": setup_warnings(need_section(found, "check_setup")),
        "cells": cells,
        "area_um2": area,
        "core_area_um2": core["core_area_um2"],
        "flip_flops": int(core["flip_flops"]),
        "paths": "\n".join(need_section(found, "paths")),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_flow(log):
    with open(log, "w") as out:
        status = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise FlowError(f"flow/run.sh failed with exit code {status.returncode}; see {log}")


def time_corner(corner):
    env = dict(os.environ,
               ABIDQS_ODB=str(RESULTS / "6_final.odb"),
               ABIDQS_SPEF=str(RESULTS / "6_final.spef"),
               ABIDQS_LIB=str(LIB_DIR / CORNERS[corner]),
               ABIDQS_SDC=str(ROOT / "flow" / "abidqs_byte.sdc"),
               ABIDQS_CORNER=corner)
    status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")],
                            cwd=WORK, env=env, capture_output=True, text=True)
    (WORK / f"timing_{corner}.txt").write_text(status.stdout + status.stderr)
    if status.returncode != 0 or "[ERROR" in status.stdout:
        raise FlowError(f"report.tcl failed at {corner}; see {WORK / f'timing_{corner}.txt'}")
    return corner_figures(status.stdout)


def main():
    start = os.times()
    try:
        WORK.parent.mkdir(parents=True, exist_ok=True)
        run_flow(WORK.parent / "flow_run.log")
        metrics = json.loads((LOGS / "5_2_route.json").read_text())
        violations = route_violations(metrics)
        corners = {corner: time_corner(corner) for corner in CORNERS}
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    end = os.times()

    for corner, found in corners.items():
        print(f"Timing paths at the {corner} corner")
        print(found["paths"])

    slow, fast = corners["slow"], corners["fast"]
    failed = []
    for corner, found in corners.items():
        if found["unconstrained"]:
            failed.append(f"{found['unconstrained']} unconstrained endpoints at {corner}")
        if found["warnings"]:
            failed.append(f"check_setup at {corner}: " + "; ".join(found["warnings"][:5]))
    if slow["cells"] != fast["cells"] or slow["flip_flops"] != fast["flip_flops"]:
        failed.append("the corners read different netlists")

    cpu_s = (end.children_user - start.children_user) + (end.children_system - start.children_system)
    figures = [
        ("route_violations", violations),
        ("setup_slack_slow_ns", slow["setup"]),
        ("hold_slack_slow_ns", slow["hold"]),
        ("setup_slack_fast_ns", fast["setup"]),
        ("hold_slack_fast_ns", fast["hold"]),
        ("unconstrained_endpoints", max(slow["unconstrained"], fast["unconstrained"])),
        ("cells", slow["cells"]),
        ("area_um2", round(slow["area_um2"], 1)),
        ("flip_flops", slow["flip_flops"]),
        ("utilisation", round(slow["area_um2"] / slow["core_area_um2"], 4)),
        ("cpu_s", round(cpu_s, 1)),
    ]
    for name, value in figures:
        print(f"{name} = {value}")
    for reason in failed:
        print(f"flow: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
