import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE.parent / "analysis"))

import bench  # noqa: E402
import envelope  # noqa: E402
import records  # noqa: E402

CASES = HERE / "cases"


# decks of each band

def deck_text(band, lines=()):
    return bench.transistor_deck("title", "header.spice", "cells.spice", "benches/frontend.inc", band,
                                 lines)


def test_433_deck_sets_the_band_ahead_of_the_body():
    deck = deck_text("433", [bench.tran_line("433", bench.FRONTEND_S, "frontend_step_ps")])
    assert deck.index("set band_433") < deck.index(".endc") < len(deck) - 1
    assert deck[-1].endswith("benches/frontend.inc")
    assert ".tran 240p 7u 0 240p" in deck
    assert bench.tran_line("433", bench.RUN_S) == ".tran 480p 14u 0 480p"


def test_868_deck_has_no_band_block():
    deck = deck_text("868", [bench.tran_line("868", bench.RUN_S)])
    assert not any("band_433" in line or line == ".control" for line in deck)
    assert ".tran 60p 14u 0 60p" in deck


def test_bench_refuses_another_band(capsys):
    with pytest.raises(SystemExit):
        bench.main(["--band", "915"])


# parameter files of each band

def test_parameters_round_trip_with_their_band(tmp_path):
    values = envelope.read_parameters(CASES / "model_parameters_tt.txt")
    path = tmp_path / "model_parameters.txt"
    bench.write_parameters(path, values, "433")
    assert envelope.read_parameters(path, "433") == pytest.approx(values, rel=1e-8)


def test_read_parameters_of_433():
    values = envelope.read_parameters(CASES / "model_parameters_433.txt", "433")
    assert values["k_conv"] == pytest.approx(22587.7629)
    assert set(values) == set(envelope.PARAMETERS)


@pytest.mark.parametrize("name, band", [
    ("model_parameters_433.txt", "868"),           # the other band
    ("model_parameters_tt.txt", "433"),            # names no band
    ("model_parameters_band_915.txt", None),
    ("model_parameters_two_bands.txt", None),
])
def test_read_parameters_rejects_a_band(name, band):
    with pytest.raises(envelope.ModelError):
        envelope.read_parameters(CASES / name, band)


# fit folders of each band

def fit_folder(root, case):
    for corner in records.CORNERS:
        (root / corner).mkdir(parents=True)
        shutil.copy(CASES / case, root / corner / "model_parameters.txt")
    return root


def test_corner_parameters_of_433(tmp_path):
    parameters = records.corner_parameters(fit_folder(tmp_path, "model_parameters_433.txt"), "433")
    assert set(parameters) == set(records.CORNERS)
    assert parameters["ff_hot"]["k_conv"] == pytest.approx(22587.7629)


def test_records_refuse_a_fit_of_the_other_band(tmp_path, capsys):
    folder = fit_folder(tmp_path / "fit", "model_parameters_433.txt")
    status = records.main(["transfer", str(folder), "--band", "868", "--out", str(tmp_path / "transfer.txt"),
                           "--work", str(tmp_path / "work")])
    assert status == 1
    assert "not the 868 MHz band" in capsys.readouterr().err
    assert not (tmp_path / "transfer.txt").exists()
