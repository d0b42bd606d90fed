import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CODE = re.compile(r"^trim_code = (.*)$", re.MULTILINE)


class SearchError(Exception):
    pass


def searched_code(log):
    """The one code that the search printed, or SearchError."""
    found = CODE.findall(log)
    if len(found) != 1:
        raise SearchError(f"{len(found)} trim_code lines")
    if not re.fullmatch(r"[0-7]", found[0].strip()):
        raise SearchError(f"trim_code is {found[0]!r}")
    return int(found[0])


def run(name, folder):
    # ngspice reads .spiceinit from its working folder, so each run gets an empty one
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize(
    "name, best",
    [
        ("trim_tank.sp", 5),
        ("trim_tank_descending.sp", 5),
        ("trim_tank_low.sp", 1),
        ("trim_tank_low_descending.sp", 1),
        ("trim_tank_433.sp", 2),
    ],
)
def test_best_code_in_either_order(name, best, tmp_path):
    result = run(name, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert searched_code(result.stdout) == best


@pytest.mark.parametrize("name", ["trim_no_probe.sp", "trim_dead_source.sp"])
def test_search_without_a_carrier_fails(name, tmp_path):
    result = run(name, tmp_path)
    assert result.returncode != 0
    assert "trim: no code gave a carrier at lna_out" in result.stdout
    with pytest.raises(SearchError):
        searched_code(result.stdout)


@pytest.mark.parametrize(
    "log",
    ["", "trim_code = \n", "trim_code = 5.5\n", "trim_code = 8\n", "trim_code = 3\ntrim_code = 4\n",
     "trim_code = five\n"],
)
def test_garbled_or_missing_code_is_refused(log):
    with pytest.raises(SearchError):
        searched_code(log)
