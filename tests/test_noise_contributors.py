"""Noise contributors referred to the input"""

import math

import pytest

import noise_contributors

CASES = noise_contributors.Path(__file__).parent / "cases"

# Two devices of 3 and 4 pA/rtHz at the input behind a gain of 100 kOhm, with
# the parts of the first, and a resistor of 1 pA/rtHz whose name begins like a
# device's source; the output density is the root sum of squares.
GAIN = 1e5
DEVICES = {
    "onoise_n.xdut.xinput.x17.nsg13_hv_nmos": 3e-12,
    "onoise_n.xdut.xbias.xpfeed1.nsg13_hv_nmos": 4e-12,
    "onoise_r.xdut.xinput.x35.r1": 1e-12,
}
SOURCES = {
    "onoise_n.xdut.xinput.x17.nsg13_hv_nmos_idid": 2.4e-12,
    "onoise_n.xdut.xinput.x17.nsg13_hv_nmos_flicker": 1.8e-12,
    "onoise_n.xdut.xbias.xpfeed1.nsg13_hv_nmos_idid": 4e-12,
    "onoise_r.xdut.xinput.x35.r1_thermal": 1e-12,
    "onoise_r.xdut.xinput.x35.r1_1overf": 0.0,
}


def parts_text(devices=DEVICES, sources=SOURCES, frequency=1e5, order=1):
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"frequency = {frequency:.10e}", f"inoise_spectrum = {total:.10e}"]
    entries = list(devices.items()) + list(sources.items())
    lines += [f"{name} = {value * GAIN:.10e}" for name, value in entries[::order]]
    lines.append(f"onoise_spectrum = {total * GAIN:.10e}")
    return "\n".join(lines) + "\n"


def spectrum_text(points=51, start=100.0, stop=10e6):
    rows = [" frequency         inoise_spectrum  "]
    for index in range(points):
        frequency = start * (stop / start) ** (index / (points - 1))
        rows.append(f" {frequency:.10e}  {3e-12 * (1 + 1e3 / frequency):.10e} ")
    return "\n".join(rows) + "\n"


def write_run(folder, scale=None):
    """A run folder with parts at 0 and 2 uA, the second scaled by scale."""
    scale = scale or {"0": 1.0, "2u": 1.0}
    (folder / "currents.txt").write_text("\n" + "".join(f"{current}\n" for current in scale))
    for current, factor in scale.items():
        devices = {name: value * factor for name, value in DEVICES.items()}
        sources = {name: value * factor for name, value in SOURCES.items()}
        (folder / f"parts_{current}.txt").write_text(parts_text(devices, sources))
    for name in noise_contributors.SPECTRA:
        (folder / name).write_text(spectrum_text())


def contributor_lines(output):
    return [line for line in output.split("\n") if line.startswith("noise contributor")]


@pytest.mark.parametrize("order", [1, -1])
def test_devices_are_referred_to_the_input(tmp_path, order):
    print("checking device parts against 3, 4 and 1 pA/rtHz at the input")
    path = tmp_path / "parts.txt"
    path.write_text(parts_text(order=order))
    input_density, output_density, devices = noise_contributors.device_parts(noise_contributors.read_parts(path))
    assert input_density == pytest.approx(math.sqrt(26) * 1e-12)
    assert output_density / input_density == pytest.approx(GAIN)
    assert set(devices) == {"xdut.xinput.x17.nsg13_hv_nmos", "xdut.xbias.xpfeed1.nsg13_hv_nmos", "xdut.xinput.x35.r1"}
    assert devices["xdut.xinput.x17.nsg13_hv_nmos"] == (pytest.approx(3e-12), "idid")
    assert devices["xdut.xbias.xpfeed1.nsg13_hv_nmos"] == (pytest.approx(4e-12), "idid")
    assert devices["xdut.xinput.x35.r1"] == (pytest.approx(1e-12), "thermal")
    ranked = noise_contributors.rank(devices, 2)
    assert [name for name, _ in ranked] == ["xdut.xbias.xpfeed1.nsg13_hv_nmos", "xdut.xinput.x17.nsg13_hv_nmos"]


def test_ties_rank_in_natural_order():
    devices = {"x10": (1e-12, ""), "x2": (1e-12, ""), "x1": (5e-13, ""), "x3": (2e-12, "")}
    assert [name for name, _ in noise_contributors.rank(devices, 3)] == ["x3", "x2", "x10"]


@pytest.mark.parametrize("densities, expected", [
    ({"0": 2.0e-12, "2u": 2.5e-12}, "2u"),
    ({"2u": 2.5e-12, "0": 2.0e-12}, "2u"),
    ({"0": 2.5e-12, "2u": 2.0e-12}, "0"),
    ({"2u": 2.0e-12, "0": 2.5e-12}, "0"),
])
def test_worst_photocurrent_in_any_order(densities, expected):
    assert noise_contributors.worst_current(densities) == expected


@pytest.mark.parametrize("vector, expected", [
    ("onoise_n.xdut.xinput.x17.nsg13_hv_nmos", "xdut.xinput.x17.nsg13_hv_nmos"),
    ("onoise_r.xdut.xinput.rfloat0", "xdut.xinput.rfloat0"),
    ("onoise_rref", "rref"),
])
def test_device_names(vector, expected):
    assert noise_contributors.device_name(vector) == expected


@pytest.mark.parametrize("label, amps", [("0", 0.0), ("2u", 2e-6), ("500n", 5e-7), ("1meg", 1e6)])
def test_spice_numbers(label, amps):
    assert noise_contributors.spice_number(label) == pytest.approx(amps)


def test_main_ranks_the_noisier_photocurrent(tmp_path, capsys):
    print("checking that the listing comes from the noisier photocurrent")
    write_run(tmp_path, {"0": 1.0, "2u": 2.0})
    assert noise_contributors.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "100 kHz and 2 uA" in output
    lines = contributor_lines(output)
    assert len(lines) == 3
    assert lines[0].startswith("noise contributor 1: xdut.xbias.xpfeed1.nsg13_hv_nmos 8.000 pA/rtHz")
    assert "xdut.xinput.x17.nsg13_hv_nmos 6.000 pA/rtHz, 34.6% of the noise power, mostly idid" in lines[1]
    assert " = " not in output


def test_main_reports_ties_past_the_fifth(tmp_path, capsys):
    devices = {f"onoise_n.xdut.xbias.xpfeed{index}.nsg13_hv_nmos": 1e-12 for index in range(1, 11)}
    (tmp_path / "currents.txt").write_text("0\n")
    (tmp_path / "parts_0.txt").write_text(parts_text(devices, {}))
    for name in noise_contributors.SPECTRA:
        (tmp_path / name).write_text(spectrum_text())
    assert noise_contributors.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert [line.split()[3] for line in contributor_lines(output)] == [
        f"xdut.xbias.xpfeed{index}.nsg13_hv_nmos" for index in range(1, 6)]
    assert "5 more devices lie within 1% of contributor 5" in output


def test_garbled_parts_raise():
    with pytest.raises(ValueError, match="name = value"):
        noise_contributors.read_parts(CASES / "noise_parts_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("frequency = 1e5\ninoise_spectrum = 1e-12\n", "onoise_spectrum"),
    ("frequency = 1e5\ninoise_spectrum = 1e-12\nonoise_spectrum = nan\n", "nan"),
    ("frequency = 1e5\ninoise_spectrum = 0\nonoise_spectrum = 1e-7\n", "zero"),
    ("frequency = 1e5\ninoise_spectrum = 1e-12\nonoise_spectrum = 1e-7\nonoise_rref = one\n", "not a number"),
])
def test_incomplete_parts_raise(tmp_path, text, message):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        noise_contributors.read_parts(path)


def test_parts_that_do_not_add_up_raise(tmp_path):
    path = tmp_path / "parts.txt"
    text = parts_text().replace(f"onoise_r.xdut.xinput.x35.r1 = {1e-12 * GAIN:.10e}", f"onoise_r.xdut.xinput.x35.r1 = {2e-12 * GAIN:.10e}")
    path.write_text(text)
    with pytest.raises(ValueError, match="add up"):
        noise_contributors.device_parts(noise_contributors.read_parts(path))


def test_run_without_device_parts_raises(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text("frequency = 1e5\ninoise_spectrum = 1e-12\nonoise_spectrum = 1e-7\n")
    with pytest.raises(ValueError, match="points per summary"):
        noise_contributors.device_parts(noise_contributors.read_parts(path))


@pytest.mark.parametrize("missing", ["currents.txt", "parts_2u.txt", "noise_0pf.dat", "noise_2pf.dat"])
def test_missing_file_raises(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(FileNotFoundError):
        noise_contributors.main([str(tmp_path)])


def test_empty_listing_raises(tmp_path):
    write_run(tmp_path)
    (tmp_path / "currents.txt").write_text("\n")
    with pytest.raises(ValueError, match="no photocurrents"):
        noise_contributors.main([str(tmp_path)])


def test_spectrum_round_trip(tmp_path):
    path = tmp_path / "noise_2pf.dat"
    path.write_text(spectrum_text())
    rows = noise_contributors.read_spectrum(path)
    assert len(rows) == 51
    assert rows[0] == (pytest.approx(100.0), pytest.approx(3.3e-11))
    assert rows[-1][0] == pytest.approx(10e6)


def test_garbled_spectrum_raises():
    with pytest.raises(ValueError, match="columns"):
        noise_contributors.read_spectrum(CASES / "noise_spectrum_garbled.dat")


@pytest.mark.parametrize("text, message", [
    (spectrum_text(points=41), "41 points"),
    (spectrum_text(start=1e3), "runs from"),
    (spectrum_text().replace(" frequency         inoise_spectrum", " frequency onoise_spectrum"), "header"),
    (spectrum_text().replace(" 1.0000000000e+02  ", " 1.0000000000e+08  ", 1), "rise"),
    ("", "header"),
])
def test_wrong_spectrum_raises(tmp_path, text, message):
    path = tmp_path / "noise_0pf.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        noise_contributors.read_spectrum(path)
