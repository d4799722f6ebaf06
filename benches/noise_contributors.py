#!/usr/bin/env python3
"""Largest noise contributors, referred to the input"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import pulse

TOP = 5
NEAR_SHARE = 0.01
SPECTRA = ("noise_0pf.dat", "noise_2pf.dat")
SPECTRUM_HEADER = ["frequency", "inoise_spectrum"]
SPECTRUM_POINTS = 51
SPECTRUM_START_HZ = 100.0
SPECTRUM_STOP_HZ = 10e6

# Each device's density is the root sum of squares of its sources, and the
# devices must add up the same way to the output density. A larger mismatch
# means that a source was taken for a device or the other way round.
SUM_TOLERANCE = 1e-3

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
CURRENT = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def spice_number(text):
    match = CURRENT.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def read_parts(path):
    """{vector name: [values]} from an ngspice 'print all' of a one-point noise run."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no noise parts")
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        if " = " not in line:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        name, text = line.rsplit(" = ", 1)
        try:
            value = float(text)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: '{text.strip()}' is not a number") from error
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: {name.strip()} is {value}")
        values.setdefault(name.strip(), []).append(value)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if len(values.get(name, [])) != 1:
            raise ValueError(f"{path}: expected one {name}, found {len(values.get(name, []))}")
    if values["inoise_spectrum"][0] <= 0 or values["onoise_spectrum"][0] <= 0:
        raise ValueError(f"{path}: the total noise is zero")
    return values


def device_name(vector):
    """The instance path of an ngspice noise vector, without its element letter."""
    name = vector[len("onoise_"):]
    return re.sub(r"^[a-z]\.", "", name)


def device_parts(values, path="noise parts"):
    """(input density, output density, {device: (input density, largest source)}).

    A vector is a source of a device when its name is that device's vector
    followed by an underscore. Each device is referred to the input with the
    circuit's own gain, output over input density.
    """
    vectors = {name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    sources = {}
    for name in vectors:
        for cut in (index for index, letter in enumerate(name) if letter == "_"):
            if name[:cut] in vectors:
                sources.setdefault(name[:cut], []).append(name)
                break
    totals = vectors - {source for members in sources.values() for source in members}
    if not totals:
        raise ValueError(f"{path}: no device noise, was the noise run given points per summary?")

    for name in totals:
        if len(values[name]) != 1:
            raise ValueError(f"{path}: device {name} appears {len(values[name])} times")
    input_density = values["inoise_spectrum"][0]
    output_density = values["onoise_spectrum"][0]
    summed = math.sqrt(sum(values[name][0] ** 2 for name in totals))
    if abs(summed / output_density - 1) > SUM_TOLERANCE:
        raise ValueError(f"{path}: the devices add up to {summed:.4g} V/rtHz, the output to {output_density:.4g}")

    gain = output_density / input_density
    devices = {}
    for name in totals:
        members = sources.get(name, [])
        largest = max(members, key=lambda member: max(values[member]), default=None)
        source = largest[len(name) + 1:] if largest else ""
        devices[device_name(name)] = (values[name][0] / gain, source)
    return input_density, output_density, devices


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def rank(devices, count=TOP):
    """The largest devices, largest first, ties in name order (x2 before x10)."""
    return sorted(devices.items(), key=lambda item: (-item[1][0], natural(item[0])))[:count]


def worst_current(densities):
    """The photocurrent label with the largest input density."""
    if not densities:
        raise ValueError("no photocurrents")
    return max(densities, key=lambda label: densities[label])


def read_spectrum(path):
    """Frequency and input density columns of a wrdata spectrum."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no noise spectrum")
    frequencies, densities = pulse.read_waveform(path, SPECTRUM_HEADER, least=1)
    rows = list(zip(frequencies.tolist(), densities.tolist()))
    for number, (_, density) in enumerate(rows, start=2):
        if density <= 0:
            raise ValueError(f"{path}:{number}: density {density}")
    if len(rows) != SPECTRUM_POINTS:
        raise ValueError(f"{path}: {len(rows)} points, expected {SPECTRUM_POINTS}")
    if not (math.isclose(frequencies[0], SPECTRUM_START_HZ, rel_tol=1e-6)
            and math.isclose(frequencies[-1], SPECTRUM_STOP_HZ, rel_tol=1e-6)):
        raise ValueError(f"{path}: runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder of the noise deck")
    parser.add_argument("--currents", default="currents.txt", help="file in the folder that lists one photocurrent a line")
    arguments = parser.parse_args(argv)

    # list the photocurrents of the run
    folder = Path(arguments.folder)
    listing = folder / arguments.currents
    if not listing.is_file():
        raise FileNotFoundError(f"{listing}: no list of photocurrents")
    currents = [line.strip() for line in listing.read_text().split("\n") if line.strip()]
    if not currents:
        raise ValueError(f"{listing}: no photocurrents")

    # read each photocurrent's device parts
    runs = {}
    for current in currents:
        path = folder / f"parts_{current}.txt"
        values = read_parts(path)
        runs[current] = (values["frequency"][0], *device_parts(values, path))
        print(f"noise: {spice_number(current) * 1e6:g} uA, input density {runs[current][1] * 1e12:.4f} pA/rtHz, "
              f"{len(runs[current][3])} devices")

    # rank the devices at the noisiest photocurrent
    worst = worst_current({current: run[1] for current, run in runs.items()})
    frequency, input_density, _, devices = runs[worst]
    print(f"noise: largest contributors at {frequency / 1e3:g} kHz and {spice_number(worst) * 1e6:g} uA, referred to the input")
    ranked = rank(devices, TOP)
    for place, (name, (density, source)) in enumerate(ranked, start=1):
        share = (density / input_density) ** 2 * 100
        mostly = f", mostly {source}" if source else ""
        print(f"noise contributor {place}: {name} {density * 1e12:.3f} pA/rtHz, {share:.1f}% of the noise power{mostly}")
    if len(ranked) == TOP:
        listed = {name for name, _ in ranked}
        fifth = ranked[-1][1][0]
        near = sum(1 for name, (density, _) in devices.items()
                   if name not in listed and density >= fifth * (1 - NEAR_SHARE))
        if near:
            print(f"noise: {near} more devices lie within 1% of contributor {TOP}")

    # check the spectra that the datasheet plots
    for name in SPECTRA:
        rows = read_spectrum(folder / name)
        print(f"noise: {name} holds {len(rows)} points, {rows[0][1] * 1e12:.3g} pA/rtHz at "
              f"{rows[0][0]:g} Hz and {rows[-1][1] * 1e12:.3g} pA/rtHz at {rows[-1][0] / 1e6:g} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
