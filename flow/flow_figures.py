#!/usr/bin/env python3
"""Sequencer flow figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# OpenSTA reports an unconstrained corner as a slack of about 1e30
NO_PATH_SLACK = 1e29

CORNER_LINE = re.compile(r"^corner (\S+) setup (\S+) hold (\S+)$")
LIBERTY_VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;")
LIBERTY_TEMPERATURE = re.compile(r"^\s*nom_temperature\s*:\s*([-+0-9.eE]+)\s*;")
DERATE_LINE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$")
VIOLATION_LINE = re.compile(r"^\s*violation type:")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def parse_slack(text, path):
    try:
        value = float(text)
    except ValueError as error:
        raise FigureError(f"{path}: slack '{text}' is not a number") from error
    if not math.isfinite(value) or abs(value) >= NO_PATH_SLACK:
        raise FigureError(f"{path}: slack {text} has no timed path behind it")
    return value


def read_corner_slack(path):
    """Return {corner: (setup_ns, hold_ns)} for both corners."""
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FigureError(f"{path}: unexpected line '{line}'")
        corner, setup, hold = match.groups()
        if corner in slacks:
            raise FigureError(f"{path}: corner {corner} appears twice")
        slacks[corner] = (parse_slack(setup, path), parse_slack(hold, path))
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FigureError(f"{path}: no slack for corner {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """Return the worst setup and the worst hold slack over the corners."""
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def check_derate(path):
    """Fail unless the routed SDC derates early and late delays by 5%."""
    derates = {}
    for line in read_text(path).splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            derates[match.group(1)] = float(match.group(2))
    expected = {"early": DERATE_EARLY, "late": DERATE_LATE}
    for side, factor in expected.items():
        if side not in derates:
            raise FigureError(f"{path}: no {side} timing derate")
        if abs(derates[side] - factor) > 1e-6:
            raise FigureError(f"{path}: {side} derate is {derates[side]}, not {factor}")


def count_route_violations(drc_report, route_metrics):
    """Return the larger of the router's marker count and its metric."""
    markers = sum(1 for line in read_text(drc_report).splitlines()
                  if VIOLATION_LINE.match(line))
    try:
        metrics = json.loads(read_text(route_metrics))
    except json.JSONDecodeError as error:
        raise FigureError(f"{route_metrics}: not JSON ({error.msg})") from error
    if not isinstance(metrics, dict):
        raise FigureError(f"{route_metrics}: not a metrics object")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"{route_metrics}: no detailed route violation count")
    return max(markers, count)


def read_liberty_supply(path):
    """Return the nominal voltage and temperature of a Liberty library."""
    voltage = temperature = None
    try:
        with open(path) as library:
            for line in library:
                if voltage is None and (match := LIBERTY_VOLTAGE.match(line)):
                    voltage = float(match.group(1))
                if temperature is None and (match := LIBERTY_TEMPERATURE.match(line)):
                    temperature = float(match.group(1))
                if voltage is not None and temperature is not None:
                    break
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error
    if voltage is None or not voltage > 0:
        raise FigureError(f"{path}: no nominal voltage")
    if temperature is None:
        raise FigureError(f"{path}: no nominal temperature")
    return voltage, temperature


def parse_power_sections(path):
    """Return {corner: (libraries, leakage_w)} from the idle power report."""
    sections = {}
    corner = None
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner in sections:
                raise FigureError(f"{path}: corner {corner} appears twice")
            sections[corner] = {"libraries": [], "column": None, "leakage": []}
        elif corner is None:
            raise FigureError(f"{path}: '{line.strip()}' stands before any corner")
        elif words[0] == "library" and len(words) == 2:
            sections[corner]["libraries"].append(words[1])
        elif words[0] == "Group" and "Leakage" in words:
            sections[corner]["column"] = words.index("Leakage")
        elif words[0] == "Total" and sections[corner]["column"] is not None:
            column = sections[corner]["column"]
            try:
                sections[corner]["leakage"].append(float(words[column]))
            except (IndexError, ValueError) as error:
                raise FigureError(f"{path}: corner {corner} has no leakage in '{line.strip()}'") from error

    powers = {}
    for name, section in sections.items():
        if not section["libraries"]:
            raise FigureError(f"{path}: corner {name} names no library")
        if len(section["leakage"]) != 1:
            raise FigureError(f"{path}: corner {name} has {len(section['leakage'])} total leakage rows")
        leakage = section["leakage"][0]
        if not math.isfinite(leakage) or leakage <= 0:
            raise FigureError(f"{path}: corner {name} leaks {leakage} W")
        powers[name] = (section["libraries"], leakage)
    missing = [corner for corner in CORNERS if corner not in powers]
    if missing:
        raise FigureError(f"{path}: no power for corner {', '.join(missing)}")
    return powers


def idle_currents(path):
    """Return {corner: (idle_na, volts, celsius, library names)} from leakage over supply."""
    currents = {}
    for corner, (libraries, leakage) in parse_power_sections(path).items():
        supplies = {read_liberty_supply(library) for library in libraries}
        if len(supplies) != 1:
            raise FigureError(f"{path}: the libraries of corner {corner} differ in voltage or temperature")
        voltage, temperature = supplies.pop()
        names = [Path(library).name.removesuffix(".lib") for library in libraries]
        currents[corner] = (leakage / voltage * 1e9, voltage, temperature, names)
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer's flow figures.")
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("results", help="the flow's results folder")
    parser.add_argument("logs", help="the flow's logs folder")
    args = parser.parse_args(argv)
    reports, results, logs = Path(args.reports), Path(args.results), Path(args.logs)

    try:
        print("flow: checking the 5% derate in the routed constraints")
        check_derate(results / "6_final.sdc")
        print("flow: reading slack at the slow and fast corners")
        setup, hold = worst_slacks(read_corner_slack(reports / "6_corner_slack.rpt"))
        print("flow: counting violations left by the detailed router")
        violations = count_route_violations(reports / "5_route_drc.rpt",
                                            logs / "5_2_route.json")
        print("flow: reading leakage at the slow and fast corners")
        idle = idle_currents(reports / "6_idle_power.rpt")
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")

    # The clock is gated off and the inputs are still while the sequencer
    # idles, so only leakage is drawn from vddl.
    libraries = ", ".join(f"{corner} {' '.join(idle[corner][3])} at {idle[corner][1]:g} V and {idle[corner][2]:g} C"
                          for corner in CORNERS)
    print(f"flow: the idle current of the sequencer is an estimate from OpenROAD's report_power leakage "
          f"divided by the library voltage, not a simulation ({libraries})")
    for corner in CORNERS:
        print(f"seq_idle_na_{corner} = {idle[corner][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
