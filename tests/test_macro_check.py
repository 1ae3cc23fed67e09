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


def merge(cycles):
    """The cycles as a decoder that takes A2 in place of A3 sees them, with 8 rows, not 16."""
    return [replace(cycle, address=(cycle.address & 0b0111) | ((cycle.address & 0b0100) << 1)) for cycle in cycles]


def merged_decoder_words(cycles, initial=None):
    """Q of a macro whose decoder takes A2 in place of A3."""
    return pattern.expected(merge(cycles), initial)[0]


def test_address_reads_catch_a_merged_decoder():
    cycles, stored = pattern.address_read_cycles(), pattern.one_hot_words()
    time, clock, outputs = waves(cycles, 2.0, words=pattern.expected(cycles, stored)[0])
    assert macro_check.check(time, clock, outputs, cycles, VDD, stored) == (0, pytest.approx(2.0, abs=0.02))
    time, clock, outputs = waves(cycles, 2.0, words=merged_decoder_words(cycles, stored))
    # words 4 to 7 read words 12 to 15 and the reverse, two wrong bits each
    assert macro_check.check(time, clock, outputs, cycles, VDD, stored)[0] == 8 * 2


def cell_levels(memory):
    return [VDD * ((word >> bit) & 1) for word in memory for bit in range(pattern.BITS)]


def test_address_writes_catch_a_merged_decoder():
    cycles, cleared = pattern.address_write_cycles(), [0] * pattern.WORDS
    memory = pattern.expected(cycles, cleared)[1]
    assert memory == pattern.one_hot_words()
    assert macro_check.stored_errors(cell_levels(memory), memory, VDD) == 0
    # words 4 to 7 and 12 to 15 land on one row each, which keeps the later word
    merged = pattern.expected(merge(cycles), cleared)[1]
    assert macro_check.stored_errors(cell_levels(merged), memory, VDD) == 8 * 2


def test_stored_errors_by_word_and_bit():
    memory = [0] * pattern.WORDS
    memory[3] = 0x0010
    levels = cell_levels(memory)
    assert macro_check.stored_errors(levels, memory, VDD) == 0
    # a cell at mid-rail and a swapped pair of words
    levels[3 * pattern.BITS + 4] = VDD / 2
    assert macro_check.stored_errors(levels, memory, VDD) == 1
    swapped = memory[:]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert macro_check.stored_errors(cell_levels(swapped), memory, VDD) == 2
    with pytest.raises(macro_check.MeasureError):
        macro_check.stored_errors(levels[:-1], memory, VDD)


def test_checkerboard_alone_misses_a_merged_decoder():
    cycles = pattern.macro_cycles()
    time, clock, outputs = waves(cycles, 2.0, words=merged_decoder_words(cycles))
    assert macro_check.check(time, clock, outputs, cycles, VDD)[0] == 0


@pytest.mark.parametrize("arguments", [[], ["wrongbench"], ["address"], ["macro", "address_read"]])
def test_bench_name_is_required(arguments):
    with pytest.raises(macro_check.MeasureError):
        macro_check.main(arguments)


def test_step_pattern_takes_an_access_time():
    cycles = pattern.step_cycles()
    assert sum(1 for cycle in cycles if cycle.cs and not cycle.we) == 6
    time, clock, outputs = waves(cycles, 3.0)
    assert macro_check.check(time, clock, outputs, cycles, VDD) == (0, pytest.approx(3.0, abs=0.02))


def test_address_write_run_from_its_data_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(macro_check.MeasureError):
        macro_check.main(["address_write"])
    levels = cell_levels(pattern.one_hot_words())
    rows = [[value for level in levels for value in (time, level)] for time in (174.5e-9, 175.5e-9)]
    np.savetxt(tmp_path / "address_write.dat", rows)
    macro_check.main(["address_write"])
    assert capsys.readouterr().out == "bit_errors = 0\n"
    rows[-1][2 * 17 + 1] = 0.0  # word 1 lost its bit 1
    np.savetxt(tmp_path / "address_write.dat", rows)
    macro_check.main(["address_write"])
    assert capsys.readouterr().out == "bit_errors = 1\n"
    (tmp_path / "address_write.dat").write_text("0 1.2 x\n")
    with pytest.raises(macro_check.MeasureError):
        macro_check.main(["address_write"])


def set_wave(time, pulses):
    """SETB high, low over each (start, width) pulse, with 20 ps edges."""
    wave = np.full_like(time, VDD)
    for start, width in pulses:
        fall = np.clip((time - start) / 0.02, 0, 1)
        rise = np.clip((time - start - width) / 0.02, 0, 1)
        wave -= VDD * (fall - rise)
    return wave


@pytest.mark.parametrize("widths", [(0.12, 0.08), (0.08, 0.12)])
def test_narrowest_set_pulse_counts(widths):
    time = np.arange(0, 30, 0.005)
    wave = set_wave(time, [(5.6, widths[0]), (15.6, widths[1])])
    count, width = macro_check.set_pulses(time, wave, VDD)
    assert count == 2
    assert width == pytest.approx(0.08, abs=0.002)


def test_set_pulse_open_at_the_end_is_left_out():
    time = np.arange(0, 20, 0.005)
    wave = set_wave(time, [(5.6, 0.1), (19.9, 1.0)])
    assert macro_check.set_pulses(time, wave, VDD) == (1, pytest.approx(0.1, abs=0.002))


def test_missing_set_pulse_fails():
    time = np.arange(0, 20, 0.005)
    with pytest.raises(macro_check.MeasureError):
        macro_check.set_pulses(time, np.full_like(time, VDD), VDD)


def test_step_run_gives_its_set_pulse(tmp_path, monkeypatch, capsys):
    cycles = pattern.step_cycles()
    time, clock, outputs = waves(cycles, 3.0)
    setb = set_wave(time, [(pattern.edge_ns(index) + 0.6, 0.1 + 0.01 * index)
                           for index, cycle in enumerate(cycles) if cycle.cs])
    columns = [clock, *outputs, setb]
    np.savetxt(tmp_path / "step50.dat", np.column_stack([value for wave in columns for value in (time * 1e-9, wave)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    macro_check.main(["step50"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["bit_errors"] == "0"
    assert float(printed["t_access"]) == pytest.approx(3.0, abs=0.02)
    assert printed["set_pulses"] == str(sum(1 for cycle in cycles if cycle.cs))
    assert float(printed["set_width"]) == pytest.approx(100, abs=2)
    # a data file without the set pulse is refused
    np.savetxt(tmp_path / "step50.dat", np.column_stack([value for wave in columns[:-1] for value in (time * 1e-9, wave)]))
    with pytest.raises(macro_check.MeasureError):
        macro_check.main(["step50"])
