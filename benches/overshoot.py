#!/usr/bin/env python3
"""Step overshoot of the follower cascode currents"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Operating points and step windows of the follow decks, which write one file a point.
# Each file holds time, then one current for each follower the deck drives: the
# follower_p cascode current and the current into out, in that order.
POINTS = ("2400", "5600")
FOLLOWERS = ("p", "n")
WINDOWS = ((1e-6, 3e-6), (3e-6, 5e-6))
TAIL = 0.1
SETTLED = 50


def step_levels(time, signal, start, stop):
    """Levels before and after one step, and the samples of its window.

    start is the beginning of the step's edge and stop the end of its settling window.
    The level before the step is the signal at start, the final level is the mean of
    the last tenth of the window. A step smaller than 50 times the ripple left in that
    tenth, or than a millionth of the level, raises ValueError, and so does a window
    with too few samples.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} lies outside the data")

    inside = (time >= start) & (time <= stop)
    tail = inside & (time >= stop - TAIL * (stop - start))
    if np.count_nonzero(inside) < 20 or np.count_nonzero(tail) < 3:
        raise ValueError(f"too few samples between {start:g} and {stop:g}")

    before = np.interp(start, time, signal)
    final = np.mean(signal[tail])
    step = final - before
    ripple = np.ptp(signal[tail])
    if abs(step) <= max(SETTLED * ripple, 1e-6 * np.max(np.abs(signal[inside]))):
        raise ValueError(
            f"no settled step between {start:g} and {stop:g} "
            f"(step {step:.3g}, ripple {ripple:.3g})")
    return before, final, signal[inside]


def overshoot_pct(time, signal, start, stop):
    """Overshoot of one step, up or down, in percent of the step."""
    before, final, window = step_levels(time, signal, start, stop)
    step = final - before

    # Largest excursion beyond the final level, in the step's direction
    excess = np.max(np.sign(step) * (window - final))
    return max(0.0, 100 * excess / abs(step))


def worst(cases):
    """Name and value of the largest overshoot among named cases."""
    if not cases:
        raise ValueError("no cases to compare")
    name = max(cases, key=lambda key: cases[key])
    return name, cases[name]


def read_waveforms(path, columns=1 + len(FOLLOWERS)):
    """Columns of a wrdata file with one time scale and a header line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise ValueError(f"{path}: no header line starting with time")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != columns:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 20:
        raise ValueError(f"{path}: only {len(rows)} samples")
    return np.array(rows).T


def measure(folder, followers=FOLLOWERS):
    """Overshoot of the given followers, both step directions and both operating points."""
    if not followers or any(follower not in FOLLOWERS for follower in followers):
        raise ValueError(f"followers must be some of {FOLLOWERS}, not {followers}")
    cases = {}
    for point in POINTS:
        time, *signals = read_waveforms(Path(folder) / f"follow_{point}.dat", 1 + len(followers))
        print(f"overshoot: read {len(time)} samples at {point} nA", file=sys.stderr)
        for follower, signal in zip(followers, signals):
            for start, stop in WINDOWS:
                before, final, _ = step_levels(time, signal, start, stop)
                direction = "up" if final > before else "down"
                name = f"overshoot_{follower}_{direction}_{point}_pct"
                if name in cases:
                    raise ValueError(f"follow_{point}.dat: both steps of follower_{follower} go {direction}")
                cases[name] = overshoot_pct(time, signal, start, stop)
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the follow deck (default: $SIGNOFF_DIR)")
    parser.add_argument("--followers", nargs="+", default=list(FOLLOWERS), choices=FOLLOWERS,
                        help="followers whose currents the deck wrote, in column order")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    cases = measure(arguments.folder, tuple(arguments.followers))
    for name, value in cases.items():
        print(f"{name} = {value:.3f}")
    name, value = worst(cases)
    print(f"overshoot: worst case is {name}", file=sys.stderr)
    print(f"overshoot_pct = {value:.3f}")


if __name__ == "__main__":
    main()
