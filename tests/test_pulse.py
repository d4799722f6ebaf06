# Pulse response measurement

import math

import numpy as np
import pytest

import pulse

CASES = pulse.Path(__file__).parent / "cases"
TIME = np.arange(0, 5e-6 + 1e-10, 1e-9)
RISE, FALL = pulse.EDGES
LOAD = 1.6
STEP = 0.1


def second_order(elapsed, damping, natural_hz):
    """Unit step response of a second-order low pass."""
    elapsed = np.clip(elapsed, 0, None)
    omega = 2 * math.pi * natural_hz
    ringing = omega * math.sqrt(1 - damping**2)
    phase = math.acos(damping)
    return 1 - np.exp(-damping * omega * elapsed) * np.sin(ringing * elapsed + phase) / math.sqrt(1 - damping**2)


def first_order(elapsed, tau):
    return 1 - np.exp(-np.clip(elapsed, 0, None) / tau)


def pulse_of(on, off):
    """out for light on at RISE and off at FALL, out falling by STEP while lit.

    on and off give the unit step response of each edge against the time since it.
    """
    lit = np.where(TIME < FALL, on(TIME - RISE), 1 - off(TIME - FALL))
    return LOAD - STEP * lit


def write(folder, out, load=None):
    load = np.full_like(TIME, LOAD) if load is None else load
    np.savetxt(folder / pulse.WAVEFORM, np.column_stack([TIME, out, load]),
               header="time           v(out)         v(vload)", comments=" ", fmt="%.9e")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_first_order_settles_at_tau_ln_100():
    print("checking a 40 ns exponential against 0 % overshoot and 184 ns")
    out = pulse_of(lambda t: first_order(t, 40e-9), lambda t: first_order(t, 40e-9))
    found = pulse.measure(TIME, out, np.full_like(TIME, LOAD))
    for overshoot, settle in found.values():
        assert overshoot == pytest.approx(0, abs=1e-6)
        assert settle == pytest.approx(40e-9 * math.log(100), abs=1e-9)


def test_slower_edge_settles_later_in_proportion():
    fast = pulse.measure(TIME, pulse_of(lambda t: first_order(t, 30e-9), lambda t: first_order(t, 30e-9)), np.full_like(TIME, LOAD))
    slow = pulse.measure(TIME, pulse_of(lambda t: first_order(t, 60e-9), lambda t: first_order(t, 60e-9)), np.full_like(TIME, LOAD))
    assert slow["fall"][1] == pytest.approx(2 * fast["fall"][1], rel=0.01)


def test_second_order_overshoot_on_both_edges():
    print("checking damping 0.5 against 16.3 % on the falling and the rising edge of out")
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    out = pulse_of(lambda t: second_order(t, 0.5, 10e6), lambda t: second_order(t, 0.5, 10e6))
    found = pulse.measure(TIME, out, np.full_like(TIME, LOAD))
    assert set(found) == {"fall", "rise"}
    for overshoot, settle in found.values():
        assert overshoot == pytest.approx(expected, abs=0.05)
        envelope = math.log(100 / math.sqrt(1 - 0.25)) / (0.5 * 2 * math.pi * 10e6)
        assert envelope - 50e-9 < settle <= envelope


def test_undershoot_is_not_overshoot():
    print("checking that a step creeping up to its final level reads no overshoot")
    out = pulse_of(lambda t: first_order(t, 40e-9) * (1 - 0.05 * np.exp(-np.clip(t, 0, None) / 100e-9)),
                   lambda t: first_order(t, 40e-9))
    found = pulse.measure(TIME, out, np.full_like(TIME, LOAD))
    assert found["fall"][0] == pytest.approx(0, abs=1e-6)


def test_measures_out_against_vload():
    print("checking that a moving vload is taken out of the step")
    out = pulse_of(lambda t: second_order(t, 0.5, 10e6), lambda t: second_order(t, 0.5, 10e6))
    shift = 0.05 * (TIME > RISE)
    plain = pulse.measure(TIME, out, np.full_like(TIME, LOAD))
    moved = pulse.measure(TIME, out + shift, LOAD + shift)
    assert moved["fall"] == pytest.approx(plain["fall"])


@pytest.mark.parametrize("ringing_edge", ["fall", "rise"])
def test_worst_of_both_edges_in_either_order(tmp_path, capsys, ringing_edge):
    print(f"checking the worst case with the ringing on the {ringing_edge} of out")
    ringing = lambda t: second_order(t, 0.4, 12e6)
    slow = lambda t: first_order(t, 150e-9)
    out = pulse_of(ringing, slow) if ringing_edge == "fall" else pulse_of(slow, ringing)
    write(tmp_path, out)
    assert pulse.main([str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    other = "rise" if ringing_edge == "fall" else "fall"
    expected = 100 * math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.16))
    assert found[f"overshoot_{ringing_edge}_pct"] == pytest.approx(expected, abs=0.05)
    assert found[f"overshoot_{other}_pct"] == pytest.approx(0, abs=1e-3)
    assert found["overshoot_pct"] == pytest.approx(expected, abs=0.05)
    assert found[f"settle_{other}_us"] == pytest.approx(0.150 * math.log(100), abs=1e-3)
    assert found["settle_us"] == found[f"settle_{other}_us"]
    assert found["settle_us"] > found[f"settle_{ringing_edge}_us"]


def test_unsettled_window_raises():
    out = pulse_of(lambda t: first_order(t, 1e-6), lambda t: first_order(t, 40e-9))
    with pytest.raises(ValueError, match="settled|band"):
        pulse.measure(TIME, out, np.full_like(TIME, LOAD))


def test_missing_step_raises():
    with pytest.raises(ValueError, match="no settled step"):
        pulse.measure(TIME, np.full_like(TIME, LOAD), np.full_like(TIME, LOAD))


def test_two_edges_the_same_way_raise():
    out = LOAD - STEP * first_order(TIME - RISE, 40e-9) - STEP * first_order(TIME - FALL, 40e-9)
    with pytest.raises(ValueError, match="same way"):
        pulse.measure(TIME, out, np.full_like(TIME, LOAD))


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        pulse.main([str(tmp_path)])


def test_garbled_waveform_raises():
    with pytest.raises(ValueError, match="pulse_garbled.dat:"):
        pulse.read_waveform(CASES / "pulse_garbled.dat")


def test_headerless_waveform_raises(tmp_path):
    np.savetxt(tmp_path / pulse.WAVEFORM, np.column_stack([TIME, pulse_of(lambda t: first_order(t, 40e-9), lambda t: first_order(t, 40e-9)), np.full_like(TIME, LOAD)]))
    with pytest.raises(ValueError, match="header"):
        pulse.main([str(tmp_path)])


def test_value_not_finite_raises(tmp_path):
    out = pulse_of(lambda t: first_order(t, 40e-9), lambda t: first_order(t, 40e-9))
    out[2000] = np.nan
    write(tmp_path, out)
    with pytest.raises(ValueError, match="finite"):
        pulse.main([str(tmp_path)])


def test_reads_the_deck_format():
    print("checking the reader on the head of a waveform that the deck wrote")
    time, out, load = pulse.read_waveform(CASES / "pulse_head.dat")
    assert len(time) == 40
    assert out[0] == pytest.approx(1.5998573)
    assert load[0] == pytest.approx(1.5999999)
