#!/usr/bin/env python3
"""Wake-up time from enable, and the valid flag against the settled output"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# Columns that the wake deck writes with wrdata:
# time, v(enable), v(valid), v(out), v(vload)
COLUMNS = 5
BAND = 0.01
FINAL_WINDOW = 1e-6
DARK = "dark"


def crossings(time, signal, level, rising=True):
    """Every time at which signal passes level in the given direction, interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal >= level
    moves = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    found = []
    for index in np.nonzero(moves)[0] + 1:
        share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
        found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def crossing(time, signal, level, after=0.0, before=math.inf):
    """First time in (after, before) at which signal rises through level."""
    for moment in crossings(time, signal, level):
        if after < moment < before:
            return moment
    raise ValueError(f"the signal never rises through {level:g} between {after:g} s and {before:g} s")


def settled(time, signal, final, band, after):
    """Time after which signal stays within band of final; 'after' if it never leaves."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if band <= 0:
        raise ValueError(f"the band {band:g} is not positive")
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= after))[0]
    if len(outside) == 0:
        return after
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError("the signal is still outside its band at the end of the window")
    return time[last + 1]


def wake(time, enable, valid, out, load, logic_volts, start=None, end=None):
    """(wake time, settling time, margin of valid over settling) in seconds, from the rise of enable.

    The wake-up starts at the first rise of enable after 'start' and ends at 'end'
    (default: the end of the run); out's final value is its mean over the last
    microsecond before the end.
    """
    time = np.asarray(time, float)
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise ValueError("the waveform has too few points or time does not rise")
    end = time[-1] if end is None else end
    begin = crossing(time, enable, logic_volts / 2, after=-math.inf if start is None else start, before=end)
    flag = crossing(time, valid, logic_volts / 2, after=begin, before=end)
    inside = time <= end
    time, out, load = time[inside], np.asarray(out, float)[inside], np.asarray(load, float)[inside]
    window = time >= end - FINAL_WINDOW
    final, reference = float(np.mean(out[window])), float(np.mean(load[window]))
    band = BAND * abs(final - reference)
    if np.ptp(out[window]) > band:
        raise ValueError(f"out moves by {np.ptp(out[window]) * 1e3:.3g} mV in the last {FINAL_WINDOW * 1e6:g} us, more than its band")
    steady = settled(time, out, final, band, begin)
    return flag - begin, steady - begin, flag - steady


def wakes(time, enable, valid, out, load, logic_volts, dark=()):
    """wake() for each rise of enable, each ending where enable falls again or the run ends.

    A wake-up whose index is in dark has no photocurrent, so out has no step to
    settle to, and only the time of valid is returned for it, as (wake time, None, None).
    """
    rises = crossings(time, enable, logic_volts / 2)
    falls = crossings(time, enable, logic_volts / 2, rising=False)
    if not rises:
        raise ValueError("enable never rises")
    found = []
    for index, rise in enumerate(rises):
        end = min([fall for fall in falls if fall > rise], default=float(np.asarray(time)[-1]))
        if index in dark:
            flag = crossing(time, valid, logic_volts / 2, after=rise, before=end)
            found.append((flag - rise, None, None))
        else:
            found.append(wake(time, enable, valid, out, load, logic_volts, start=rise - 1e-12, end=end))
    return found


def excursions(out, load):
    """Largest excursion of out above and below its load level over the whole run, in volts.

    Each is a magnitude in its own direction, so an output that never rises above
    the load level reads 0 above.
    """
    out, load = np.asarray(out, float), np.asarray(load, float)
    if out.shape != load.shape or out.size == 0:
        raise ValueError("out and its load level must be non-empty and of equal length")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(load))):
        raise ValueError("a sample is not finite")
    difference = out - load
    return max(0.0, float(np.max(difference))), max(0.0, float(np.max(-difference)))


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wake-up waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != COLUMNS:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {COLUMNS}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return data.T


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder of the wake deck")
    parser.add_argument("--logic", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "1.2")), help="1.2 V supply of the run")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    listing = folder / "cases.txt"
    if not listing.is_file():
        raise FileNotFoundError(f"{listing}: no list of wake-ups")
    cases = [line.strip() for line in listing.read_text().split("\n") if line.strip()]
    time, enable, valid, out, load = read_case(folder / "wake")
    dark = {index for index, case in enumerate(cases) if case.startswith(DARK)}
    found = wakes(time, enable, valid, out, load, arguments.logic, dark)
    if len(found) != len(cases):
        raise ValueError(f"{len(found)} wake-ups in the waveform, but {len(cases)} named in {listing}")

    print(f"settling: {len(cases)} wake-ups in {folder}")
    for case, (flag, steady, margin) in zip(cases, found):
        if steady is None:
            print(f"wake {case}: valid at {flag * 1e6:.3f} us, no photocurrent to settle")
            continue
        print(f"wake {case}: valid at {flag * 1e6:.3f} us, out settled at {steady * 1e6:.3f} us")
        print(f"t_wake_us = {flag * 1e6:.4f}")
        print(f"t_settle_us = {steady * 1e6:.4f}")
        print(f"valid_margin_us = {margin * 1e6:.4f}")

    # Hold out near vload through every wake-up and power-down
    above, below = excursions(out, load)
    print(f"out_above_vload_mv = {above * 1e3:.3f}")
    print(f"out_below_vload_mv = {below * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
