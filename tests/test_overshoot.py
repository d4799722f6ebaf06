"""Step overshoot of the follower cascode currents"""

import math

import numpy as np
import pytest

import overshoot

CASES = overshoot.Path(__file__).parent / "cases"
START, STOP = 1e-6, 3e-6


def second_order(time, damping, natural_hz):
    """Unit step response of a second-order low pass, starting at START."""
    elapsed = np.clip(time - START, 0, None)
    omega = 2 * math.pi * natural_hz
    ringing = omega * math.sqrt(1 - damping**2)
    phase = math.acos(damping)
    return 1 - np.exp(-damping * omega * elapsed) * np.sin(ringing * elapsed + phase) / math.sqrt(1 - damping**2)


def first_order(time, tau):
    elapsed = np.clip(time - START, 0, None)
    return 1 - np.exp(-elapsed / tau)


TIME = np.arange(0, 5e-6 + 1e-10, 1e-9)


def write_point(folder, point, cascode_p, port_n):
    rows = np.column_stack([TIME, cascode_p, port_n])
    np.savetxt(folder / f"follow_{point}.dat", rows, header="time i(vcascode_p) i(vcascode_n)", comments=" ")


def test_second_order_step_up():
    print("checking a step of damping 0.5 against 16.3 %")
    signal = 2.4e-6 + 0.2e-6 * second_order(TIME, 0.5, 10e6)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert expected == pytest.approx(16.3, abs=0.05)
    assert overshoot.overshoot_pct(TIME, signal, START, STOP) == pytest.approx(expected, abs=0.5)


def test_second_order_step_down():
    signal = 2.4e-6 - 0.2e-6 * second_order(TIME, 0.5, 10e6)
    assert overshoot.overshoot_pct(TIME, signal, START, STOP) == pytest.approx(16.3, abs=0.5)


def test_lighter_damping_reads_higher():
    signal = 5.6e-6 + 0.2e-6 * second_order(TIME, 0.3, 10e6)
    expected = 100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09))
    assert overshoot.overshoot_pct(TIME, signal, START, STOP) == pytest.approx(expected, abs=0.5)


def test_first_order_step_has_none():
    print("checking a first-order step for no overshoot")
    signal = 2.4e-6 + 0.2e-6 * first_order(TIME, 30e-9)
    assert overshoot.overshoot_pct(TIME, signal, START, STOP) == pytest.approx(0.0, abs=1e-6)
    assert overshoot.overshoot_pct(TIME, -signal, START, STOP) == pytest.approx(0.0, abs=1e-6)


def test_worst_case_either_order():
    assert overshoot.worst({"overshoot_p_up": 3.0, "overshoot_n_up": 7.0}) == ("overshoot_n_up", 7.0)
    assert overshoot.worst({"overshoot_n_up": 7.0, "overshoot_p_up": 3.0}) == ("overshoot_n_up", 7.0)
    assert overshoot.worst({"overshoot_p_up": 7.0, "overshoot_n_up": 3.0}) == ("overshoot_p_up", 7.0)
    assert overshoot.worst({"overshoot_n_up": 3.0, "overshoot_p_up": 7.0}) == ("overshoot_p_up", 7.0)


def test_no_cases_raise():
    with pytest.raises(ValueError):
        overshoot.worst({})


def test_flat_signal_raises():
    print("checking that a signal with no step fails")
    with pytest.raises(ValueError, match="no settled step"):
        overshoot.overshoot_pct(TIME, np.full_like(TIME, 2.4e-6), START, STOP)


def test_unsettled_step_raises():
    signal = 2.4e-6 + 0.2e-6 * first_order(TIME, 2e-6)
    with pytest.raises(ValueError, match="no settled step"):
        overshoot.overshoot_pct(TIME, signal, START, STOP)


def test_window_outside_data_raises():
    signal = 2.4e-6 + 0.2e-6 * first_order(TIME, 30e-9)
    with pytest.raises(ValueError, match="outside"):
        overshoot.overshoot_pct(TIME, signal, START, 6e-6)


def test_measure_reads_both_points(tmp_path):
    print("checking the eight cases from two written runs")
    rise = second_order(TIME, 0.5, 10e6) - second_order(TIME - 2e-6, 0.5, 10e6)
    slow = first_order(TIME, 30e-9) - first_order(TIME - 2e-6, 30e-9)
    write_point(tmp_path, "2400", 2.4e-6 - 0.2e-6 * slow, -2.6e-6 + 0.2e-6 * rise)
    write_point(tmp_path, "5600", 5.6e-6 - 0.2e-6 * slow, 0.6e-6 + 0.2e-6 * slow)
    cases = overshoot.measure(tmp_path)
    assert len(cases) == 8
    assert cases["overshoot_n_up_2400_pct"] == pytest.approx(16.3, abs=0.5)
    assert cases["overshoot_n_down_2400_pct"] == pytest.approx(16.3, abs=0.5)
    assert cases["overshoot_p_down_5600_pct"] == pytest.approx(0.0, abs=1e-3)
    assert overshoot.worst(cases)[1] == pytest.approx(16.3, abs=0.5)


def test_steps_the_same_way_raise(tmp_path):
    rise = first_order(TIME, 30e-9) + first_order(TIME - 2e-6, 30e-9)
    write_point(tmp_path, "2400", 2.4e-6 + 0.2e-6 * rise, 2.6e-6 + 0.2e-6 * rise)
    write_point(tmp_path, "5600", 5.6e-6 + 0.2e-6 * rise, 0.6e-6 + 0.2e-6 * rise)
    with pytest.raises(ValueError, match="go up"):
        overshoot.measure(tmp_path)


def test_missing_file_raises(tmp_path):
    print("checking that a missing run fails")
    with pytest.raises(FileNotFoundError):
        overshoot.read_waveforms(tmp_path / "follow_2400.dat")
    with pytest.raises(FileNotFoundError):
        overshoot.measure(tmp_path)


def test_garbled_file_raises():
    print("checking that a cut-off row fails")
    with pytest.raises(ValueError, match="columns"):
        overshoot.read_waveforms(CASES / "overshoot_garbled.dat")


def test_measure_one_follower(tmp_path):
    print("checking a run of follower_n alone")
    rise = second_order(TIME, 0.5, 10e6) - second_order(TIME - 2e-6, 0.5, 10e6)
    slow = first_order(TIME, 30e-9) - first_order(TIME - 2e-6, 30e-9)
    for point, level, step in (("2400", -2.6e-6, rise), ("5600", 0.6e-6, slow)):
        rows = np.column_stack([TIME, level + 0.2e-6 * step])
        np.savetxt(tmp_path / f"follow_{point}.dat", rows, header="time i(vcascode_n)", comments=" ")
    cases = overshoot.measure(tmp_path, ("n",))
    assert sorted(cases) == ["overshoot_n_down_2400_pct", "overshoot_n_down_5600_pct",
                             "overshoot_n_up_2400_pct", "overshoot_n_up_5600_pct"]
    assert cases["overshoot_n_up_2400_pct"] == pytest.approx(16.3, abs=0.5)
    assert cases["overshoot_n_down_5600_pct"] == pytest.approx(0.0, abs=1e-3)


def test_one_follower_against_two_columns_raises(tmp_path):
    slow = first_order(TIME, 30e-9) - first_order(TIME - 2e-6, 30e-9)
    write_point(tmp_path, "2400", 2.4e-6 - 0.2e-6 * slow, -2.6e-6 + 0.2e-6 * slow)
    write_point(tmp_path, "5600", 5.6e-6 - 0.2e-6 * slow, 0.6e-6 + 0.2e-6 * slow)
    with pytest.raises(ValueError, match="columns"):
        overshoot.measure(tmp_path, ("p",))


def test_unknown_follower_raises(tmp_path):
    with pytest.raises(ValueError, match="followers"):
        overshoot.measure(tmp_path, ("x",))
