import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import macro_check  # noqa: E402
import macro_pattern as pattern  # noqa: E402

VDD = 1.2
STEP = 0.01
CYCLES = [pattern.write(0, 0x00FF), pattern.write(1, 0xF0F0), pattern.read(0), pattern.read(1),
          pattern.idle(1, 0, 0xFFFF), pattern.read(0)]


def waves(cycles, delay, late=None, flip=None, words=None):
    """Clock and Q as an ideal macro would give them, with Q settling delay ns after each read edge.

    words replaces the Q of each cycle, as a macro with a fault would give it.
    """
    end = pattern.edge_ns(len(cycles)) + 1
    time = np.arange(0, end, STEP)
    clock = np.zeros_like(time)
    for index in range(len(cycles) + 1):
        edge = pattern.edge_ns(index)
        clock[(time >= edge) & (time < edge + pattern.PERIOD_NS / 2)] = VDD
    expected = words if words is not None else pattern.expected(cycles)[0]
    outputs = np.zeros((pattern.BITS, len(time)))
    for index, word in enumerate(expected):
        if word is None:
            continue
        for bit in range(pattern.BITS):
            settle = delay + (late or {}).get((index, bit), 0)
            value = (word >> bit) & 1
            if flip == (index, bit):
                value ^= 1
            outputs[bit, time >= pattern.edge_ns(index) + settle] = value * VDD
    return time, clock, outputs


def test_clean_run_has_no_error_and_its_delay():
    time, clock, outputs = waves(CYCLES, 2.0)
    errors, access = macro_check.check(time, clock, outputs, CYCLES, VDD)
    assert errors == 0
    assert access == pytest.approx(2.0, abs=0.02)


def test_access_scales_with_delay():
    time, clock, outputs = waves(CYCLES, 4.0)
    assert macro_check.check(time, clock, outputs, CYCLES, VDD)[1] == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_slowest_bit_sets_access(first, second):
    time, clock, outputs = waves(CYCLES, 2.0, late={(3, 2): first, (5, 12): second})
    assert macro_check.check(time, clock, outputs, CYCLES, VDD)[1] == pytest.approx(3.0, abs=0.02)


def test_wrong_bit_counts():
    time, clock, outputs = waves(CYCLES, 2.0, flip=(3, 7))
    assert macro_check.check(time, clock, outputs, CYCLES, VDD)[0] == 1


def test_q_following_a_deselected_write_counts():
    time, clock, outputs = waves(CYCLES, 2.0, flip=(4, 0))
    assert macro_check.check(time, clock, outputs, CYCLES, VDD)[0] == 1


def test_late_bit_misses_its_strobe():
    time, clock, outputs = waves(CYCLES, 2.0, late={(2, 3): 8.0})
    errors, _ = macro_check.check(time, clock, outputs, CYCLES, VDD)
    assert errors == 1


def test_level_between_rails_counts():
    time, clock, outputs = waves(CYCLES, 2.0)
    outputs[0] = np.where(outputs[0] > 0, 0.8 * VDD, outputs[0])
    assert macro_check.check(time, clock, outputs, CYCLES, VDD)[0] > 0


def test_missing_clock_edges_fail():
    time, clock, outputs = waves(CYCLES, 2.0)
    clock[time > pattern.edge_ns(3)] = 0
    with pytest.raises(macro_check.MeasureError):
        macro_check.check(time, clock, outputs, CYCLES, VDD)


def test_short_run_fails():
    time, clock, outputs = waves(CYCLES, 2.0)
    keep = time < pattern.edge_ns(len(CYCLES) - 1) + 2
    with pytest.raises(macro_check.MeasureError):
        macro_check.check(time[keep], clock[keep], outputs[:, keep], CYCLES, VDD)


def test_files(tmp_path):
    with pytest.raises(macro_check.MeasureError):
        macro_check.load(tmp_path / "absent.dat", 17)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1.2 x\n")
    with pytest.raises(macro_check.MeasureError):
        macro_check.load(garbled, 17)
    narrow = tmp_path / "narrow.dat"
    narrow.write_text("0 0 0 0\n1e-9 1 1e-9 1\n")
    with pytest.raises(macro_check.MeasureError):
        macro_check.load(narrow, 17)
    case = Path(__file__).parent / "cases" / "macro_two_vectors.dat"
    time, values = macro_check.load(case, 2)
    assert time[-1] == pytest.approx(2.0)
    assert values[1][-1] == pytest.approx(0.6)


def merged_decoder_words(cycles):
    """Q of a macro whose decoder takes A2 in place of A3, so that it has 8 rows, not 16."""
    merged = [replace(cycle, address=(cycle.address & 0b0111) | ((cycle.address & 0b0100) << 1))
              for cycle in cycles]
    return pattern.expected(merged)[0]


def test_address_pattern_catches_a_merged_decoder():
    cycles = pattern.address_cycles()
    time, clock, outputs = waves(cycles, 2.0, words=merged_decoder_words(cycles))
    assert macro_check.check(time, clock, outputs, cycles, VDD)[0] == 8 * 2


def test_checkerboard_alone_misses_a_merged_decoder():
    cycles = pattern.macro_cycles()
    time, clock, outputs = waves(cycles, 2.0, words=merged_decoder_words(cycles))
    assert macro_check.check(time, clock, outputs, cycles, VDD)[0] == 0


@pytest.mark.parametrize("arguments", [[], ["wrongbench"], ["macro", "address"]])
def test_bench_name_is_required(arguments):
    with pytest.raises(macro_check.MeasureError):
        macro_check.main(arguments)


def test_step_pattern_takes_an_access_time():
    cycles = pattern.step_cycles()
    assert sum(1 for cycle in cycles if cycle.cs and not cycle.we) == 6
    time, clock, outputs = waves(cycles, 3.0)
    assert macro_check.check(time, clock, outputs, cycles, VDD) == (0, pytest.approx(3.0, abs=0.02))
