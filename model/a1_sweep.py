#!/usr/bin/env python3
# Pulse overshoot against A1's unity-gain frequency

import argparse
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import pulse
import sutiva_model as model

UNITY_HZ = np.geomspace(0.3e6, 4e6, 23)
WINDOW = 20e-6
SAMPLES = 40001


def pulse_figures(channel, window=WINDOW, samples=SAMPLES):
    """(overshoot in %, settling to 1% in s, -3 dB bandwidth in Hz) of the channel's step response."""
    times = np.linspace(0, window, samples)
    numerator, denominator = model.rational(channel)
    response = model.step_response(numerator, denominator, times)
    overshoot, settle, _ = pulse.edge_response(times, response, 0.0, window)
    return overshoot, settle, model.model_bandwidth(channel)


def sweep(channel, unity_hz=UNITY_HZ):
    """Rows of (A1 unity-gain frequency, overshoot, settling, bandwidth), A1's other parameters kept."""
    rows = []
    for unity in unity_hz:
        overshoot, settle, band = pulse_figures(replace(channel, a1_unity_hz=float(unity)))
        rows.append((float(unity), overshoot, settle, band))
    return rows


def read_channel(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no model parameters")
    data = json.loads(path.read_text())
    if "channel" not in data:
        raise ValueError(f"{path}: holds no channel")
    return model.Channel.from_json(data["channel"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the model's pulse response against A1's unity-gain frequency")
    parser.add_argument("params", help="model_params.json of the model bench's run at tt")
    arguments = parser.parse_args(argv)

    channel = read_channel(arguments.params)
    print(f"a1 sweep: channel of {arguments.params}, A1 at {channel.a1_unity_hz / 1e6:.2f} MHz")
    rows = sweep(channel)
    print("| A1 unity gain (MHz) | Overshoot (%) | Settling to 1% (us) | Bandwidth (MHz) |")
    print("|---|---|---|---|")
    for unity, overshoot, settle, band in rows:
        print(f"| {unity / 1e6:.2f} | {overshoot:.1f} | {settle * 1e6:.2f} | {band / 1e6:.2f} |")
    overshoot, settle, band = pulse_figures(channel)
    print(f"a1 sweep: the design's A1 gives {overshoot:.1f}% overshoot, {settle * 1e6:.2f} us and {band / 1e6:.2f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
