"""Wake-up and settling measurement"""

import numpy as np
import pytest

import settling

CASES = settling.Path(__file__).parent / "cases"


def waveform(enable_at=1e-6, valid_at=4e-6, tau=0.5e-6, start_at=2e-6, step=-0.1, load=1.6, end=12e-6):
    """A load level, an exponential step of the output after start_at, and ideal logic edges."""
    time = np.linspace(0, end, 12001)
    enable = np.where(time >= enable_at, 1.2, 0.0)
    valid = np.where(time >= valid_at, 1.2, 0.0)
    out = load + np.where(time >= start_at, step * (1 - np.exp(-(time - start_at) / tau)), 0.0)
    return time, enable, valid, out, np.full_like(time, load)


def test_known_exponential():
    print("checking settling of an exponential against tau ln 100")
    flag, steady, margin = settling.wake(*waveform(), 1.2)
    expected = 1e-6 + 0.5e-6 * np.log(100)
    assert flag == pytest.approx(3e-6, abs=2e-9)
    assert steady == pytest.approx(expected, abs=5e-9)
    assert margin == pytest.approx(3e-6 - expected, abs=5e-9)


def test_step_up_settles_alike():
    _, down, _ = settling.wake(*waveform(step=-0.1), 1.2)
    _, up, _ = settling.wake(*waveform(step=+0.1), 1.2)
    assert up == pytest.approx(down, abs=5e-9)


def test_slower_output_takes_longer_and_margin_goes_negative():
    _, fast, fast_margin = settling.wake(*waveform(tau=0.3e-6), 1.2)
    _, slow, slow_margin = settling.wake(*waveform(tau=0.9e-6), 1.2)
    assert slow > fast
    assert slow_margin < 0 < fast_margin


def test_ringing_counts_its_last_excursion():
    time, enable, valid, out, load = waveform(tau=0.2e-6)
    ring = (time >= 2e-6) * 0.01 * np.exp(-(time - 2e-6) / 1e-6) * np.cos(2 * np.pi * 1e6 * (time - 2e-6))
    _, plain, _ = settling.wake(time, enable, valid, out, load, 1.2)
    _, ringing, _ = settling.wake(time, enable, valid, out + ring, load, 1.2)
    assert ringing > plain + 1e-6


def test_unsettled_end_raises():
    with pytest.raises(ValueError, match="last"):
        settling.wake(*waveform(tau=5e-6), 1.2)


def test_valid_that_never_rises_raises():
    with pytest.raises(ValueError, match="never rises"):
        settling.wake(*waveform(valid_at=20e-6), 1.2)


def three_wakes(taus):
    """Three wake-ups of given time constants, each 12 us long, in one waveform."""
    parts = []
    for index, tau in enumerate(taus):
        time, enable, valid, out, load = waveform(tau=tau, end=12e-6)
        enable[time > 11e-6] = 0.0
        parts.append(np.column_stack([time + 12e-6 * index, enable, valid, out, load])[:-1])
    return np.vstack(parts)


def test_each_wake_in_one_run():
    taus = (0.3e-6, 0.9e-6, 0.5e-6)
    found = settling.wakes(*three_wakes(taus).T, 1.2)
    assert len(found) == 3
    for (flag, steady, _), tau in zip(found, taus):
        assert flag == pytest.approx(3e-6, abs=5e-9)
        assert steady == pytest.approx(1e-6 + tau * np.log(100), abs=1e-8)


def test_main_reads_cases(tmp_path, capsys):
    np.savetxt(tmp_path / "wake", three_wakes((0.9e-6, 0.3e-6, 0.5e-6)))
    (tmp_path / "cases.txt").write_text("slow\nfast\nmiddle\n")
    assert settling.main([str(tmp_path), "--logic", "1.2"]) == 0
    lines = capsys.readouterr().out.split("\n")
    margins = [float(line.split("=")[1]) for line in lines if line.startswith("valid_margin_us")]
    assert len(margins) == 3 and margins[0] < 0 < margins[1]


def test_count_of_names_must_match(tmp_path):
    np.savetxt(tmp_path / "wake", three_wakes((0.3e-6, 0.3e-6, 0.3e-6)))
    (tmp_path / "cases.txt").write_text("one\ntwo\n")
    with pytest.raises(ValueError, match="named"):
        settling.main([str(tmp_path)])


def test_missing_waveform_raises(tmp_path):
    (tmp_path / "cases.txt").write_text("one\n")
    with pytest.raises(FileNotFoundError):
        settling.main([str(tmp_path)])


def test_garbled_waveform_raises():
    with pytest.raises(ValueError):
        settling.read_case(CASES / "wake_garbled")


def test_excursions_known_pulses():
    print("checking excursions of a 60 mV pulse above and a 250 mV dip below the load")
    time = np.linspace(0, 10e-6, 1001)
    load = np.full_like(time, 1.6)
    out = load + np.where((time > 2e-6) & (time < 2.1e-6), 0.06, 0.0) - np.where((time > 5e-6) & (time < 6e-6), 0.25, 0.0)
    above, below = settling.excursions(out, load)
    assert above == pytest.approx(0.06, abs=1e-9)
    assert below == pytest.approx(0.25, abs=1e-9)


def test_excursions_in_both_orders():
    time = np.linspace(0, 1, 101)
    load = np.full_like(time, 1.6)
    first = load + np.where(time < 0.5, 0.09, -0.3)
    second = load + np.where(time < 0.5, -0.3, 0.09)
    assert settling.excursions(first, load) == pytest.approx((0.09, 0.3))
    assert settling.excursions(second, load) == pytest.approx((0.09, 0.3))


def test_excursions_never_above_reads_zero():
    load = np.full(50, 1.6)
    assert settling.excursions(load - 0.1, load) == pytest.approx((0.0, 0.1))


def test_excursions_garbled_input_fails():
    with pytest.raises(ValueError):
        settling.excursions([1.6, float("nan")], [1.6, 1.6])
    with pytest.raises(ValueError):
        settling.excursions([1.6, 1.7], [1.6])
    with pytest.raises(ValueError):
        settling.excursions([], [])


def test_dark_wake_up_gives_valid_time_only():
    print("checking that a dark wake-up reports valid and no settling")
    time = np.linspace(0, 20e-6, 20001)
    enable = np.where(((time >= 1e-6) & (time < 9e-6)) | (time >= 11e-6), 1.2, 0.0)
    valid = np.where(((time >= 4e-6) & (time < 9e-6)) | (time >= 14.5e-6), 1.2, 0.0)
    load = np.full_like(time, 1.6)
    out = load + np.where((time >= 2e-6) & (time < 9e-6), -0.1 * (1 - np.exp(-(time - 2e-6) / 0.5e-6)), 0.0)
    lit, dark = settling.wakes(time, enable, valid, out, load, 1.2, dark={1})
    assert lit[0] == pytest.approx(3e-6, abs=2e-9)
    assert lit[1] is not None
    assert dark == (pytest.approx(3.5e-6, abs=2e-9), None, None)


def test_dark_wake_up_needs_valid():
    time = np.linspace(0, 10e-6, 10001)
    enable = np.where(time >= 1e-6, 1.2, 0.0)
    load = np.full_like(time, 1.6)
    with pytest.raises(ValueError, match="never rises"):
        settling.wakes(time, enable, np.zeros_like(time), load, load, 1.2, dark={0})
