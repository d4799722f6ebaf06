# Drawing processes at once

import subprocess
import sys

from conftest import ROOT

CELLS = ("level_shifter", "follower_p", "trim_dac")


def test_three_cells_drawn_at_once(tmp_path):
    # start every draw before waiting for any, so that their kit imports overlap
    print(f"draw: starting {', '.join(CELLS)} together")
    runs = {cell: subprocess.Popen([sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(tmp_path / f"{cell}.gds")],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for cell in CELLS}
    failed = []
    for cell, run in runs.items():
        output, _ = run.communicate(timeout=300)
        if run.returncode != 0 or not (tmp_path / f"{cell}.gds").is_file():
            failed.append(f"{cell} (exit {run.returncode}):\n{output[-2000:]}")
    assert not failed, "\n".join(failed)
