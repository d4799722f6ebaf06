#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import importlib.util
import json
import math
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
from matplotlib.ticker import FormatStrFormatter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import a1_sweep
import pulse
import settling
from trim_start import run_name
import sutiva_model

SCRIPT = "doc/datasheet_plots.py"
DEFAULT_RUN = "build/signoff/sutiva"
COMMAND = "signoff run signoff/sutiva.toml"
MADE_BY = f"{COMMAND}, as .ci/run runs it"
SIZE = (5, 3)
DPI = 100
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TT_LOGIC = 1.2
NOISE_COLUMNS = ("frequency", "inoise_spectrum")
NOISE_FILES = (("0 pF", "noise_0pf.dat"), ("2 pF", "noise_2pf.dat"))
NOISE_BAND = (100.0, 10e6)
DRAWN_CELLS = ("input_stage", "trim_dac", "follower_p", "follower_n", "bias", "level_shifter", "ambient_loop")
PHOTODIODES = (0, 0.5e-12, 1e-12, 1.5e-12, 2e-12)
MODEL_PHOTODIODE = 2e-12
DATASHEET = "doc/datasheet.md"
EXTRACTED = "extracted leaves"
MODEL = "model"
CHARACTERISTICS = (
    ("transimpedance_typical", "Transimpedance", "0 to 2 uA, 100 kOhm load, tt", EXTRACTED),
    ("current_gain", "Current gain", "0 to 2 uA", EXTRACTED),
    ("input_resistance", "Input resistance", "DC, 0 to 2 uA", EXTRACTED),
    ("input_at_vref", "Input level from VREF", "0 to 2 uA", EXTRACTED),
    ("bandwidth", "Bandwidth, -3 dB", "2 pF, 0 to 2 uA", EXTRACTED),
    ("phase_margin", "Phase margin of the boosted loop", "0 to 2 pF", EXTRACTED),
    ("input_noise", "Input-referred noise", "100 kHz, 2 pF", EXTRACTED),
    ("pulse_overshoot", "Pulse overshoot", "1 uA step, 2 pF", EXTRACTED),
    ("pulse_settling", "Pulse settling to 1%", "1 uA step, 2 pF", EXTRACTED),
    ("untrimmed_offset_spread", "Offset before trim, one sigma", "code 0, 27 C, 3.3 V", EXTRACTED),
    ("offset_trimmed", "Offset after trim", "code chosen at 27 C, 3.3 V; -20 to 85 C, 3.0 to 3.6 V", EXTRACTED),
    ("trim_step", "Trim step", "in at 1.0 V", EXTRACTED),
    ("trim_dnl", "Trim DNL", "in at 1.0 V", EXTRACTED),
    ("wake_time", "Wake-up, enable to output within 1%", "1 uA, 2 pF, with the sequencer", EXTRACTED),
    ("valid_after_settling", "valid after the output settles", "codes +15, -15, +1", EXTRACTED),
    ("active_power", "Active power", "tt, 3.3 V", EXTRACTED),
    ("powerdown_current", "Power-down current", "85 C, sequencer not counted", EXTRACTED),
    ("model_bandwidth", "Model bandwidth error", "1 uA, 2 pF", MODEL),
    ("model_thd", "THD", "1 uA, 100 kHz", MODEL),
    ("model_trim_residual", "Offset left by the trim procedure", "over the trim range", MODEL),
)
AMBIENT = (
    ("alc_residual", "Residual after 100 us of holding", "0, 1, 5 and 10 uA of ambient light", EXTRACTED),
    ("alc_residual_spread", "Residual, one sigma", "5 uA, 12 mismatch samples, tt and ff_hot", EXTRACTED),
    ("alc_acquire", "Acquisition of a 1 to 6 uA step", "to within 40 nA, tracking", EXTRACTED),
    ("alc_first_acquire", "First acquisition", "10 uA, hold capacitor empty, to within 40 nA", EXTRACTED),
    ("alc_loop_margin", "Phase margin of the ambient loop", "0 and 10 uA, 2 pF, tracking", EXTRACTED),
    ("alc_gain", "Current gain with light held", "0 to 2 uA signal, 5 uA held", EXTRACTED),
    ("alc_noise", "Input-referred noise with light held", "100 kHz, 2 pF, 10 uA held, shot noise of the light not counted", EXTRACTED),
    ("alc_sampled_error", "Sampled error of the held current, rms", "10 uA, estimate from .noise, tt and ss_hot", EXTRACTED),
    ("alc_wake", "Wake-up with light held, enable to output within 1%", "5 uA held, 1 uA signal, with the sequencer", EXTRACTED),
    ("alc_power", "Power with light held", "10 uA, tt", EXTRACTED),
    ("alc_model_fu", "Model error of the loop's unity-gain frequency", "0 and 10 uA", MODEL),
)
TIMING = (
    ("enable", ((0, 0), (1, 1), (33, 0))),
    ("valid", ((0, 0), (5, 1), (33, 0))),
    ("alc_en", ((0, 1),)),
    ("sample", ((0, 0), (5, 1), (15, 0))),
    ("LED", ((0, 0), (17, 1), (29, 0))),
)
# Reference paper, Table 2: its FOM column agrees with eq. 10 only with the power in watts
PAPER = {"bandwidth_hz": 9.6e6, "gain_dbohm": 99.9, "photodiode_pf": 2, "noise_pa": 8.52, "power_mw": 0.0936, "fom": 7.6e11}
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
    frequency, density = pulse.read_waveform(path, NOISE_COLUMNS, least=2)
    if not (np.all(density > 0) and np.all(frequency > 0)):
        raise ValueError(f"{path}: a frequency or density is not a positive number")
    low, high = NOISE_BAND
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ValueError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    return frequency, density


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, **options)


def finish(figure, source, out):
    """Name the script and the folder read, and write the figure."""
    save(figure, f"{SCRIPT} from {run_name(source)}, made by {MADE_BY}", out)


def save(figure, note, out):
    """Write the figure with its note along the bottom."""
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, note, fontsize=5, color="0.4")
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {shown(out)}")


def plot_alc_timing(root, plots):
    """The pins of one PPG frame with the ambient loop, drawn from its sequence and not simulated."""
    figure, axis = new_figure()
    ends = 36
    for index, (pin, edges) in enumerate(TIMING):
        times = [moment for moment, _ in edges] + [ends]
        levels = [level for _, level in edges]
        base = 1.5 * (len(TIMING) - index)
        axis.step(times, [base + 0.8 * level for level in levels] + [base + 0.8 * levels[-1]], where="post", linewidth=1)
        axis.text(-0.5, base + 0.3, pin, ha="right", fontsize=7)
    for moment, label in ((1, "wake"), (5, "ambient phase:\ntrack"), (15, "hold"), (17, "LED phase:\nsample out"), (33, "power-down")):
        axis.text(moment, 0.55, label, fontsize=6, va="top")
    axis.set_xlim(-6, ends)
    axis.set_ylim(-0.6, 1.5 * len(TIMING) + 1.2)
    axis.set_yticks([])
    axis.set_xlabel("time (us), for example", fontsize=8)
    axis.set_title("One frame with the ambient loop", fontsize=9)
    axis.tick_params(labelsize=7)
    save(figure, f"{SCRIPT}, drawn from the sequence in the datasheet, not simulated", Path(plots) / "alc_timing.png")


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
    top.set_title("Wake-up at 1 uA with 2 pF and trim code +15, tt", fontsize=9)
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


def finish_layout(figure, drawing, cells, made_by, out, legend_height):
    """Legend, footer naming the run's cell folder, and the written PNG of a layout figure."""
    drawing.draw_legend(figure, fontsize=5)
    figure.tight_layout(rect=(0, legend_height, 1, 1))
    figure.legends[-1].set_bbox_to_anchor((0.5, 0.03))
    figure.text(0.01, 0.01, f"{SCRIPT} with layout/plot.py from {run_name(cells)}, made by {made_by}", fontsize=5, color="0.4")
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {shown(out)}")


def plot_layout(root, plots):
    """The drawn cells as sign-off extracted them."""
    drawing = layout_drawing()
    rows = math.ceil(len(DRAWN_CELLS) / 2)
    figure, axes = plt.subplots(rows, 2, figsize=(SIZE[0], SIZE[1] * 0.55 * rows))
    for axis in axes.flat[len(DRAWN_CELLS):]:
        axis.set_axis_off()
    for axis, cell in zip(axes.flat, DRAWN_CELLS):
        path = Path(root) / "cells" / cell / "flat.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no layout of {cell} in the sign-off run")
        drawing.draw_cell(axis, path, cell, fontsize=7)
    finish_layout(figure, drawing, Path(root) / "cells", MADE_BY, Path(plots) / "layout.png", 0.1)


def plot_macro(root, plots):
    """The whole macro as its own sign-off run extracted it, beside the channel's run."""
    drawing = layout_drawing()
    cells = Path(root).parent / "sutiva_macro" / "cells"
    path = cells / "sutiva" / "flat.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no layout of the macro beside the sign-off run")
    figure, axis = plt.subplots(figsize=(SIZE[0] * 1.6, SIZE[1] * 1.25))
    drawing.draw_cell(axis, path, "sutiva", fontsize=7)
    finish_layout(figure, drawing, cells, "signoff run signoff/sutiva_macro.toml", Path(plots) / "macro.png", 0.08)


def read_model(root, corner="tt"):
    """(channel, parameters) that the model bench fitted at one corner."""
    path = run_file(root, "model", corner, "model_params.json")
    try:
        data = json.loads(path.read_text())
        return sutiva_model.Channel.from_json(data["channel"]), data
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not a model fit ({error})") from None


def plot_transimpedance(root, plots):
    """Transimpedance against frequency for 0 to 2 pF, from the Python model at tt."""
    channel, _ = read_model(root)
    frequency = np.logspace(3, 8, 400)
    figure, axis = new_figure()
    for photodiode in PHOTODIODES:
        shifted = replace(channel, cin=channel.cin - MODEL_PHOTODIODE + photodiode)
        gain = 20 * np.log10(np.abs(sutiva_model.transimpedance(frequency, shifted)))
        axis.semilogx(frequency, gain, linewidth=0.9, label=f"{photodiode * 1e12:g} pF")
    axis.set_ylim(80, 106)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("transimpedance (dBOhm)", fontsize=8)
    axis.set_title("Transimpedance, Python model fitted at tt", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    finish(figure, Path(root) / "spec/model/tt", Path(plots) / "transimpedance.png")


def plot_a1_sweep(root, plots):
    """Pulse overshoot, settling and bandwidth against A1's unity-gain frequency, from the Python model at tt."""
    channel, _ = read_model(root)
    rows = a1_sweep.sweep(channel)
    unity = np.array([row[0] for row in rows]) / 1e6
    figure, (upper, lower) = new_figure(2, 1, sharex=True)
    upper.semilogx(unity, [row[1] for row in rows], color="C3", linewidth=0.9)
    upper.set_ylabel("overshoot (%)", fontsize=7, color="C3")
    settling = upper.twinx()
    settling.semilogx(unity, [row[2] * 1e6 for row in rows], color="C0", linewidth=0.9)
    settling.set_ylabel("settling to 1% (us)", fontsize=7, color="C0")
    lower.semilogx(unity, [row[3] / 1e6 for row in rows], color="C2", linewidth=0.9)
    lower.set_ylabel("bandwidth (MHz)", fontsize=7)
    lower.set_xlabel("A1 unity-gain frequency (MHz), dashed at the design's", fontsize=8)
    upper.set_title("1 uA step with 2 pF, Python model fitted at tt", fontsize=9)
    for axis in (upper, lower, settling):
        axis.tick_params(labelsize=7)
    for axis in (upper, lower):
        axis.axvline(channel.a1_unity_hz / 1e6, color="0.5", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3, which="both")
    lower.set_xticks([0.3, 0.5, 1, 2, 4], ["0.3", "0.5", "1", "2", "4"])
    lower.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    finish(figure, Path(root) / "spec/model/tt", Path(plots) / "a1_sweep.png")


# Tables of the datasheet, written between their markers in doc/datasheet.md

def read_values(root):
    """Rows of spec/values.csv: (row, where, value, unit)."""
    path = Path(root) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the sign-off run wrote no values")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ValueError(f"{path}: not a table of row, where, value and unit")
    values = []
    for number, row in enumerate(rows, start=2):
        try:
            values.append((row["row"], row["where"], float(row["value"]), row["unit"]))
        except ValueError:
            raise ValueError(f"{path}:{number}: {row['value']!r} is not a number") from None
    return values


def spread(values, row):
    """(least, typical, greatest, unit) of a row; typical is the median of its values at tt."""
    found = [(where, value, unit) for name, where, value, unit in values if name == row]
    if not found:
        raise ValueError(f"the run holds no value of {row}")
    numbers = [value for _, value, _ in found]
    typical = [value for where, value, _ in found if where.split()[0].rstrip(",") == "tt"]
    return min(numbers), float(np.median(typical)) if typical else None, max(numbers), found[0][2]


def number(value):
    return "" if value is None else f"{value:.5g}"


def power_of_ten(value):
    """A positive number as '1.7 x 10^9'."""
    exponent = math.floor(math.log10(value))
    return f"{value / 10 ** exponent:.1f} x 10^{exponent}"


def rows_table(values, introduction, rows):
    """A table of the rows' least, typical and greatest values, below its introduction."""
    lines = [introduction, "", "| Parameter | Conditions | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for row, parameter, conditions, source in rows:
        least, typical, greatest, unit = spread(values, row)
        lines.append(f"| {parameter} | {conditions} | {number(least)} | {number(typical)} | {number(greatest)} | {unit} | {source} |")
    return lines


def characteristics_table(values, run):
    return rows_table(values, f"From {run}. The source column says what was simulated: the extracted layouts of the seven "
                      "leaf cells, joined by the wire loads between blocks that the macro's extraction gives, or the "
                      "Python model fitted to those blocks.", CHARACTERISTICS)


def ambient_table(values, run):
    return rows_table(values, f"From {run}, at the five corners unless the conditions name fewer. The source column "
                      "says what was simulated, as in the characteristics above.", AMBIENT)


def pulse_table(values, run):
    lines = [f"From {run}, pulse bench, extracted leaves.", "",
             "| Corner | Overshoot (%) | Settling to 1% (us) |", "|---|---|---|"]
    overshoot = {where: value for name, where, value, _ in values if name == "pulse_overshoot"}
    settling = {where: value for name, where, value, _ in values if name == "pulse_settling"}
    if set(overshoot) != set(settling) or not overshoot:
        raise ValueError("the run lacks the pulse figures of some corner")
    for corner in sorted(overshoot, key=corner_order):
        lines.append(f"| {corner} | {overshoot[corner]:.1f} | {settling[corner]:.3f} |")
    return lines


def trim_table(root):
    channel, data = read_model(root)
    sink = {int(code): value for code, value in data["dac_sink"].items()}
    if sorted(sink) != list(range(-15, 16)):
        raise ValueError("the model fit lacks some trim codes")
    lines = ["From the Python model fitted at tt in the same run. A positive code sinks current from in, "
             "which moves the output as a photocurrent does.", "",
             f"At code 0 the DAC sinks {sink[0] * 1e9:.1f} nA.", "",
             "| Code | Current sunk from in (nA) | Code | Current sunk from in (nA) |", "|---|---|---|---|"]
    for code in range(1, 16):
        lines.append(f"| {code:+d} | {sink[code] * 1e9:.1f} | {-code:+d} | {sink[-code] * 1e9:.1f} |")
    return lines


def merit_table(values, run):
    """The figure of merit of the reference paper's eq. 10 from the worst-corner figures."""
    bandwidth = spread(values, "bandwidth")[0] * 1e6
    gain = 10 ** (spread(values, "transimpedance_typical")[1] / 20)
    noise = spread(values, "input_noise")[2]
    power = spread(values, "active_power")[2] * 1e-3
    ours = merit(bandwidth, gain, PAPER["photodiode_pf"], noise, power)
    paper = merit(PAPER["bandwidth_hz"], 10 ** (PAPER["gain_dbohm"] / 20), PAPER["photodiode_pf"], PAPER["noise_pa"], PAPER["power_mw"])
    return [f"From {run} (worst corner of each figure, extracted leaves).", "",
            "| | Bandwidth (MHz) | Gain (dBOhm) | Photodiode (pF) | Noise (pA/rtHz) | Power (uW) | FOM, eq. 10 | FOM, as the paper's Table 2 |",
            "|---|---|---|---|---|---|---|---|",
            f"| Sutiva | {bandwidth / 1e6:.2f} | {20 * math.log10(gain):.2f} | {PAPER['photodiode_pf']:g} | {noise:.2f} | {power * 1e3:.1f} | {power_of_ten(ours)} | {power_of_ten(ours * 1e3)} |",
            f"| Reference paper | {PAPER['bandwidth_hz'] / 1e6:.1f} | {PAPER['gain_dbohm']:.1f} | {PAPER['photodiode_pf']:g} | {PAPER['noise_pa']:.2f} | {PAPER['power_mw'] * 1e3:.1f} | {power_of_ten(paper)} | {power_of_ten(PAPER['fom'])} |"]


def merit(bandwidth_hz, gain_ohm, photodiode_pf, noise_pa, power_mw):
    """sqrt(BW) R CPD / (noise P), BW in Hz, R in Ohm, CPD in pF, noise in pA/rtHz, P in mW."""
    if min(bandwidth_hz, gain_ohm, photodiode_pf, noise_pa, power_mw) <= 0:
        raise ValueError("every figure of merit term must be positive")
    return math.sqrt(bandwidth_hz) * gain_ohm * photodiode_pf / (noise_pa * power_mw)


def macro_table(root):
    """The whole macro's bandwidth at each corner, worst over the photocurrents, from its run beside the channel's."""
    macro = Path(root).parent / "sutiva_macro"
    worst = {}
    for name, where, value, _ in read_values(macro):
        if name == "macro_bandwidth":
            worst[where] = min(value, worst.get(where, value))
    if not worst:
        raise ValueError(f"{macro}: the macro's run holds no value of macro_bandwidth")
    stamp = time.strftime("%Y-%m-%d", time.gmtime((macro / "spec" / "values.csv").stat().st_mtime))
    lines = [f"From the sign-off run of {stamp} (`signoff run signoff/sutiva_macro.toml`, as .ci/run runs it), "
             "macro_ac bench, the whole macro extracted.", "",
             "| Corner | Bandwidth with 2 pF, worst of 0, 1 and 2 uA (MHz) |", "|---|---|"]
    return lines + [f"| {where} | {value:.2f} |" for where, value in worst.items()]


def fill(text, name, lines):
    """Replace the lines between a table's markers."""
    begin, end = f"<!-- begin {name}: generated by {SCRIPT} -->", f"<!-- end {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"the datasheet has no single pair of markers for {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def write_tables(root, datasheet):
    values = read_values(root)
    stamp = time.strftime("%Y-%m-%d", time.gmtime((Path(root) / "spec" / "values.csv").stat().st_mtime))
    run = f"the sign-off run of {stamp} (`{COMMAND}`, as .ci/run runs it)"
    text = Path(datasheet).read_text()
    for name, lines in (("characteristics", characteristics_table(values, run)), ("pulse", pulse_table(values, run)),
                        ("trim", trim_table(root)), ("merit", merit_table(values, run)), ("macro", macro_table(root)),
                        ("ambient", ambient_table(values, run))):
        text = fill(text, name, lines)
    Path(datasheet).write_text(text)
    print(f"datasheet: wrote the tables of {shown(datasheet)}")


PLOTS = (
    ("pulse", plot_pulse),
    ("wake", plot_wake),
    ("offset", plot_offset),
    ("noise", plot_noise),
    ("layout", plot_layout),
    ("macro", plot_macro),
    ("transimpedance", plot_transimpedance),
    ("a1_sweep", plot_a1_sweep),
    ("alc_timing", plot_alc_timing),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from a finished sign-off run")
    parser.add_argument("folder", nargs="?", default=DEFAULT_RUN, help=f"sign-off output folder (default {DEFAULT_RUN})")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--datasheet", default=DATASHEET, help="datasheet whose tables are filled")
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
    print("datasheet: writing the tables")
    try:
        write_tables(root, arguments.datasheet)
    except (OSError, ValueError) as error:
        print(f"datasheet: no tables: {error}", file=sys.stderr)
        failed.append("tables")
    if failed:
        print(f"datasheet: {len(failed)} parts missing ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
