#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pulse
import settling

SCRIPT = "doc/datasheet_plots.py"
DEFAULT_RUN = "build/signoff/sutiva"
SIZE = (5, 3)
DPI = 100
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TT_LOGIC = 1.2
NOISE_COLUMNS = ("frequency", "inoise_spectrum")
NOISE_FILES = (("0 pF", "noise_0pf.dat"), ("2 pF", "noise_2pf.dat"))
NOISE_BAND = (100.0, 10e6)
DRAWN_CELLS = ("input_stage", "follower_p", "follower_n")
TRIM_RUN = re.compile(r"^(?P<corner>.+?)(?:_temp_\S+?)?(?:_vdd_\S+?)?_sample_(?P<sample>\d+)$")


def shown(path):
    """A path as the plots print it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def bench_runs(root, bench):
    """Run folders of one bench in a sign-off output folder."""
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no runs of the {bench} bench")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise FileNotFoundError(f"{folder}: the {bench} bench has no run folders")
    return runs


def run_file(root, bench, run, name):
    """One file that a bench wrote into one of its run folders."""
    folder = Path(root) / "spec" / bench / run
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no {run} run of the {bench} bench")
    path = folder / name
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the {bench} bench wrote no {name}")
    return path


def corner_order(name):
    return (CORNERS.index(name), name) if name in CORNERS else (len(CORNERS), name)


def read_pulses(root):
    """out - vload against time for every pulse run, by run name, corners in their usual order."""
    found = {}
    for folder in bench_runs(root, "pulse"):
        path = folder / pulse.WAVEFORM
        if not path.is_file():
            raise FileNotFoundError(f"{path}: the pulse run at {folder.name} wrote no waveform")
        time, out, load = pulse.read_waveform(path)
        found[folder.name] = (time, out - load)
    return dict(sorted(found.items(), key=lambda item: corner_order(item[0])))


def figure_of(text, name, path):
    """The one value printed as 'name = number' in a run's output."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} values of {name}, expected one")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {values[0]}")
    return value


def read_offsets(root):
    """(untrimmed offsets, trimmed offsets) in nA over the mismatch runs of the trim bench.

    The offset at code 0 is measured at 27 C and 3.3 V in every run, so it is counted
    once for each corner and sample, as the mean of that sample's runs. The offset
    after trim is counted for every run, as its row judges it.
    """
    untrimmed, trimmed = {}, []
    for folder in bench_runs(root, "trim"):
        match = TRIM_RUN.match(folder.name)
        if not match:
            raise ValueError(f"{folder}: a trim run folder that names no mismatch sample")
        path = folder / "command.log"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no output of the trim run")
        text = path.read_text()
        key = (match["corner"], int(match["sample"]))
        untrimmed.setdefault(key, []).append(figure_of(text, "offset_code0_na", path))
        trimmed.append(figure_of(text, "offset_na", path))
    return [float(np.mean(values)) for values in untrimmed.values()], trimmed


def read_noise(path):
    """(frequency in Hz, input-referred density in A/rtHz) from a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no noise spectrum")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.lower() for name in lines[0]) != NOISE_COLUMNS:
        found = " ".join(lines[0]) if lines else "nothing"
        raise ValueError(f"{path}: header is {found}, expected {' '.join(NOISE_COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(NOISE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {len(NOISE_COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: only {len(rows)} points")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise ValueError(f"{path}: a frequency or density is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not increase")
    low, high = NOISE_BAND
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ValueError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    return frequency, density


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, **options)


def finish(figure, source, out):
    """Name the script and the folder read, and write the figure."""
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, f"{SCRIPT} from {shown(source)}", fontsize=5, color="0.4")
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {shown(out)}")


def plot_pulse(root, plots):
    """Pulse response at every corner found."""
    runs = read_pulses(root)
    figure, axis = new_figure()
    for name, (time, difference) in runs.items():
        axis.plot(time * 1e6, difference * 1e3, linewidth=0.9, label=name)
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("out - vload (mV)", fontsize=8)
    axis.set_title("1 uA photocurrent pulse with 2 pF", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=len(runs))
    finish(figure, Path(root) / "spec/pulse", Path(plots) / "pulse.png")


def plot_wake(root, plots):
    """First wake-up of the wake bench at tt, from the rise of enable to its fall."""
    path = run_file(root, "wake", "tt", "wake")
    time, enable, valid, out, load = settling.read_case(path)
    rises = settling.crossings(time, enable, TT_LOGIC / 2)
    if not rises:
        raise ValueError(f"{path}: enable never rises")
    falls = [moment for moment in settling.crossings(time, enable, TT_LOGIC / 2, rising=False) if moment > rises[0]]
    begin, end = rises[0], falls[0] if falls else time[-1]
    shown_part = (time >= begin - 0.5e-6) & (time <= end)
    elapsed = (time[shown_part] - begin) * 1e6

    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    top.plot(elapsed, out[shown_part], linewidth=0.9, label="out")
    top.plot(elapsed, load[shown_part], linewidth=0.7, linestyle="--", color="0.5", label="vload")
    top.set_ylabel("out (V)", fontsize=8)
    top.set_title("Wake-up at 1 uA with 2 pF, tt", fontsize=9)
    top.legend(fontsize=6)
    bottom.plot(elapsed, valid[shown_part], linewidth=0.9, color="tab:green", label="valid")
    bottom.set_ylabel("valid (V)", fontsize=8)
    bottom.set_xlabel("time from the rise of enable (us)", fontsize=8)
    bottom.legend(fontsize=6)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    finish(figure, path.parent, Path(plots) / "wake.png")


def plot_offset(root, plots):
    """Offset before and after trim over the mismatch runs of the trim bench."""
    untrimmed, trimmed = read_offsets(root)
    figure, (before, after) = new_figure(1, 2)
    before.hist(untrimmed, bins="auto", color="tab:red", alpha=0.8)
    before.set_title(f"At code 0, {len(untrimmed)} samples", fontsize=9)
    before.set_xlabel("offset (nA)", fontsize=8)
    after.hist(trimmed, bins="auto", color="tab:blue", alpha=0.8)
    after.set_title(f"After trim, magnitude, {len(trimmed)} runs", fontsize=9)
    after.set_xlabel("offset (nA)", fontsize=8)
    before.set_ylabel("count", fontsize=8)
    for axis in (before, after):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    finish(figure, Path(root) / "spec/trim", Path(plots) / "offset.png")


def plot_noise(root, plots):
    """Input-referred noise density at tt with 0 and 2 pF."""
    spectra = [(label, read_noise(run_file(root, "noise", "tt", name))) for label, name in NOISE_FILES]
    low, high = NOISE_BAND
    figure, axis = new_figure()
    for label, (frequency, density) in spectra:
        band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
        axis.loglog(frequency[band], density[band] * 1e12, linewidth=0.9, label=label)
    axis.set_xlim(low, high)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("input noise (pA/rtHz)", fontsize=8)
    axis.set_title("Input-referred current noise, tt", fontsize=9)
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.tick_params(which="both", labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    finish(figure, Path(root) / "spec/noise/tt", Path(plots) / "noise.png")


def layout_drawing():
    """The drawing code of layout/plot.py, loaded as a module."""
    spec = importlib.util.spec_from_file_location("layout_plot", ROOT / "layout/plot.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plot_layout(root, plots):
    """The drawn cells as sign-off extracted them."""
    drawing = layout_drawing()
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, height_ratios=(1, 1.3))
    axes = (figure.add_subplot(grid[0, :]), figure.add_subplot(grid[1, 0]), figure.add_subplot(grid[1, 1]))
    for axis, cell in zip(axes, DRAWN_CELLS):
        path = Path(root) / "cells" / cell / "flat.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no layout of {cell} in the sign-off run")
        drawing.draw_cell(axis, path, cell, fontsize=7)
    drawing.draw_legend(figure, fontsize=5)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.legends[-1].set_bbox_to_anchor((0.5, 0.03))
    figure.text(0.01, 0.01, f"{SCRIPT} with layout/plot.py from {shown(Path(root) / 'cells')}", fontsize=5, color="0.4")
    out = Path(plots) / "cells.png"
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {shown(out)}")


def plot_transimpedance(root, plots):
    """Transimpedance against frequency for 0 to 2 pF, from the Python model at tt."""
    path = run_file(root, "model", "tt", "model_params.json")
    json.loads(path.read_text())
    raise NotImplementedError(f"{path}: the Python model that draws the transimpedance from these parameters is not built yet")


PLOTS = (
    ("pulse", plot_pulse),
    ("wake", plot_wake),
    ("offset", plot_offset),
    ("noise", plot_noise),
    ("layout", plot_layout),
    ("transimpedance", plot_transimpedance),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from a finished sign-off run")
    parser.add_argument("folder", nargs="?", default=DEFAULT_RUN, help=f"sign-off output folder (default {DEFAULT_RUN})")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    root = Path(arguments.folder)
    if not (root / "spec").is_dir():
        print(f"datasheet: {root} holds no sign-off run (no spec folder)", file=sys.stderr)
        return 1
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)

    # Draw every plot that can be drawn, then fail if any could not, so that one
    # missing run still shows every other missing one in the same pass.
    failed = []
    for name, draw in PLOTS:
        print(f"datasheet: drawing {name}")
        try:
            draw(root, plots)
        except (OSError, ValueError, NotImplementedError) as error:
            print(f"datasheet: no {name} plot: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet: {len(failed)} of {len(PLOTS)} plots missing ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
