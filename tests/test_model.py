"""Channel model and its fits"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import sutiva_model as model
import model as bench

LSB = 40e-9


def channel(**changes):
    """A channel whose node and load poles lie far out, unless changed."""
    base = model.Channel(current_gain=1.0, rload=1e5, gm12=100e-6, a1_dc=1e5, a1_unity_hz=2e6,
                         a1_pole2_hz=1e12, a1_zero_hz=1e13, cin=2e-12, rd=30, cd=1e-15, rn=60, cn=1e-15,
                         cout=1e-21)
    return replace(base, **changes)


def linear_dac(lsb=LSB, swap=None):
    """Current sunk at each code of a sign-magnitude DAC, with two magnitude codes swapped if asked."""
    sink = {code: code * lsb for code in range(-15, 16)}
    if swap:
        first, second = swap
        sink[first], sink[second] = sink[second], sink[first]
    return sink


def test_second_order_bandwidth():
    print("checking -3 dB of second-order sections")
    frequency = np.logspace(4, 9, 20000)
    natural = 5e6
    for damping, ratio in ((1 / math.sqrt(2), 1.0), (0.5, math.sqrt(0.5 + math.sqrt(1.25)))):
        s = 2j * math.pi * frequency
        omega = 2 * math.pi * natural
        section = omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)
        assert model.bandwidth(frequency, section) == pytest.approx(natural * ratio, rel=1e-3)


def test_current_division_as_second_order_with_zero():
    print("checking the boosted input against its closed form")
    section = channel()
    gm, cin, unity = section.gm12, section.cin, 2 * math.pi * section.a1_unity_hz
    natural = math.sqrt(gm * unity / cin)
    damping = 0.5 * math.sqrt(gm / (cin * unity))
    frequency = np.logspace(4, 9, 20000)
    s = 2j * math.pi * frequency
    closed = (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    assert np.allclose(model.current_division(s, section), closed, rtol=2e-3)
    assert model.model_bandwidth(section) == pytest.approx(model.bandwidth(frequency, closed), rel=2e-3)


def test_load_pole_halves_with_double_capacitance():
    print("checking the load pole")
    quick = channel(gm12=1.0, cout=1e-12)
    slow = channel(gm12=1.0, cout=2e-12)
    pole = 1 / (2 * math.pi * 1e5 * 1e-12)
    assert model.model_bandwidth(quick, stop=1e8) == pytest.approx(pole, rel=1e-2)
    assert model.model_bandwidth(slow, stop=1e8) == pytest.approx(pole / 2, rel=1e-2)


def test_error_is_a_magnitude():
    print("checking the error's sign")
    assert model.error_pct(60, 100) == pytest.approx(40)
    assert model.error_pct(140, 100) == pytest.approx(40)
    with pytest.raises(ValueError):
        model.error_pct(float("nan"), 100)


def test_fit_a1_recovers_known_amplifier():
    print("fitting a known A1")
    truth = channel(a1_dc=5e4, a1_unity_hz=2.5e6, a1_pole2_hz=8e6, a1_zero_hz=4e6)
    frequency = np.logspace(-1, 9, 201)
    a1 = model.a1_gain(2j * math.pi * frequency, truth)
    dc, unity, pole2, zero = model.fit_a1(frequency, a1)
    assert dc == pytest.approx(5e4, rel=1e-3)
    assert unity == pytest.approx(2.5e6, rel=1e-2)
    assert pole2 == pytest.approx(8e6, rel=0.1)
    assert zero == pytest.approx(4e6, rel=0.1)


def test_fit_a1_refuses_garbage():
    frequency = np.logspace(0, 8, 50)
    with pytest.raises(ValueError):
        model.fit_a1(frequency, np.full(50, 0.5 + 0j))
    with pytest.raises(ValueError):
        model.fit_a1(frequency, np.full(50, np.nan, dtype=complex))


def test_offset_against_code_rises_with_the_code():
    print("checking offset against code")
    offsets = model.trim_offsets(-173e-9, linear_dac())
    codes = sorted(offsets)
    assert all(offsets[high] > offsets[low] for low, high in zip(codes, codes[1:]))
    assert offsets[4] == pytest.approx(-13e-9)
    assert model.choose_code(offsets.__getitem__) == 4
    assert model.choose_code(model.trim_offsets(173e-9, linear_dac()).__getitem__) == -4


def test_offset_against_code_needs_every_code():
    sink = linear_dac()
    del sink[7]
    with pytest.raises(ValueError):
        model.trim_offsets(0.0, sink)


def test_trim_residual_of_ideal_and_crossed_dacs():
    print("checking the residual after trim")
    assert model.trim_residual(linear_dac()) == pytest.approx(LSB / 2, rel=0.03)
    # a fault on either side of zero must show
    assert model.trim_residual(linear_dac(swap=(2, 4))) >= LSB * 0.99
    assert model.trim_residual(linear_dac(swap=(-2, -4))) >= LSB * 0.99


def test_known_cubic_thd():
    print("checking THD of a known cubic")
    cubic = 0.02e12
    current = np.linspace(0, 2e-6, 81)
    output = (current - 1e-6) + cubic * (current - 1e-6) ** 3
    amplitude = 1e-6
    third = cubic * amplitude ** 3 / 4
    fundamental = amplitude + 3 * cubic * amplitude ** 3 / 4
    flat = channel(gm12=1.0)
    assert model.thd(current, output, 1e-6, amplitude, 1e5, flat) == pytest.approx(third / fundamental * 100, rel=1e-3)
    with pytest.raises(ValueError):
        model.thd(current, output, 1.5e-6, amplitude, 1e5, flat)


def test_noise_of_the_load_alone():
    print("checking the load's noise")
    quiet = {"frequency": [1e2, 1e7], "input_stage_sq": [0, 0], "input_stage_c2": [0, 0],
             "follower_p": [0, 0], "follower_n": [0, 0], "gate_lines": [0, 0]}
    flat = channel(gm12=1.0, noise=quiet)
    with pytest.raises(ValueError):
        model.input_noise([1e5], flat)
    quiet["input_stage_sq"] = [1e-40, 1e-40]
    density = model.input_noise([1e5], flat)[0]
    assert density == pytest.approx(math.sqrt(4 * model.BOLTZMANN * 300.15 / 1e5), rel=1e-3)


def test_split_input_noise_known_terms():
    print("splitting the input stage's noise")
    frequency = np.array([1e4, 1e5, 1e6])
    own, growth, cpar, cload = 2e-24, np.array([1e-3, 2e-3, 4e-3]), 0.1e-12, 2e-12
    quiet = np.sqrt(own + growth * cpar ** 2)
    loaded = np.sqrt(own + growth * (cpar + cload) ** 2)
    current, slope = model.split_input_noise(frequency, quiet, loaded, cpar, cload)
    assert np.allclose(current, own) and np.allclose(slope, growth)
    with pytest.raises(ValueError):
        model.split_input_noise(frequency, quiet, loaded[:2], cpar, cload)


def test_dc_parameters_sign_of_offset():
    print("checking the DC fit")
    current = np.linspace(0, 2e-6, 21)
    load = -0.99 * (current + 5e-9)
    output = 1.6 + 1e5 * load
    gain, rload, offset = bench.dc_parameters(current, output, load)
    assert gain == pytest.approx(0.99) and rload == pytest.approx(1e5) and offset == pytest.approx(5e-9)
    gain, rload, offset = bench.dc_parameters(current, 1.6 + 1e5 * (-0.99 * (current - 5e-9)), -0.99 * (current - 5e-9))
    assert offset == pytest.approx(-5e-9)
    with pytest.raises(ValueError):
        bench.dc_parameters(current, output, load * 0.1)


def test_read_wrdata_pairs_and_failures(tmp_path):
    print("reading wrdata files")
    good = tmp_path / "good"
    good.write_text(" frequency v(out) v(out) gain\n 1e3 1.0 -0.5 2.0\n 1e4 0.5 -1.0 3.0\n")
    columns = bench.read_wrdata(good)
    assert columns["v(out)"][1] == pytest.approx(0.5 - 1.0j)
    assert columns["gain"][0] == pytest.approx(2.0)
    garbled = tmp_path / "garbled"
    garbled.write_text(" frequency gain\n 1e3 abc\n")
    with pytest.raises(ValueError):
        bench.read_wrdata(garbled)
    short = tmp_path / "short"
    short.write_text(" frequency gain\n 1e3\n")
    with pytest.raises(ValueError):
        bench.read_wrdata(short)
    with pytest.raises(FileNotFoundError):
        bench.read_wrdata(tmp_path / "missing")


def test_figures_from_a_log():
    log = "level_d = 2.45\nnoise\nlevel_n = 0.91\nlevel_n = 0.92\n"
    assert bench.figures(log, ["level_d", "level_n"]) == {"level_d": 2.45, "level_n": 0.92}
    with pytest.raises(ValueError):
        bench.figures(log, ["level_out"])


def test_step_of_one_pole():
    print("checking the step response of a single pole")
    tau = 1e-6
    times = np.linspace(0, 5e-6, 51)
    response = model.step_response([1.0], [tau, 1.0], times)
    assert np.allclose(response, 1 - np.exp(-times / tau), atol=1e-9)


def test_step_of_a_second_order_section_overshoots_as_its_damping_says():
    print("checking the overshoot of a second-order step against exp(-pi z / sqrt(1 - z^2))")
    omega, damping = 2 * math.pi * 1e6, 0.5
    times = np.linspace(0, 20e-6, 20001)
    response = model.step_response([omega ** 2], [1.0, 2 * damping * omega, omega ** 2], times)
    overshoot = (response.max() - 1) * 100
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), rel=1e-3)
    assert response[-1] == pytest.approx(1.0, abs=1e-6)


def test_rational_form_equals_the_transimpedance():
    print("checking the channel's polynomials against its complex response")
    section = channel(a1_pole2_hz=20e6, a1_zero_hz=30e6, rd=2e3, cd=0.5e-12, rn=1e3, cn=0.3e-12, cout=0.15e-12)
    numerator, denominator = model.rational(section)
    frequency = np.array([1e3, 1e5, 1e6, 3e6, 1e7, 1e8])
    s = 2j * math.pi * frequency
    assert np.allclose(numerator(s) / denominator(s), model.transimpedance(frequency, section), rtol=1e-6)
    times = np.linspace(0, 5e-6, 5001)
    assert model.step_response(numerator, denominator, times)[-1] == pytest.approx(1e5, rel=1e-4)


def test_step_refuses_improper_or_unstable_responses():
    with pytest.raises(ValueError, match="fall at high frequency"):
        model.step_response([1.0, 0.0], [1.0, 1.0], [0.0, 1.0])
    with pytest.raises(ValueError, match="poles at or right"):
        model.step_response([1.0], [1.0, -1.0], [0.0, 1.0])


def test_wire_loads_read_from_their_parameters():
    print("checking the wire loads that the model takes from the top cell's parameters")
    cases = Path(__file__).resolve().parent / "cases"
    loads = bench.wire_loads(cases / "wire_loads_known.spice")
    assert loads == pytest.approx({"in": 20e-15, "ins": 15e-15, "d": 10.5e-15, "n": 10e-15, "out": 22.25e-15, "nbias": 30e-15})
    with pytest.raises(ValueError, match="expected '.param wire_NET=VALUEf'"):
        bench.wire_loads(cases / "wire_loads_garbled.spice")
    with pytest.raises(ValueError, match="no wire load on out"):
        bench.wire_loads(cases / "wire_loads_short.spice")


# Ambient loop

def ambient(**changes):
    """An ambient loop with an ideal OTA and source, no zero and no load at out, unless changed."""
    base = model.AmbientLoop(gm_ota=10e-6, mirror_pole_hz=1e15, pair_pole_hz=1e15, r_ota=1e15, gm_c=20e-6,
                             source_pole_hz=1e15, ch=4e-12, rz=0.0, c_node=0.0, c_out=0.0, slew_current=1.0)
    return replace(base, **changes)


def flat_noise(density=0.0):
    """Noise runs in which only the input stage's own density is left, flat from 1 Hz to 1 GHz."""
    return {"frequency": [1.0, 1e9], "input_stage_sq": [density ** 2 or 1e-60] * 2, "input_stage_c2": [0, 0],
            "follower_p": [0, 0], "follower_n": [0, 0], "gate_lines": [0, 0]}


def integrator_unity(loop, rload=1e5):
    return loop.gm_ota * rload * loop.gm_c / (2 * math.pi * (loop.ch + loop.c_node))


def test_unity_gain_of_a_pure_integrator():
    print("checking f_u of the ambient loop as an integrator, gm_ota Rload gm_c / (2 pi Ch)")
    flat = channel(gm12=1.0)
    loop = ambient()
    assert model.unity_gain_frequency(loop, flat) == pytest.approx(integrator_unity(loop), rel=1e-3)
    assert model.unity_gain_frequency(ambient(gm_c=40e-6), flat) == pytest.approx(2 * integrator_unity(loop), rel=1e-3)
    assert model.phase_margin(loop, flat) == pytest.approx(90, abs=0.1)
    dc = model.loop_gain([1e-4], ambient(r_ota=1e8), flat)[0]
    assert dc.real == pytest.approx(10e-6 * 1e8 * 20e-6 * 1e5, rel=1e-3) and abs(dc.imag) < 1e-3 * dc.real


def test_zero_of_rz_gives_phase_lead():
    print("checking the lead of the zero, PM = 90 + atan(w_u Rz Ch)")
    flat = channel(gm12=1.0)
    loop = ambient(rz=26e3)
    gain = loop.gm_ota * 1e5 * loop.gm_c
    omega = gain / (loop.ch * math.sqrt(1 - (gain * loop.rz) ** 2))
    assert model.unity_gain_frequency(loop, flat) == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert model.phase_margin(loop, flat) == pytest.approx(90 + math.degrees(math.atan(omega * loop.rz * loop.ch)), abs=0.1)


def test_poles_of_the_ota_source_and_out_take_phase():
    print("checking the lag of the OTA's, the source's and the sense's poles")
    flat = channel(gm12=1.0)
    for loop in (ambient(pair_pole_hz=1e6), ambient(source_pole_hz=1e6), ambient(c_out=1 / (2 * math.pi * 1e5 * 1e6))):
        unity = model.unity_gain_frequency(loop, flat)
        assert abs(model.loop_gain([unity], loop, flat)[0]) == pytest.approx(1, rel=1e-3)
        assert model.phase_margin(loop, flat) == pytest.approx(90 - math.degrees(math.atan(unity / 1e6)), abs=0.1)
    both = ambient(pair_pole_hz=1e6, source_pole_hz=1e6)
    unity = model.unity_gain_frequency(both, flat)
    assert model.phase_margin(both, flat) == pytest.approx(90 - 2 * math.degrees(math.atan(unity / 1e6)), abs=0.1)


def test_ota_halves_at_its_mirror_pole():
    print("checking the OTA's direct and mirrored halves")
    ota = model.ota_transconductance(2j * math.pi * np.array([0.0, 1e6, 1e10]), 10e-6, 1e6, 1e15)
    assert ota[0] == pytest.approx(10e-6)
    assert ota[1] == pytest.approx(7.5e-6 - 2.5e-6j)
    assert abs(ota[2]) == pytest.approx(5e-6, rel=1e-3)


def test_fit_ota_recovers_known_poles():
    print("fitting the mirror and pair poles of a known OTA")
    frequency = np.logspace(1, 7, 61)
    truth = model.ota_transconductance(2j * math.pi * frequency, 10.7e-6, 0.9e6, 5.7e6)
    mirror, pair = model.fit_ota(frequency, truth, 10.7e-6, 0.3e6, 3e6)
    assert mirror == pytest.approx(0.9e6, rel=0.03)
    assert pair == pytest.approx(5.7e6, rel=0.03)


def test_fit_ota_refuses_garbage():
    frequency = np.logspace(1, 7, 61)
    truth = model.ota_transconductance(2j * math.pi * frequency, 10.7e-6, 0.9e6, 5.7e6)
    cases = ((-truth, 10.7e-6), (np.conj(truth), 10.7e-6), (truth, 5.35e-6), (truth, -10.7e-6),
             (truth * np.nan, 10.7e-6))
    for transfer, gm_ota in cases:
        with pytest.raises(ValueError):
            model.fit_ota(frequency, transfer, gm_ota, 0.3e6, 3e6)
    with pytest.raises(ValueError):
        model.fit_ota(frequency[:20], truth[:20], 10.7e-6, 0.3e6, 3e6)


def test_ambient_loop_refuses_garbled_parameters():
    for change in ({"gm_c": 0.0}, {"gm_ota": -10e-6}, {"mirror_pole_hz": 0.0}, {"ch": float("nan")}, {"rz": "26k"},
                   {"c_node": -1e-15}):
        with pytest.raises(ValueError):
            ambient(**change)
    with pytest.raises(TypeError):
        model.AmbientLoop(gm_ota=10e-6, mirror_pole_hz=1e6, pair_pole_hz=1e7, r_ota=1e8, gm_c=20e-6,
                          source_pole_hz=1e7, ch=4e-12, rz=26e3, c_node=0.5e-12, c_out=0.5e-12)
    with pytest.raises(ValueError, match="not above one"):
        model.unity_gain_frequency(ambient(r_ota=1e3), channel(gm12=1.0))


def test_acquisition_linear_and_slewed():
    print("checking the acquisition of a 5 uA step to 40 nA")
    flat = channel(gm12=1.0)
    loop = ambient()
    unity = 2 * math.pi * integrator_unity(loop)
    slewing, linear = model.acquisition_time(loop, flat, 5e-6, 40e-9)
    assert slewing == 0 and linear == pytest.approx(math.log(125) / unity, rel=1e-3)
    # 1 uA of slewing current leaves the linear range at 1 uA of error: 4 uA slewed, then 1 uA settled
    slow = ambient(slew_current=1e-6, c_node=1e-12)
    slewing, linear = model.acquisition_time(slow, flat, 5e-6, 40e-9)
    assert slewing == pytest.approx(5e-12 * 4e-6 / (20e-6 * 1e-6), rel=1e-6)
    assert linear == pytest.approx(math.log(25) / (2 * math.pi * integrator_unity(slow)), rel=1e-3)
    with pytest.raises(ValueError, match="loop gain of"):
        model.acquisition_time(ambient(r_ota=1e6), flat, 5e-6, 40e-9)


def test_sampled_error_over_the_noise_bandwidth():
    print("checking the sampled error against (S + 2 q I) pi/2 f_u + kT/C gm_c^2")
    temperature = 300.15
    load = 4 * model.BOLTZMANN * temperature / 1e5
    cases = ((ambient(), 4e-12, 10e-6), (ambient(gm_ota=0.1e-6, c_node=1e-12), 1e-13, 0.0))
    for loop, density, light in cases:
        flat = channel(gm12=1.0, noise=flat_noise(density))
        band = (density ** 2 + load + 2 * model.ELECTRON * light) * math.pi / 2 * integrator_unity(loop)
        held = model.BOLTZMANN * temperature / (loop.ch + loop.c_node) * loop.gm_c ** 2
        assert model.sampled_error(loop, flat, light) == pytest.approx(math.sqrt(band + held), rel=1e-2)
    flat = channel(gm12=1.0, noise=flat_noise(4e-12))
    with pytest.raises(ValueError):
        model.sampled_error(ambient(), flat, -1e-6)
    with pytest.raises(ValueError):
        model.sampled_error(ambient(), flat, float("nan"))
    short = flat_noise(4e-12)
    short["frequency"] = [1.0, 1e6]
    with pytest.raises(ValueError, match="does not cover"):
        model.sampled_error(ambient(), channel(gm12=1.0, noise=short), 0.0)


def test_hold_network_from_two_frequencies():
    print("splitting the hold node into Cnode, Rz and Ch")
    node, rz, ch = 0.55e-12, 26e3, 4e-12

    def admittance(hz):
        s = 2j * math.pi * hz
        return s * node + 1 / (rz + 1 / (s * ch))

    found = model.hold_network(10e3, admittance(10e3), 3.16e6, admittance(3.16e6))
    assert found[0] == pytest.approx(node, rel=2e-3)
    assert found[1] == pytest.approx(rz, rel=2e-3)
    assert found[2] == pytest.approx(ch, rel=2e-3)
    with pytest.raises(ValueError):
        model.hold_network(10e3, admittance(10e3), 3.16e6, 2j * math.pi * 3.16e6 * (node + ch))
    with pytest.raises(ValueError):
        model.hold_network(10e3, 1 / 26e3 + 0j, 3.16e6, admittance(3.16e6))


def test_slew_current_takes_the_smaller_sign():
    print("checking the OTA's slewing current")
    assert bench.slew_current([-1e-6, 0, 0.8e-6]) == pytest.approx(0.8e-6)
    assert bench.slew_current([-0.8e-6, 0, 1e-6]) == pytest.approx(0.8e-6)
    with pytest.raises(ValueError):
        bench.slew_current([0.1e-6, 0.5e-6, 1e-6])
    with pytest.raises(ValueError):
        bench.slew_current([-1e-6, float("nan"), 1e-6])


def test_readings_of_a_sweep():
    frequency = 10 ** np.arange(1, 7.01, 0.1)
    values = frequency * (1 + 0.01j)
    hz, value = bench.reading(frequency, values, 10 ** 6.5)
    assert hz == pytest.approx(10 ** 6.5) and value == pytest.approx(10 ** 6.5 * (1 + 0.01j))
    with pytest.raises(ValueError, match="no point"):
        bench.reading(frequency, values, 1.1e6)
    assert bench.transconductance(10e-6 - 0.1e-6j, "the OTA") == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        bench.transconductance(-10e-6 + 0j, "the OTA")
    with pytest.raises(ValueError):
        bench.transconductance(10e-6 - 2e-6j, "the OTA")


def test_loop_deck_takes_the_run_corner():
    print("writing the loop testbench's deck for the run's corner")
    cases = Path(__file__).resolve().parent / "cases"
    text = bench.loop_deck("/run/header.spice", cases / "trim_cells.spice")
    assert text.startswith("Sutiva ambient loop gain by Tian's method\n")
    assert '.include "/run/header.spice"' in text and "trim_cells.spice" in text
    assert ".subckt sutiva_wired_open" in text
    assert "foreach ambient " + " ".join(str(level) for level in bench.AMBIENT) in text
    assert not any(line.lstrip().lower().startswith((".lib", ".param vdd=")) for line in text.split("\n"))
    with pytest.raises(ValueError, match="no corner"):
        bench.loop_deck("/run/header.spice", cases / "trim_cells.spice", cases / "loop_deck_plain.sp")
