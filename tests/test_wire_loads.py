"""Wire loads from the macro's extraction"""

import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CASE = ROOT / "tests/cases/wire_loads"
# top-level wires of the test channel, written in the case's macro netlist
WIRES_FF = {"in": 5.0, "mid": 3.4, "out": 6.0, "bias": 8.4}


def generate(extracted, out):
    return subprocess.run([sys.executable, str(ROOT / "layout/wire_loads.py"), "--top", str(CASE / "sutiva.spice"),
                           "--extracted", str(extracted), "--out", str(out)], capture_output=True, text=True)


def with_macro(tmp_path, name):
    """A copy of the case's extracted netlists with the macro's replaced by another case file."""
    folder = tmp_path / "extracted"
    shutil.copytree(CASE / "extracted", folder)
    shutil.copy(CASE / name, folder / "sutiva.spice")
    return folder


def test_known_loads(tmp_path):
    print("checking the wire loads of a two-cell channel against those drawn into its macro")
    out = tmp_path / "wire_loads.spice"
    run = generate(CASE / "extracted", out)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "layout/wire_loads.py" in text.split("\n")[1] and "make wire-loads" in text.split("\n")[1]
    loads = {net: float(value) for net, value in re.findall(r"(?m)^\.param wire_(\w+)=([\d.]+)f$", text)}
    assert list(loads) == list(WIRES_FF)
    for net, expected in WIRES_FF.items():
        assert loads[net] == pytest.approx(expected, abs=1e-3), net


@pytest.mark.parametrize("name, message", [("garbled_sutiva.spice", r"sutiva\.spice:\d+: expected a device"),
                                           ("prefixed_sutiva.spice", "no capacitance on mid, bias"),
                                           ("short_sutiva.spice", r"more capacitance than the macro on out \(-1\.000 fF\)")])
def test_bad_macro_fails(tmp_path, name, message):
    print(f"checking that {name} stops the generator")
    out = tmp_path / "wire_loads.spice"
    run = generate(with_macro(tmp_path, name), out)
    assert run.returncode != 0
    assert re.search(message, run.stderr), run.stderr
    assert not out.exists()


def test_missing_leaf_fails(tmp_path):
    print("checking that a leaf without its extracted netlist stops the generator")
    folder = tmp_path / "extracted"
    shutil.copytree(CASE / "extracted", folder)
    (folder / "source.spice").unlink()
    out = tmp_path / "wire_loads.spice"
    run = generate(folder, out)
    assert run.returncode != 0
    assert "source.spice: no such file" in run.stderr
    assert not out.exists()


JOINED = ROOT / "tests/cases/wire_loads_joined"


def test_ports_joined_at_the_macro(tmp_path):
    print("checking that a leaf on a channel port joined to in at the macro counts on in")
    out = tmp_path / "wire_loads.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout/wire_loads.py"), "--top", str(JOINED / "sutiva.spice"),
                          "--extracted", str(JOINED / "extracted"), "--out", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    loads = {net: float(value) for net, value in re.findall(r"(?m)^\.param wire_(\w+)=([\d.]+)f$", out.read_text())}
    assert loads == pytest.approx({"in": 5.0, "out": 6.0, "bias": 8.0}, abs=1e-3)


def test_macro_without_channel_fails(tmp_path):
    print("checking that a macro with no instance of the channel stops the generator")
    out = tmp_path / "wire_loads.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout/wire_loads.py"), "--top", str(JOINED / "unchanneled_sutiva.spice"),
                          "--extracted", str(JOINED / "extracted"), "--out", str(out)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "sutiva holds no instance of sutiva_channel" in run.stderr, run.stderr
    assert not out.exists()
