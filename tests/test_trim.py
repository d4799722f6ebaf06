"""Trim code search"""

import math

import pytest

import trim


def linear_dac(offset, lsb):
    calls = []

    def measure(code):
        calls.append(code)
        return offset + code * lsb

    return measure, calls


def test_code_pins_for_both_signs():
    print("checking sign-magnitude pin levels")
    assert trim.code_pins(5) == {"sign": 1, "mag0": 1, "mag1": 0, "mag2": 1, "mag3": 0}
    assert trim.code_pins(-12) == {"sign": 0, "mag0": 0, "mag1": 0, "mag2": 1, "mag3": 1}
    assert trim.code_pins(0) == {"sign": 0, "mag0": 0, "mag1": 0, "mag2": 0, "mag3": 0}


def test_prediction_sign_and_size():
    assert trim.predict(173e-9) == -4
    assert trim.predict(-173e-9) == 4
    assert trim.predict(10e-9) == 0
    assert trim.predict(2e-6) == -15
    assert trim.predict(-2e-6) == 15


def test_choice_on_a_linear_dac():
    measure, calls = linear_dac(173e-9, 40e-9)
    code, offsets = trim.choose(measure)
    assert code == -4
    assert offsets[-4] == pytest.approx(13e-9)
    assert len(calls) <= 4


def test_choice_when_the_step_is_large():
    measure, _ = linear_dac(-250e-9, 44e-9)
    code, offsets = trim.choose(measure)
    assert code == 6
    assert abs(offsets[code]) == pytest.approx(14e-9)


def test_neighbour_wins_in_either_order():
    # a DAC whose step at the predicted code (-3) is off, so a neighbour is better
    for table, best in (({0: 120e-9, -2: 4e-9, -3: -20e-9, -4: -30e-9}, -2),
                        ({0: 120e-9, -2: 30e-9, -3: 20e-9, -4: -4e-9}, -4)):
        code, _ = trim.choose(lambda code: table[code])
        assert code == best


def test_unequal_offsets_in_both_orders():
    for first, second in ((5e-9, -9e-9), (-9e-9, 5e-9)):
        table = {0: 80e-9, -1: 60e-9, -2: first, -3: second}
        code, _ = trim.choose(lambda code: table[code])
        assert abs(table[code]) == 5e-9


def test_full_scale_is_not_exceeded():
    measure, calls = linear_dac(900e-9, 40e-9)
    code, _ = trim.choose(measure)
    assert code == -15
    assert min(calls) >= -15


def test_out_of_range_code_raises():
    with pytest.raises(ValueError):
        trim.code_pins(16)
    with pytest.raises(ValueError):
        trim.code_pins(2.5)


def test_garbled_offset_raises():
    with pytest.raises(ValueError):
        trim.predict(math.nan)


def test_negative_offset_prints_as_its_magnitude():
    # -150 nA after drift must read 150 and fail an 80 nA limit, not pass it by its sign
    assert trim.magnitude_na(-150e-9) == pytest.approx(150.0)
    assert trim.magnitude_na(150e-9) == pytest.approx(150.0)
    assert trim.magnitude_na(-10e-9) < trim.magnitude_na(-150e-9)
    with pytest.raises(ValueError):
        trim.magnitude_na(math.inf)


def test_solve_keeps_the_usual_shunt_when_it_converges():
    tried = []
    assert trim.solve(lambda shunt: tried.append(shunt) or True) is None
    assert tried == [None]


def test_solve_falls_back_to_the_smaller_shunt():
    tried = []
    assert trim.solve(lambda shunt: tried.append(shunt) or shunt == 1e11) == 1e11
    assert tried == [None, 1e11]


def test_solve_raises_when_nothing_converges():
    with pytest.raises(RuntimeError, match="no operating point"):
        trim.solve(lambda shunt: False)


def test_signed_offset_keeps_its_sign():
    print("checking that the code-0 offset keeps its sign and scale")
    assert trim.signed_na(-150e-9) == pytest.approx(-150.0)
    assert trim.signed_na(75e-9) == pytest.approx(75.0)
    with pytest.raises(ValueError):
        trim.signed_na(math.nan)
