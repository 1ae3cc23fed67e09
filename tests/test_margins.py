import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import margins  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def results(name, only=None):
    groups = margins.read_samples(CASES / name, only or list(margins.MARGINS))
    return {(item.margin, item.label): item for item in margins.statistics(groups)}


def test_known_answer():
    item = results("margins_known.csv")[("read_snm", "tt, 1.08 V")]
    sigma = math.sqrt(250)
    assert item.samples == 5
    assert item.mean == pytest.approx(120.0)
    assert item.sigma == pytest.approx(sigma)
    assert item.worst == 100.0
    assert item.worst_sample == 1
    assert item.floor == pytest.approx(120.0 - 4.5 * sigma)


def test_lowest_sample_is_worst_in_either_order():
    table = results("margins_known.csv")
    first = table[("read_snm", "tt, 1.08 V")]
    last = table[("read_snm", "ss, 1.08 V")]
    assert (first.worst, first.worst_sample) == (100.0, 1)
    assert (last.worst, last.worst_sample) == (90.0, 5)
    middle = table[("read_snm", "ff, 1.08 V, 125 C")]
    assert (middle.worst, middle.worst_sample) == (190.0, 2)


def test_rows_map_to_their_margins():
    table = results("margins_known.csv")
    assert set(table) == {("read_snm", "tt, 1.08 V"), ("read_snm", "ss, 1.08 V"),
                          ("read_snm", "ff, 1.08 V, 125 C"), ("write_margin", "sf, 1.08 V"),
                          ("hold_snm", "fs, 0.7 V"), ("dv_sae", "fs")}
    swing = table[("dv_sae", "fs")]
    assert swing.mean == pytest.approx(1000.0)
    assert swing.sigma == pytest.approx(math.sqrt(200 / 3))


def test_table_prints_every_group(capsys):
    assert margins.main([str(CASES / "margins_known.csv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 6
    assert "| read_snm | tt, 1.08 V | 5 | 120.0 | 15.8 | 100.0 | 1 | 48.8 |" in lines


@pytest.mark.parametrize("name, reason", [("margins_garbled.csv", "not a number"),
                                          ("margins_short_line.csv", "3 fields"),
                                          ("margins_no_hold.csv", "no sample of hold_snm"),
                                          ("margins_single_sample.csv", "too few for a sigma"),
                                          ("margins_wrong_unit.csv", "unit 'V'"),
                                          ("margins_repeated_sample.csv", "appears twice"),
                                          ("margins_missing.csv", "cannot read")])
def test_bad_input_fails(name, reason, capsys):
    assert margins.main([str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err


def test_one_margin_alone_needs_only_its_rows():
    table = results("margins_no_hold.csv", ["read_snm"])
    assert {margin for margin, _ in table} == {"read_snm"}
