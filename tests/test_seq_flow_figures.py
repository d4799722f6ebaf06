"""Sequencer flow figures"""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

DERATED_SDC = """create_clock -name clk -period 100.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""
VIOLATIONS = """  violation type: Short
    srcs: net:_012_ net:_013_
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.5 ) on Layer Metal2
  violation type: Metal3.Spacing
    srcs: net:_020_
    bbox = ( 11.0, 21.0 ) - ( 11.2, 21.4 ) on Layer Metal3
"""
POWER_TABLE = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.547979e-06 1.072561e-07 2.302729e-08 1.678262e-06  46.6%
Combinational        1.017147e-06 4.251661e-07 5.702675e-08 1.499340e-06  41.7%
Clock                3.029319e-07 1.134172e-07 4.783181e-09 4.211322e-07  11.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.868058e-06 6.458393e-07 {leakage} 3.598734e-06 100.0%
                            79.7%        17.9%         2.4%
"""
LIBRARY = """library (sg13g2_stdcell_{corner}) {{
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : {temperature};
  nom_voltage : {voltage};
}}
"""

# Leakage in watts and library voltage of each corner, and the current it gives
IDLE = {"slow": ("1.080000e-07", 1.08, 125, 100.0), "fast": ("6.600000e-08", 1.32, -40, 50.0)}


def write_library(folder, corner, voltage, temperature):
    path = folder / f"sg13g2_stdcell_{corner}.lib"
    path.write_text(LIBRARY.format(corner=corner, voltage=voltage, temperature=temperature))
    return path


def power_section(folder, corner, leakage=None, voltage=None, temperature=None):
    """One corner of the idle power report, with its library written beside it."""
    default_leakage, default_voltage, default_temperature, _ = IDLE[corner]
    library = write_library(folder, corner, voltage or default_voltage, temperature or default_temperature)
    return f"corner {corner}\nlibrary {library}\n" + POWER_TABLE.format(leakage=leakage or default_leakage)


def write_flow(folder, corner_lines, sdc=DERATED_SDC, drc="", drc_errors=0, power=None):
    """Write the reports, results and logs folders of one flow run."""
    reports, results, logs = folder / "reports", folder / "results", folder / "logs"
    for path in (reports, results, logs):
        path.mkdir()
    if power is None:
        power = power_section(folder, "slow") + power_section(folder, "fast")
    (reports / "6_idle_power.rpt").write_text(power)
    (reports / "6_corner_slack.rpt").write_text("".join(line + "\n" for line in corner_lines))
    (results / "6_final.sdc").write_text(sdc)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 7,
        "detailedroute__route__drc_errors": drc_errors,
    }))
    return [str(reports), str(results), str(logs)]


def figures(output):
    return dict(line.split(" = ") for line in output.strip().splitlines() if " = " in line)


def test_known_slacks_and_violations(tmp_path, capsys):
    print("checking figures from a run with known slack")
    folders = write_flow(tmp_path, ["corner slow setup 12.5000 hold 0.3000",
                                    "corner fast setup 20.0000 hold 0.1000"])
    assert flow_figures.main(folders) == 0
    result = figures(capsys.readouterr().out)
    assert list(result) == ["setup_slack_ns", "hold_slack_ns", "route_violations",
                            "seq_idle_na_slow", "seq_idle_na_fast"]
    assert float(result["setup_slack_ns"]) == pytest.approx(12.5, abs=1e-4)
    assert float(result["hold_slack_ns"]) == pytest.approx(0.1, abs=1e-4)
    assert result["route_violations"] == "0"


@pytest.mark.parametrize("lines", [
    ["corner slow setup 3.0 hold 0.9", "corner fast setup 8.0 hold -0.2"],
    ["corner fast setup 8.0 hold -0.2", "corner slow setup 3.0 hold 0.9"],
    ["corner slow setup 8.0 hold -0.2", "corner fast setup 3.0 hold 0.9"],
    ["corner fast setup 3.0 hold 0.9", "corner slow setup 8.0 hold -0.2"],
])
def test_worst_of_both_corners_in_any_order(tmp_path, lines):
    slacks = flow_figures.read_corner_slack(write_flow(tmp_path, lines)[0] + "/6_corner_slack.rpt")
    assert flow_figures.worst_slacks(slacks) == (3.0, -0.2)


def test_negative_setup_keeps_its_sign(tmp_path, capsys):
    folders = write_flow(tmp_path, ["corner slow setup -0.2500 hold 0.3",
                                    "corner fast setup 4.0 hold 0.2"])
    assert flow_figures.main(folders) == 0
    assert float(figures(capsys.readouterr().out)["setup_slack_ns"]) == pytest.approx(-0.25)


@pytest.mark.parametrize("drc, metric, expected", [
    (VIOLATIONS, 2, 2),
    (VIOLATIONS, 0, 2),
    ("", 5, 5),
    ("", 0, 0),
])
def test_route_violations_take_the_larger_count(tmp_path, drc, metric, expected):
    folders = write_flow(tmp_path, ["corner slow setup 1 hold 1", "corner fast setup 1 hold 1"],
                         drc=drc, drc_errors=metric)
    reports, _, logs = (Path(folder) for folder in folders)
    count = flow_figures.count_route_violations(reports / "5_route_drc.rpt",
                                                logs / "5_2_route.json")
    assert count == expected


@pytest.mark.parametrize("lines", [
    ["corner slow setup 1.0 hold 0.5"],
    ["corner slow setup 1.0 hold 0.5", "corner fast setup 1.0"],
    ["corner slow setup 1.0 hold 0.5", "corner fast setup one hold 0.5"],
    ["corner slow setup 1.0 hold 0.5", "corner fast setup 1e30 hold 0.5"],
    ["corner slow setup 1.0 hold 0.5", "corner fast setup 1.0 hold -inf"],
    ["corner slow setup 1.0 hold 0.5", "corner slow setup 2.0 hold 0.5",
     "corner fast setup 1.0 hold 0.5"],
    [],
])
def test_garbled_or_missing_slack_fails(tmp_path, capsys, lines):
    assert flow_figures.main(write_flow(tmp_path, lines)) == 1
    assert "slack_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n",
])
def test_missing_or_wrong_derate_fails(tmp_path, sdc):
    folders = write_flow(tmp_path, ["corner slow setup 1 hold 1", "corner fast setup 1 hold 1"],
                         sdc=sdc)
    assert flow_figures.main(folders) == 1


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "results/6_final.sdc",
                                     "reports/5_route_drc.rpt", "logs/5_2_route.json"])
def test_missing_report_fails(tmp_path, missing):
    folders = write_flow(tmp_path, ["corner slow setup 1 hold 1", "corner fast setup 1 hold 1"])
    (tmp_path / missing).unlink()
    assert flow_figures.main(folders) == 1


@pytest.mark.parametrize("metrics", ["{not json", "[]", '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": -1}', "{}"])
def test_garbled_route_metrics_fail(tmp_path, metrics):
    folders = write_flow(tmp_path, ["corner slow setup 1 hold 1", "corner fast setup 1 hold 1"])
    (tmp_path / "logs" / "5_2_route.json").write_text(metrics)
    assert flow_figures.main(folders) == 1


def test_idle_current_is_leakage_over_library_voltage(tmp_path, capsys):
    print("checking the idle current against leakage over the library voltage")
    assert flow_figures.main(write_flow(tmp_path, ["corner slow setup 1 hold 1",
                                                   "corner fast setup 1 hold 1"])) == 0
    output = capsys.readouterr().out
    result = figures(output)
    assert float(result["seq_idle_na_slow"]) == pytest.approx(IDLE["slow"][3], abs=0.01)
    assert float(result["seq_idle_na_fast"]) == pytest.approx(IDLE["fast"][3], abs=0.01)
    estimate = [line for line in output.splitlines() if "estimate" in line]
    assert len(estimate) == 1
    assert "not a simulation" in estimate[0]
    assert "1.08 V" in estimate[0] and "1.32 V" in estimate[0]


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_idle_current_keeps_each_corner_in_any_order(tmp_path, order):
    report = tmp_path / "6_idle_power.rpt"
    report.write_text("".join(power_section(tmp_path, corner) for corner in order))
    currents = flow_figures.idle_currents(report)
    assert currents["slow"][0] == pytest.approx(IDLE["slow"][3])
    assert currents["fast"][0] == pytest.approx(IDLE["fast"][3])
    assert currents["slow"][1:3] == (1.08, 125)
    assert currents["fast"][1:3] == (1.32, -40)


def garbled_power(folder):
    """Idle power reports that must each fail."""
    slow, fast = power_section(folder, "slow"), power_section(folder, "fast")
    return {
        "no fast corner": slow,
        "corner twice": slow + slow + fast,
        "leakage not a number": slow + power_section(folder, "fast", leakage="n/a"),
        "leakage not finite": slow + power_section(folder, "fast", leakage="nan"),
        "no leakage": slow + power_section(folder, "fast", leakage="0.000000e+00"),
        "no library": slow + fast.replace(f"library {folder / 'sg13g2_stdcell_fast.lib'}\n", ""),
        "missing library": slow + fast.replace("sg13g2_stdcell_fast.lib", "absent.lib"),
        "no total row": slow + fast.replace("Total    ", "Sum      "),
        "no header": slow + fast.replace("Group", "Kind"),
        "two totals": slow + fast + POWER_TABLE.format(leakage="1e-9"),
        "text before a corner": "Total 1 2 3 4\n" + slow + fast,
        "empty": "",
    }


GARBLED_POWER = ["no fast corner", "corner twice", "leakage not a number", "leakage not finite",
                 "no leakage", "no library", "missing library", "no total row", "no header",
                 "two totals", "text before a corner", "empty"]


@pytest.mark.parametrize("case", GARBLED_POWER)
def test_garbled_or_missing_power_fails(tmp_path, capsys, case):
    power = garbled_power(tmp_path)[case]
    assert flow_figures.main(write_flow(tmp_path, ["corner slow setup 1 hold 1",
                                                   "corner fast setup 1 hold 1"], power=power)) == 1
    assert "seq_idle_na" not in capsys.readouterr().out


def test_missing_power_report_fails(tmp_path):
    folders = write_flow(tmp_path, ["corner slow setup 1 hold 1", "corner fast setup 1 hold 1"])
    (tmp_path / "reports" / "6_idle_power.rpt").unlink()
    assert flow_figures.main(folders) == 1


@pytest.mark.parametrize("text", ["library (x) {\n  nom_temperature : 25;\n}\n",
                                  "library (x) {\n  nom_voltage : 1.2;\n}\n",
                                  "library (x) {\n  nom_voltage : 0;\n  nom_temperature : 25;\n}\n"])
def test_library_without_supply_fails(tmp_path, text):
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_liberty_supply(path)


def test_libraries_of_one_corner_must_agree(tmp_path):
    report = tmp_path / "6_idle_power.rpt"
    (tmp_path / "other").mkdir()
    other = write_library(tmp_path / "other", "slow", 1.2, 125)
    report.write_text(power_section(tmp_path, "slow").replace("\nGroup", f"\nlibrary {other}\nGroup", 1)
                      + power_section(tmp_path, "fast"))
    with pytest.raises(flow_figures.FigureError, match="differ"):
        flow_figures.idle_currents(report)
