"""Model sweep of A1's unity-gain frequency"""

import json
from dataclasses import replace

import pytest

import a1_sweep
import sutiva_model as model


def channel():
    return model.Channel(current_gain=1.0, rload=1e5, gm12=94e-6, a1_dc=3e4, a1_unity_hz=2.6e6,
                         a1_pole2_hz=20e6, a1_zero_hz=30e6, cin=2.1e-12, rd=2e3, cd=0.5e-12, rn=1e3,
                         cn=0.3e-12, cout=0.15e-12)


def test_lower_unity_gain_trades_overshoot_for_settling():
    print("checking that a slower A1 lowers the overshoot and lengthens the settling")
    rows = a1_sweep.sweep(channel(), unity_hz=[0.5e6, 1e6, 2e6, 4e6])
    overshoots = [row[1] for row in rows]
    settles = [row[2] for row in rows]
    assert overshoots == sorted(overshoots)
    assert settles == sorted(settles, reverse=True)
    assert overshoots[-1] > 2 * overshoots[0]


def test_figures_of_the_design_point():
    print("checking that the sweep's point at the design's A1 equals the channel's own figures")
    section = channel()
    rows = a1_sweep.sweep(section, unity_hz=[section.a1_unity_hz])
    assert rows[0][1:] == pytest.approx(a1_sweep.pulse_figures(section))
    assert rows[0][3] == pytest.approx(model.model_bandwidth(section))
    assert a1_sweep.pulse_figures(replace(section, a1_unity_hz=1e6))[0] < rows[0][1]


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        a1_sweep.read_channel(tmp_path / "model_params.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"untrimmed_offset": 1e-9}))
    with pytest.raises(ValueError, match="no channel"):
        a1_sweep.read_channel(garbled)
