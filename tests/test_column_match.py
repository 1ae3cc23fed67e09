import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "column_match.py"
CASES = ROOT / "tests" / "cases"

# 0.5 fF between 10 and 10.5 fF, over their mean
KNOWN_PCT = 0.5 / 10.25 * 100


def run(netlist, *options):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(SCRIPT), *options],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures


def measure(case, *options):
    returncode, figures = run(CASES / case, *options)
    assert returncode == 0
    assert set(figures) == {"bl_mismatch_pct", "sn_mismatch_pct"}
    return figures


@pytest.mark.parametrize("case", ["column_match_known.spice", "column_match_swapped.spice"])
def test_known_mismatch_in_both_orders(case):
    figures = measure(case)
    assert figures["bl_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)
    assert figures["sn_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)
    assert figures["bl_mismatch_pct"] == pytest.approx(4.88, abs=0.005)


def test_spice_suffixes_in_a_flat_netlist():
    figures = measure("column_match_suffixes.spice")
    assert figures["bl_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)
    assert figures["sn_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)


def test_continuation_lines_and_comments():
    figures = measure("column_match_continuation.spice")
    assert figures["bl_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)
    assert figures["sn_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)


def test_coupling_capacitor_counts_on_both_nets():
    figures = measure("column_match_coupling.spice")
    assert figures["bl_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)
    assert figures["sn_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)


def test_net_names_are_options_and_ignore_case():
    figures = measure("column_match_known.spice", "--bl", "xsense_sn", "--blb", "XSENSE/SNB",
                      "--sn", "Bl", "--snb", "bl")
    assert figures["bl_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)
    assert figures["sn_mismatch_pct"] == 0


def test_netlist_option_overrides_environment():
    returncode, figures = run(CASES / "column_match_missing_net.spice",
                              "--netlist", str(CASES / "column_match_known.spice"))
    assert returncode == 0
    assert figures["bl_mismatch_pct"] == pytest.approx(KNOWN_PCT, abs=0.001)


@pytest.mark.parametrize("netlist", [
    None,
    CASES / "absent.spice",
    CASES / "column_match_missing_net.spice",
    CASES / "column_match_garbled.spice",
    CASES / "column_match_other_cell.spice",
])
def test_bad_input_fails(netlist):
    returncode, figures = run(netlist)
    assert returncode != 0
    assert figures == {}


def test_unknown_net_fails():
    assert run(CASES / "column_match_known.spice", "--sn", "xsense_tail")[0] != 0
