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


# middle column of three abutted columns

def measure_tile(case, *options):
    returncode, figures = run(CASES / case, "--tile", "sram_column_tile", *options)
    assert returncode == 0
    assert set(figures) == {"tile_bl_mismatch_pct", "tile_against_column_pct"}
    return figures


@pytest.mark.parametrize("case, mismatch, against", [
    ("column_match_tile_known.spice", 0.095 / 10.3475 * 100, 3.0),
    ("column_match_tile_swapped.spice", 0.82 / 10.51 * 100, 4.0),
])
def test_tile_takes_the_worse_bitline_in_both_orders(case, mismatch, against):
    figures = measure_tile(case)
    assert figures["tile_bl_mismatch_pct"] == pytest.approx(mismatch, abs=0.001)
    assert figures["tile_against_column_pct"] == pytest.approx(against, abs=0.001)


def test_tile_instance_is_an_option():
    figures = measure_tile("column_match_tile_known.spice", "--instance", "xcol0")
    assert figures["tile_bl_mismatch_pct"] == pytest.approx(0.3 / 10.15 * 100, abs=0.001)
    assert figures["tile_against_column_pct"] == pytest.approx(0.2 / 10.5 * 100, abs=0.001)


@pytest.mark.parametrize("case, options", [
    ("column_match_tile_missing_column.spice", ()),
    ("column_match_known.spice", ()),
    ("column_match_tile_known.spice", ("--cell", "sram_precharge")),
    ("column_match_tile_known.spice", ("--instance", "XCOL3")),
])
def test_tile_with_a_missing_part_fails(case, options):
    returncode, figures = run(CASES / case, "--tile", "sram_column_tile", *options)
    assert returncode != 0
    assert figures == {}


def test_report_gives_each_net_in_femtofarads():
    returncode, figures = run(CASES / "column_match_known.spice", "--report", "BL", "BLB", "WL0")
    assert returncode == 0
    assert figures == {"bl_ff": pytest.approx(10.0), "blb_ff": pytest.approx(10.5), "wl0_ff": pytest.approx(3.0)}
    assert run(CASES / "column_match_known.spice", "--report", "CLR")[0] != 0
