import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "analysis"))

import noise_budget  # noqa: E402


def test_groups_the_extracted_devices_by_their_nets():
    total, groups = noise_budget.budget(CASES / "noise_budget_run" / "noise_contrib.txt",
                                        CASES / "noise_budget_run" / "cells.spice")
    microvolts = {name: math.sqrt(power) * 1e6 for name, power in groups.items()}
    assert total == pytest.approx(50e-6)
    assert microvolts["detector follower"] == pytest.approx(30.0)
    assert microvolts["replica followers"] == pytest.approx(10.0)
    # the current source and its degeneration resistor add in power
    assert microvolts["detector current source"] == pytest.approx(10.0)
    assert microvolts["Rg"] == pytest.approx(12.0)
    assert microvolts["op-amp input pair"] == pytest.approx(20.0 * math.sqrt(2))
    assert microvolts["op-amp common-gate sinks"] == pytest.approx(10.0)
    assert microvolts["op-amp mirror load"] == pytest.approx(5.0)
    assert microvolts["R1"] == pytest.approx(9.0)
    assert microvolts["R2"] == pytest.approx(3.0)
    assert microvolts["vb line"] == pytest.approx(4.0)
    assert microvolts["RF amplifier"] == pytest.approx(0.1)


def test_an_element_with_no_group_stops_the_budget():
    with pytest.raises(noise_budget.BudgetError, match="xnew"):
        noise_budget.budget(CASES / "noise_budget_unknown" / "noise_contrib.txt",
                            CASES / "noise_budget_unknown" / "cells.spice")


def test_a_missing_netlist_fails():
    assert noise_budget.main([str(CASES / "noise_budget_absent")]) == 1
