import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "analysis"))

import datasheet_plots  # noqa: E402
from datasheet_plots import CORNERS, PlotError  # noqa: E402

S11_433 = ("s11_433", 433.92, "rf_433", "s11_433.png")


def s11_runs(root, corners=CORNERS):
    """A signoff sim output of the 433 MHz s11 bench, every corner a copy of the tt case."""
    for corner in corners:
        folder = root / "s11_433" / "spec" / "s11_433" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "s11_433_run.log", folder / "run.log")
        shutil.copy(CASES / "s11_433_sweep.txt", folder / "s11_sweep.txt")
    return root


def folder_of(root, corner):
    return root / "s11_433" / "spec" / "s11_433" / corner


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "pictures"
    folder.mkdir()
    return folder


def test_s11_433_drawn(tmp_path, out):
    datasheet_plots.plot_s11(s11_runs(tmp_path / "runs"), out, *S11_433)
    assert (out / "s11_433.png").stat().st_size > 1000


def test_s11_433_needs_every_corner(tmp_path, out):
    runs = s11_runs(tmp_path / "runs", corners=("tt", "ss_cold"))
    with pytest.raises(PlotError, match="no run of s11_433 at ff_hot"):
        datasheet_plots.plot_s11(runs, out, *S11_433)
    assert not (out / "s11_433.png").exists()


def test_s11_433_needs_the_sweep(tmp_path, out):
    runs = s11_runs(tmp_path / "runs")
    (folder_of(runs, "ss_cold") / "s11_sweep.txt").unlink()
    with pytest.raises(PlotError, match="no such file"):
        datasheet_plots.plot_s11(runs, out, *S11_433)


@pytest.mark.parametrize("lines", [[], ["s11_db = -22.0", "s11_db = -21.0"]])
def test_s11_433_needs_the_figure_once(tmp_path, out, lines):
    runs = s11_runs(tmp_path / "runs")
    (folder_of(runs, "tt") / "run.log").write_text("\n".join(["trim_code = 3", *lines]) + "\n")
    with pytest.raises(PlotError, match=f"s11_db printed {len(lines)} times"):
        datasheet_plots.plot_s11(runs, out, *S11_433)


def test_s11_sweep_must_hold_the_carrier(tmp_path, out):
    runs = s11_runs(tmp_path / "runs")
    with pytest.raises(PlotError, match="the sweep misses 868 MHz"):
        datasheet_plots.plot_s11(runs, out, "s11_433", 868, "rf_in", "s11.png")


def test_transfer_433_drawn(out):
    datasheet_plots.plot_transfer(CASES / "transfer_433.txt", out, 433.92, "rf_433", "transfer_433.png")
    assert (out / "transfer_433.png").stat().st_size > 1000


def test_transfer_433_labels_from_header():
    power, curves = datasheet_plots.transfer_curves(CASES / "transfer_433.txt")
    assert power[0] == -70 and power[-1] == -30
    assert [label for label, _ in curves] == ["tt", "ss_cold", "ff_hot"]


def test_missing_transfer_433_fails_before_drawing(tmp_path, out, capsys):
    runs = tmp_path / "runs"
    runs.mkdir()
    status = datasheet_plots.main(["--runs", str(runs), "--out", str(out),
                                   "--transfer", str(CASES / "transfer_433.txt"),
                                   "--transfer-433", str(tmp_path / "transfer_433.txt")])
    assert status == 1
    assert "transfer_433.txt: transfer data not found" in capsys.readouterr().err
    assert not any(out.iterdir())


def test_missing_run_fails(tmp_path, out, capsys):
    runs = s11_runs(tmp_path / "runs")
    status = datasheet_plots.main(["--runs", str(runs), "--out", str(out)])
    assert status == 1
    assert "no run of chain at tt" in capsys.readouterr().err
