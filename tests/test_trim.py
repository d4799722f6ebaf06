"""Trim code search"""

import math
from pathlib import Path

import pytest

import trim
import trim_start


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


def test_solve_keeps_the_first_way_when_it_converges():
    tried = []
    ways = trim.ways_to(27.0)
    assert trim.solve(lambda way: tried.append(way) or True, ways) == ("op", None)
    assert tried == [("op", None)]


def test_solve_falls_back_to_the_smaller_shunt():
    tried = []
    ways = trim.ways_to(27.0)
    assert trim.solve(lambda way: tried.append(way) or way[1] == 1e11, ways) == ("op", 1e11)
    assert tried == [("op", None), ("op", 1e11)]


def test_solve_raises_when_nothing_converges():
    with pytest.raises(RuntimeError, match="no operating point"):
        trim.solve(lambda way: False, trim.ways_to(-20.0))


def test_ways_away_from_27_c_try_the_direct_point_first():
    print("checking the order of the ways to a cold and a hot operating point")
    cold = trim.ways_to(-20.0)
    assert cold[0] == ("op", None)
    assert cold[1:] == [("dc temp 27.0 -20.0 -1", None), ("dc temp 27.0 -20.0 -1", 1e11)]
    hot = trim.ways_to(85.0)
    assert hot[1] == ("dc temp 27.0 85.0 1", None)


def test_supply_is_swept_from_3v3_in_its_own_direction():
    print("checking the supply sweep towards a low and a high supply")
    assert trim.ways_to(-20.0, 3.0)[0] == ("dc vdd 3.3 3.0 -0.05", None)
    assert trim.ways_to(85.0, 3.6)[0] == ("dc vdd 3.3 3.6 0.05", None)
    assert trim.ways_to(27.0, 3.6) == [("dc vdd 3.3 3.6 0.05", None), ("dc vdd 3.3 3.6 0.05", 1e11)]


def test_candidates_follow_the_prediction():
    assert trim.candidates(173e-9) == [-5, -4, -3]
    assert trim.candidates(-30e-9) == [1, 2]
    assert trim.candidates(10e-9) == [-1, 1]
    assert trim.candidates(-2e-6) == [14, 15]


def test_nodesets_leave_out_inner_nodes():
    print("checking the node sets written from a solution")
    text = trim.nodeset_lines({"xdut.xbias.nbias": 0.8125, "out": 1.6, "vmeter#branch": 1e-9,
                               "n.xdut.x1.nsg13_hv_pmos#bi": 3.0, "i(vmeter)": 2e-9})
    assert text.split("\n") == [".nodeset v(xdut.xbias.nbias)=0.8125", ".nodeset v(out)=1.6"]


def test_nodesets_refuse_a_garbled_solution():
    with pytest.raises(ValueError, match="no finite voltage"):
        trim.nodeset_lines({"out": math.nan})
    with pytest.raises(ValueError, match="no node voltages"):
        trim.nodeset_lines({"vdd#branch": -1e-5})


def test_signed_offset_keeps_its_sign():
    print("checking that the code-0 offset keeps its sign and scale")
    assert trim.signed_na(-150e-9) == pytest.approx(-150.0)
    assert trim.signed_na(75e-9) == pytest.approx(75.0)
    with pytest.raises(ValueError):
        trim.signed_na(math.nan)


def shifter_solution():
    """Node voltages at code 0 for the sign shifter and bit 0, with unequal values in every pair."""
    return {"xdut.xchannel.xls_t4.lat": 0.01, "xdut.xchannel.xls_t4.latb": 3.29,
            "xdut.xchannel.xls_t4.a_mid": 2.58, "xdut.xchannel.xls_t4.ab_mid": 0.02, "xdut.xchannel.xls_t4.ab": 1.08,
            "xdut.xchannel.sign_h": 0.03, "xdut.xchannel.sign_hb": 3.28, "trim4": 0.0, "trim4_drive": 0.0,
            "xdut.xchannel.xls_t0.lat": 0.04, "xdut.xchannel.xls_t0.latb": 3.27,
            "xdut.xchannel.mag0_h": 0.05, "xdut.xchannel.mag0_hb": 3.26, "trim0": 0.0, "out": 1.6}


def test_flip_swaps_only_the_bits_that_change():
    print("checking the node sets of code +1 made from a solution at code 0")
    before = shifter_solution()
    after = trim.flipped(before, 0, 1, 1.08)
    assert (after["xdut.xchannel.xls_t4.lat"], after["xdut.xchannel.xls_t4.latb"]) == (3.29, 0.01)
    assert (after["xdut.xchannel.xls_t4.a_mid"], after["xdut.xchannel.xls_t4.ab_mid"]) == (0.02, 2.58)
    assert (after["xdut.xchannel.sign_h"], after["xdut.xchannel.sign_hb"]) == (3.28, 0.03)
    assert (after["xdut.xchannel.mag0_h"], after["xdut.xchannel.mag0_hb"]) == (3.26, 0.05)
    assert after["xdut.xchannel.xls_t4.ab"] == 0.0
    assert after["trim4"] == after["trim4_drive"] == after["trim0"] == pytest.approx(1.08)
    assert after["out"] == 1.6
    assert before["xdut.xchannel.sign_h"] == 0.03


def test_flip_follows_the_sign_in_both_orders():
    print("checking that a sourcing code flips bit 0 and leaves the sign shifter alone, and the way back")
    before = shifter_solution()
    sourcing = trim.flipped(before, 0, -1, 1.08)
    assert (sourcing["xdut.xchannel.sign_h"], sourcing["xdut.xchannel.mag0_h"]) == (0.03, 3.26)
    assert trim.flipped(sourcing, -1, 0, 1.08) == before
    assert trim.flipped(before, 1, 1, 1.08) == before


def test_flip_skips_a_pair_the_netlist_lacks_and_refuses_a_bad_code():
    print("checking a shifter whose latch nodes are not named, and a code out of range")
    before = {"xdut.xchannel.mag1_h": 0.0, "xdut.xchannel.mag1_hb": 3.3, "xdut.xchannel.xls_t1.lat": 0.1}
    after = trim.flipped(before, 0, -2, 1.2)
    assert after == {"xdut.xchannel.mag1_h": 3.3, "xdut.xchannel.mag1_hb": 0.0, "xdut.xchannel.xls_t1.lat": 0.1}
    with pytest.raises(ValueError):
        trim.flipped(before, 0, 16, 1.2)


CASES = Path(__file__).resolve().parent / "cases"


def test_start_points_read_by_code():
    print("checking the start points of code 0 and code +8")
    points = trim.read_start(CASES / "trim_start_known.txt")
    assert points == {0: {"xdut.nbias": 0.81, "out": 1.6}, 8: {"xdut.nbias": 0.83, "xdut.xtrim.mirror": 0.62}}


def test_start_points_refuse_a_bad_file(tmp_path):
    print("checking a garbled, a short and a missing start point file")
    with pytest.raises(ValueError, match="expected 'code node volts'"):
        trim.read_start(CASES / "trim_start_garbled.txt")
    with pytest.raises(ValueError, match=r"no start point for codes \[8\]"):
        trim.read_start(CASES / "trim_start_one_code.txt")
    with pytest.raises(FileNotFoundError):
        trim.read_start(tmp_path / "none.txt")


def test_start_file_leaves_out_inner_nodes_and_names_its_run(tmp_path):
    print("checking the lines the start point generator writes")
    lines = trim_start.start_lines({8: {"out": 1.5, "vdd#branch": 1e-3}, 0: {"xdut.nbias": 0.8125, "out": 1.6}})
    assert lines == ["0 out 1.6", "0 xdut.nbias 0.8125", "8 out 1.5"]
    run = tmp_path / "build" / "signoff" / "sutiva" / "spec" / "trim" / "tt_sample_1"
    run.mkdir(parents=True)
    assert trim_start.run_name(run) == "build/signoff/sutiva/spec/trim/tt_sample_1"
    with pytest.raises(ValueError):
        trim_start.run_name(tmp_path)



def test_deck_holds_the_wired_top_and_the_whole_board():
    print("checking the trim deck written from the test board, the top cell and a run's netlist")
    netlist = CASES / "trim_cells.spice"
    text = trim.deck_text("header.spice", netlist)
    assert ".subckt sutiva_wired " in text and ".subckt sutiva_channel " in text
    assert ".param wire_nbias=" in text
    assert "ebench bench 0 vdd 0 1" in text and "vref_source vref_source 0 1.0" in text
    assert [line.split()[-1] for line in text.split("\n") if line.startswith("xdut ")] == ["sutiva_wired"]
    assert ".subckt bias " not in text
    assert [line for line in text.split("\n") if line.startswith(".include")] == ['.include "header.spice"', f'.include "{netlist}"']


class Replay(trim.Ngspice):
    """The shared library replaced by log excerpts, one for each analysis."""

    def __init__(self, excerpts):
        self.lines, self.errors, self.gmin_points = [], [], 0
        self.excerpts, self.spice = list(excerpts), self

    def command(self, text):
        pass

    def ngSpice_Command(self, text):
        self.lines += self.excerpts.pop(0)
        return 0


def log_excerpts(path):
    """The excerpts of a log case, one after each comment line."""
    excerpts = []
    for line in path.read_text().split("\n"):
        if line.startswith("*"):
            excerpts.append([])
        elif line:
            excerpts[-1].append(line)
    return excerpts[1:]


def test_gmin_points_counted_once_each():
    print("checking the count of operating points that went to gmin stepping")
    excerpts = log_excerpts(CASES / "trim_gmin.log")
    assert [trim.used_gmin(lines) for lines in excerpts] == [False, True, False]
    spice = Replay(excerpts)
    for _ in excerpts:
        spice.operating_point(1e12, trim.ways_to(27.0))
    assert spice.gmin_points == 1


def test_gmin_point_with_a_second_way_counts_once():
    print("checking a point whose first way ended in the transient fallback and whose second stepped gmin")
    stepped = log_excerpts(CASES / "trim_gmin.log")[1]
    fallback = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                "Note: Starting source stepping", "Warning: source stepping failed",
                "Note: Transient op started", "Note: Transient op finished successfully"]
    spice = Replay([fallback, stepped])
    spice.operating_point(1e12, trim.ways_to(27.0))
    assert spice.gmin_points == 1
