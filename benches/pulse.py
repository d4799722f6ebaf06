#!/usr/bin/env python3
# Pulse response overshoot and settling

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Edge times of benches/pulse.sp. Each window runs from its edge to the next edge or the end.
EDGES = (1e-6, 3e-6)
END = 5e-6
BAND = 0.01
TAIL = 0.1
SETTLED = 50
COLUMNS = ("time", "v(out)", "v(vload)")
WAVEFORM = "pulse.dat"


def read_waveform(path, columns=COLUMNS, least=20):
    """Columns of a wrdata file with one scale and a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        found = " ".join(lines[0]) if lines else "nothing"
        raise ValueError(f"{path}: header is {found}, expected {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    data = np.array(rows).T
    if data.size == 0 or data.shape[1] < least:
        raise ValueError(f"{path}: only {len(rows)} samples")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[0]) <= 0):
        raise ValueError(f"{path}: {columns[0]} does not rise")
    return data


def edge_response(time, signal, start, stop):
    """(overshoot in percent, settling time in s, step) of one edge in the window start to stop.

    The level before the edge is the signal at start, and the final level is the mean of
    the last tenth of the window. Settling ends at the last entry into 1% of the step
    around the final level, interpolated between samples.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data")

    inside = (time >= start) & (time <= stop)
    tail = inside & (time >= stop - TAIL * (stop - start))
    if np.count_nonzero(inside) < 20 or np.count_nonzero(tail) < 3:
        raise ValueError(f"too few samples between {start:g} and {stop:g} s")

    # levels before and after the edge
    before = float(np.interp(start, time, signal))
    final = float(np.mean(signal[tail]))
    step = final - before
    ripple = float(np.ptp(signal[tail]))
    if abs(step) <= SETTLED * ripple:
        raise ValueError(f"no settled step between {start:g} and {stop:g} s (step {step:.3g}, ripple {ripple:.3g})")
    band = BAND * abs(step)

    # overshoot beyond the final level, in the step's direction
    window_time, window = time[inside], signal[inside]
    excess = float(np.max(np.sign(step) * (window - final)))
    overshoot = max(0.0, 100 * excess / abs(step))

    # last entry into the band
    error = np.abs(window - final)
    outside = np.nonzero(error > band)[0]
    last = outside[-1]
    if last == len(window) - 1:
        raise ValueError(f"the signal is still outside its band at {stop:g} s")
    share = (error[last] - band) / (error[last] - error[last + 1])
    entry = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return overshoot, entry - start, step


def measure(time, out, load, edges=EDGES, end=END):
    """Overshoot and settling of out - vload at each edge, by edge name."""
    output = np.asarray(out, dtype=float) - np.asarray(load, dtype=float)
    stops = list(edges[1:]) + [end]
    found = {}
    for start, stop in zip(edges, stops):
        overshoot, settle, step = edge_response(time, output, start, stop)
        name = "fall" if step < 0 else "rise"
        if name in found:
            raise ValueError(f"two edges of out go the same way ({name})")
        found[name] = (overshoot, settle)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="overshoot and settling of the pulse bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the pulse deck (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    time, out, load = read_waveform(Path(arguments.folder) / WAVEFORM)
    print(f"pulse: read {len(time)} samples from {arguments.folder}", file=sys.stderr)
    found = measure(time, out, load)
    for name, (overshoot, settle) in sorted(found.items()):
        print(f"overshoot_{name}_pct = {overshoot:.3f}")
        print(f"settle_{name}_us = {settle * 1e6:.4f}")

    # worst of both edges
    print(f"overshoot_pct = {max(value[0] for value in found.values()):.3f}")
    print(f"settle_us = {max(value[1] for value in found.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
