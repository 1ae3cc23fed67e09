import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_report.py"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402

SLOW = f"slow={CASES / 'flow_timing_slow.log'}"
FAST = f"fast={CASES / 'flow_timing_fast.log'}"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


# known answers

def test_route_violations_counted():
    text = (CASES / "flow_drc_three.rpt").read_text()
    assert flow_report.count_route_violations(text) == 3


def test_clean_route_is_zero():
    assert flow_report.count_route_violations((CASES / "flow_drc_clean.rpt").read_text()) == 0


def test_final_metric_read_and_not_an_iteration():
    assert flow_report.route_metric((CASES / "flow_route_three.json").read_text()) == 3


def test_setup_and_hold_not_swapped():
    setup, hold = flow_report.read_worst_slacks((CASES / "flow_timing_slow.log").read_text())
    assert setup == pytest.approx(2.2109)
    assert hold == pytest.approx(0.3427)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_report.read_worst_slacks((CASES / "flow_timing_negative.log").read_text())
    assert setup == pytest.approx(-0.75)
    assert hold == pytest.approx(-0.021)


# the worse of two corners

@pytest.mark.parametrize("slacks", [{"slow": 0.4, "fast": 1.3}, {"slow": 1.3, "fast": 0.4}])
def test_worst_of_two_unequal_slacks(slacks):
    assert flow_report.worst(slacks) == pytest.approx(0.4)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_whole_report_in_either_order(order):
    result = run("--drc", str(CASES / "flow_drc_three.rpt"), "--metrics", str(CASES / "flow_route_three.json"),
                 "--timing", *order)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["route_violations"] == 3
    assert found["setup_slack"] == pytest.approx(2.2109)
    assert found["hold_slack"] == pytest.approx(0.1131)
    assert found["setup_slack_fast"] == pytest.approx(4.0056)


def test_negative_corner_sets_the_worst():
    negative = f"slow={CASES / 'flow_timing_negative.log'}"
    result = run("--drc", str(CASES / "flow_drc_clean.rpt"), "--timing", FAST, negative)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_slack"] == pytest.approx(-0.75)
    assert found["hold_slack"] == pytest.approx(-0.021)


# missing and garbled inputs fail

@pytest.mark.parametrize("args", [
    ("--drc", str(CASES / "flow_drc_none.rpt"), "--timing", SLOW, FAST),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--timing", SLOW, f"fast={CASES / 'flow_timing_none.log'}"),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--metrics", str(CASES / "flow_route_none.json"), "--timing", SLOW),
    ("--drc", str(CASES / "flow_drc_garbled.rpt"), "--timing", SLOW, FAST),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--timing", SLOW, f"fast={CASES / 'flow_timing_garbled.log'}"),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--timing", f"slow={CASES / 'flow_timing_unconstrained.log'}"),
    ("--drc", str(CASES / "flow_timing_slow.log"), "--timing", SLOW),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--metrics", str(CASES / "flow_route_three.json"), "--timing", SLOW),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--metrics", str(CASES / "flow_timing_slow.log"), "--timing", SLOW),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--timing", str(CASES / "flow_timing_slow.log")),
    ("--drc", str(CASES / "flow_drc_clean.rpt"), "--timing", SLOW, SLOW),
])
def test_bad_input_fails(args):
    result = run(*args)
    assert result.returncode != 0
    assert "_slack =" not in result.stdout and "route_violations =" not in result.stdout
