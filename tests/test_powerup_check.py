import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import powerup_check  # noqa: E402
import readpath_check  # noqa: E402

NS = 1e-9
VDD = 1.2


def pulses(spans, step=0.05 * NS, stop=30 * NS):
    """A vector that is at VDD inside each (start, end) span and at 0 outside, with 10 ps edges."""
    times = [index * step for index in range(int(stop / step) + 1)]
    edge = 0.01 * NS

    def level(when):
        for start, end in spans:
            if start <= when <= end:
                return VDD
            if start - edge < when < start:
                return VDD * (when - start + edge) / edge
            if end < when < end + edge:
                return VDD * (end + edge - when) / edge
        return 0.0

    return times, [level(when) for when in times]


def waves(**spans):
    names = ["time"] + list(spans)
    columns = None
    for name in spans:
        times, values = pulses(spans[name])
        columns = [times] if columns is None else columns
        columns.append(values)
    return readpath_check.Waves(names, columns)


def test_one_pulse_is_timed():
    high = powerup_check.wordline_high(waves(a=[(5 * NS, 9 * NS)]), ["a"], VDD / 2, 20 * NS)
    assert high == pytest.approx(4 * NS, abs=0.1 * NS)


def test_time_after_the_first_edge_is_not_counted():
    high = powerup_check.wordline_high(waves(a=[(15 * NS, 25 * NS)]), ["a"], VDD / 2, 20 * NS)
    assert high == pytest.approx(5 * NS, abs=0.1 * NS)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_wordlines_add_in_either_order(order):
    trace = waves(a=[(2 * NS, 6 * NS)], b=[(10 * NS, 12 * NS)])
    high = powerup_check.wordline_high(trace, list(order), VDD / 2, 20 * NS)
    # each edge sits between two 50 ps samples and reads 25 ps wide
    assert high == pytest.approx(6 * NS, abs=0.15 * NS)


def test_overlapping_wordlines_count_once():
    trace = waves(a=[(2 * NS, 6 * NS)], b=[(4 * NS, 8 * NS)])
    high = powerup_check.wordline_high(trace, ["a", "b"], VDD / 2, 20 * NS)
    # each edge sits between two 50 ps samples and reads 25 ps wide
    assert high == pytest.approx(6 * NS, abs=0.15 * NS)


def test_low_wordlines_give_zero():
    assert powerup_check.wordline_high(waves(a=[]), ["a"], VDD / 2, 20 * NS) == 0


def test_missing_wordline_fails():
    with pytest.raises(readpath_check.MeasureError):
        powerup_check.wordline_high(waves(a=[]), ["a", "wl_row3"], VDD / 2, 20 * NS)


@pytest.mark.parametrize("case", ["readpath_empty.txt", "readpath_garbled.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    assert powerup_check.main(["powerup_check", str(CASES / case)]) == 1
