# Datasheet plot readers

import importlib.util
from pathlib import Path

import gdstk
import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc/datasheet_plots.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

TIME = np.arange(0, 5e-6 + 1e-10, 1e-9)


def write_pulse(root, corner, step):
    """A pulse run whose out falls by step while lit, with a 40 ns edge."""
    folder = root / "spec/pulse" / corner
    folder.mkdir(parents=True)
    lit = np.where(TIME < 3e-6, 1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / 40e-9),
                   np.exp(-(TIME - 3e-6) / 40e-9))
    load = np.full_like(TIME, 1.6)
    np.savetxt(folder / "pulse.dat", np.column_stack([TIME, load - step * lit, load]),
               header="time           v(out)         v(vload)", comments=" ", fmt="%.9e")


def write_trim(root, run, untrimmed, trimmed):
    folder = root / "spec/trim" / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"trim: sample at tt\ntrim_code = 1\noffset_untrimmed_na = {abs(untrimmed):.4f}\n"
        f"offset_code0_na = {untrimmed:.4f}\noffset_na = {trimmed:.4f}\n")


def write_cell(root, cell, width):
    library = gdstk.Library()
    top = library.new_cell(cell)
    top.add(gdstk.rectangle((0, 0), (width, 10), layer=8, datatype=0))
    folder = root / "cells" / cell
    folder.mkdir(parents=True)
    library.write_gds(str(folder / "flat.gds"))


def test_noise_reader_known_spectrum():
    print("checking the noise reader on 3 pA/rtHz with a 10 kHz corner")
    frequency, density = datasheet.read_noise(CASES / "noise_known.dat")
    assert len(frequency) == 51
    assert frequency[0] == pytest.approx(100)
    assert frequency[-1] == pytest.approx(10e6)
    assert density[0] == pytest.approx(3e-12 * np.sqrt(101), rel=1e-6)
    assert density[-1] == pytest.approx(3e-12 * np.sqrt(1.001), rel=1e-6)


def test_noise_reader_garbled_fails():
    with pytest.raises(ValueError, match="noise_garbled.dat:"):
        datasheet.read_noise(CASES / "noise_garbled.dat")


def test_noise_reader_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="noise_0pf.dat"):
        datasheet.read_noise(tmp_path / "noise_0pf.dat")


def test_noise_reader_wrong_header_fails(tmp_path):
    path = tmp_path / "noise_2pf.dat"
    path.write_text(" frequency onoise_spectrum\n 1e2 1e-6\n 1e7 1e-6\n")
    with pytest.raises(ValueError, match="header"):
        datasheet.read_noise(path)


def test_noise_reader_short_band_fails(tmp_path):
    path = tmp_path / "noise_2pf.dat"
    path.write_text(" frequency inoise_spectrum\n 1e3 3e-12\n 1e7 3e-12\n")
    with pytest.raises(ValueError, match="spans"):
        datasheet.read_noise(path)


def test_pulse_reader_orders_corners(tmp_path):
    print("checking that every pulse run is read, corners in their usual order")
    write_pulse(tmp_path, "ff_hot", 0.065)
    write_pulse(tmp_path, "tt", 0.100)
    write_pulse(tmp_path, "ss_cold", 0.140)
    runs = datasheet.read_pulses(tmp_path)
    assert list(runs) == ["tt", "ss_cold", "ff_hot"]
    time, difference = runs["tt"]
    assert difference[np.searchsorted(time, 2.9e-6)] == pytest.approx(-0.100, abs=1e-6)
    assert runs["ss_cold"][1].min() == pytest.approx(-0.140, abs=1e-6)


def test_pulse_reader_missing_waveform_fails(tmp_path):
    write_pulse(tmp_path, "tt", 0.1)
    (tmp_path / "spec/pulse/ss_hot").mkdir()
    with pytest.raises(FileNotFoundError, match="ss_hot"):
        datasheet.read_pulses(tmp_path)


def test_pulse_reader_no_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="pulse"):
        datasheet.read_pulses(tmp_path)


def test_offsets_count_each_sample_once_before_trim(tmp_path):
    print("checking that the offset at code 0 counts once a sample and the trimmed one every run")
    write_trim(tmp_path, "tt_temp_27.0_vdd_3.3_sample_1", -63.0, 4.0)
    write_trim(tmp_path, "tt_temp_85.0_vdd_3.6_sample_1", -63.0, 12.0)
    write_trim(tmp_path, "tt_temp_27.0_vdd_3.3_sample_2", 72.0, 8.0)
    write_trim(tmp_path, "ss_cold_temp_-20.0_vdd_3.0_sample_1", 41.0, 30.0)
    untrimmed, trimmed = datasheet.read_offsets(tmp_path)
    assert sorted(untrimmed) == pytest.approx([-63.0, 41.0, 72.0])
    assert sorted(trimmed) == pytest.approx([4.0, 8.0, 12.0, 30.0])


def test_offsets_missing_figure_fails(tmp_path):
    write_trim(tmp_path, "tt_temp_27.0_vdd_3.3_sample_1", -63.0, 4.0)
    folder = tmp_path / "spec/trim/tt_temp_27.0_vdd_3.3_sample_2"
    folder.mkdir()
    (folder / "command.log").write_text("trim: no operating point with rshunt=1e+11\n")
    with pytest.raises(ValueError, match="offset_code0_na"):
        datasheet.read_offsets(tmp_path)


def test_offsets_missing_log_fails(tmp_path):
    (tmp_path / "spec/trim/tt_sample_1").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="command.log"):
        datasheet.read_offsets(tmp_path)


def test_figure_must_appear_once_and_be_finite():
    with pytest.raises(ValueError, match="2 values"):
        datasheet.figure_of("offset_na = 1\noffset_na = 2\n", "offset_na", "log")
    with pytest.raises(ValueError, match="nan"):
        datasheet.figure_of("offset_na = nan\n", "offset_na", "log")
    assert datasheet.figure_of("offset_na_x = 5\noffset_na = -3.5\n", "offset_na", "log") == -3.5


def test_plots_are_drawn_at_their_size(tmp_path):
    print("checking the pulse, offset and layout plots on small runs")
    run = run_folder(tmp_path)
    write_pulse(run, "tt", 0.1)
    write_trim(run, "tt_temp_27.0_vdd_3.3_sample_1", -63.0, 4.0)
    write_trim(run, "tt_temp_27.0_vdd_3.3_sample_2", 72.0, 8.0)
    for cell, width in zip(datasheet.DRAWN_CELLS, (98, 55, 44, 32, 40, 20, 70)):
        write_cell(run, cell, width)
    plots = tmp_path / "plots"
    plots.mkdir()
    datasheet.plot_pulse(run, plots)
    datasheet.plot_offset(run, plots)
    datasheet.plot_layout(run, plots)
    datasheet.plot_alc_timing(run, plots)
    for name, size in (("pulse.png", (300, 500)), ("offset.png", (300, 500)), ("layout.png", (660, 500)),
                       ("alc_timing.png", (300, 500))):
        image = matplotlib.image.imread(plots / name)
        assert image.shape[:2] == size


def test_wake_plot_reads_the_wake_waveform(tmp_path):
    print("checking the wake plot on a wake-up with enable at 1 us and valid at 4 us")
    run = run_folder(tmp_path)
    time = np.linspace(0, 12e-6, 1201)
    enable = np.where((time >= 1e-6) & (time < 9e-6), 1.2, 0.0)
    valid = np.where((time >= 4e-6) & (time < 9e-6), 1.2, 0.0)
    out = 1.6 - 0.1 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 0.2e-6))
    folder = run / "spec/wake/tt"
    folder.mkdir(parents=True)
    np.savetxt(folder / "wake", np.column_stack([time, enable, valid, out, np.full_like(time, 1.6)]))
    datasheet.plot_wake(run, run)
    assert matplotlib.image.imread(run / "wake.png").shape[:2] == (300, 500)


def test_wake_plot_garbled_waveform_fails(tmp_path):
    folder = tmp_path / "spec/wake/tt"
    folder.mkdir(parents=True)
    (folder / "wake").write_bytes((CASES / "wake_garbled").read_bytes())
    with pytest.raises(ValueError):
        datasheet.plot_wake(tmp_path, tmp_path)


def test_layout_missing_cell_fails(tmp_path):
    write_cell(tmp_path, "input_stage", 110)
    with pytest.raises(FileNotFoundError, match="trim_dac"):
        datasheet.plot_layout(tmp_path, tmp_path)


def run_folder(root):
    """A sign-off run folder inside a build folder, where the plot footers find its name."""
    folder = root / "build" / "signoff" / "sutiva"
    folder.mkdir(parents=True)
    return folder


def test_main_names_every_missing_run(tmp_path, capsys):
    print("checking that a run with pulse results alone fails and names the rest")
    run = run_folder(tmp_path)
    write_pulse(run, "tt", 0.1)
    assert datasheet.main([str(run), "--plots", str(tmp_path / "plots"), "--datasheet", str(tmp_path / "sheet.md")]) == 1
    errors = capsys.readouterr().err
    assert (tmp_path / "plots/pulse.png").is_file()
    for missing in ("wake", "trim", "noise", "input_stage", "sutiva_macro", "model"):
        assert missing in errors
    assert "8 parts missing" in errors


def test_main_without_a_run_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing")]) == 1
    assert "no sign-off run" in capsys.readouterr().err


def write_values(root, rows):
    (root / "spec").mkdir(parents=True, exist_ok=True)
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows)
    (root / "spec/values.csv").write_text(text)


def test_spread_takes_extremes_in_either_order(tmp_path):
    print("checking least, typical and greatest of a row")
    for order in (1, -1):
        rows = [("bandwidth", "tt", 9.5, "MHz"), ("bandwidth", "ss_hot", 7.3, "MHz"), ("bandwidth", "ff_cold", 12.2, "MHz"),
                ("bandwidth", "tt", 8.9, "MHz"), ("bandwidth", "tt", 10.1, "MHz")][::order]
        write_values(tmp_path, rows)
        values = datasheet.read_values(tmp_path)
        assert datasheet.spread(values, "bandwidth") == (7.3, 9.5, 12.2, "MHz")
    with pytest.raises(ValueError):
        datasheet.spread(values, "phase_margin")


def test_values_garbled_fails(tmp_path):
    write_values(tmp_path, [("bandwidth", "tt", "fast", "MHz")])
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path)
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "nothing")


def test_merit_of_the_reference_paper():
    print("checking the figure of merit against the paper's Table 2")
    paper = datasheet.PAPER
    value = datasheet.merit(paper["bandwidth_hz"], 10 ** (paper["gain_dbohm"] / 20), paper["photodiode_pf"],
                            paper["noise_pa"], paper["power_mw"])
    # Table 2 lists 7.6e11, which eq. 10 gives with the power in watts
    assert value * 1e3 == pytest.approx(paper["fom"], rel=0.03)
    assert datasheet.merit(4e6, 1e5, 2, 5, 0.1) == pytest.approx(2e3 * 1e5 * 2 / 0.5)
    with pytest.raises(ValueError):
        datasheet.merit(4e6, 1e5, 2, 0, 0.1)


def test_fill_needs_its_markers():
    text = "head\n<!-- begin merit: generated by doc/datasheet_plots.py -->\nold\n<!-- end merit -->\ntail\n"
    filled = datasheet.fill(text, "merit", ["new"])
    assert "new" in filled and "old" not in filled and filled.startswith("head") and filled.endswith("tail\n")
    with pytest.raises(ValueError):
        datasheet.fill(text, "pulse", ["new"])


def test_power_of_ten():
    assert datasheet.power_of_ten(1.65e12) == "1.6 x 10^12"
    assert datasheet.power_of_ten(7.6e11) == "7.6 x 10^11"
    assert datasheet.power_of_ten(2.0) == "2.0 x 10^0"


def test_run_name_starts_at_the_build_folder():
    print("checking the run name in the plot footers")
    assert datasheet.run_name("/tmp/clone/build/signoff/sutiva") == "build/signoff/sutiva"
    assert datasheet.run_name("/tmp/build/clone/build/signoff/sutiva/cells") == "build/signoff/sutiva/cells"
    with pytest.raises(ValueError, match="no build folder"):
        datasheet.run_name("/tmp/clone/runs/sutiva")


def test_macro_plot_reads_the_macro_run_beside(tmp_path):
    print("checking the macro plot on a macro run beside the channel's")
    run = run_folder(tmp_path)
    write_cell(run.parent / "sutiva_macro", "sutiva", 240)
    datasheet.plot_macro(run, tmp_path)
    assert matplotlib.image.imread(tmp_path / "macro.png").shape[:2] == (375, 800)


def test_macro_plot_without_macro_run_fails(tmp_path):
    run = run_folder(tmp_path)
    with pytest.raises(FileNotFoundError, match="sutiva_macro"):
        datasheet.plot_macro(run, tmp_path)


def test_macro_table_takes_the_worst_current_in_either_order(tmp_path):
    print("checking the macro's bandwidth table on two corners of three currents")
    run = run_folder(tmp_path)
    for order in (1, -1):
        rows = [("macro_bandwidth", "tt", 9.2, "MHz"), ("macro_bandwidth", "tt", 10.5, "MHz"),
                ("macro_bandwidth", "ff_hot", 8.6, "MHz"), ("macro_bandwidth", "ff_hot", 4.3, "MHz"),
                ("other_row", "ff_hot", 1.0, "MHz")][::order]
        write_values(run.parent / "sutiva_macro", rows)
        lines = datasheet.macro_table(run)
        assert "| tt | 9.20 |" in lines and "| ff_hot | 4.30 |" in lines
        assert not any("1.00" in line for line in lines)


def test_macro_table_without_its_row_fails(tmp_path):
    run = run_folder(tmp_path)
    write_values(run.parent / "sutiva_macro", [("other_row", "tt", 1.0, "MHz")])
    with pytest.raises(ValueError, match="macro_bandwidth"):
        datasheet.macro_table(run)
    with pytest.raises(FileNotFoundError):
        datasheet.macro_table(tmp_path / "nothing" / "sutiva")


def test_ambient_table_takes_each_rows_spread():
    print("checking the ambient table on rows with unequal values in both orders")
    values = [(row, "tt", 1.0, "u") for row, *_ in datasheet.AMBIENT]
    values += [("alc_residual", "ss_cold", 30.0, "nA"), ("alc_residual", "ff_hot", -2.0, "nA"),
               ("alc_residual_spread", "tt, sigma of 12 samples", 5.0, "nA"),
               ("alc_acquire", "ff_hot", 4.0, "us"), ("alc_acquire", "ss_cold", 0.5, "us")]
    lines = datasheet.ambient_table(values, "a run")
    residual = next(line for line in lines if line.startswith("| Residual after"))
    acquire = next(line for line in lines if line.startswith("| Acquisition"))
    assert "| -2 | 1 | 30 |" in residual
    assert "| 0.5 | 1 | 4 |" in acquire
    spread = next(line for line in lines if line.startswith("| Residual, one sigma"))
    assert "| 1 | 3 | 5 |" in spread
    assert len([line for line in lines if line.startswith("| ") and "---" not in line]) == len(datasheet.AMBIENT) + 1


def test_ambient_table_fails_on_a_missing_row():
    print("checking that the ambient table refuses a run without one of its rows")
    values = [(row, "tt", 1.0, "u") for row, *_ in datasheet.AMBIENT[1:]]
    with pytest.raises(ValueError):
        datasheet.ambient_table(values, "a run")
