import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import macro_pattern as pattern  # noqa: E402


def test_every_read_toggles_every_q_and_every_write_flips_its_row():
    cycles = pattern.energy_cycles()
    outputs, _ = pattern.expected(cycles, pattern.stored_checkerboard())
    memory = pattern.stored_checkerboard()
    for index in range(1, len(cycles)):
        cycle = cycles[index]
        if cycle.cs and not cycle.we:
            assert outputs[index] ^ outputs[index - 1] == pattern.MASK
        elif cycle.cs:
            assert memory[cycle.address] ^ cycle.data == pattern.MASK
            memory[cycle.address] = cycle.data


def test_energy_windows_are_whole_cycles_of_each_kind():
    lines = pattern.energy_measures(pattern.energy_cycles())
    windows = [tuple(float(value) for value in re.search(r"from=([\d.]+)n to=([\d.]+)n", line).groups())
               for line in lines if line.startswith("meas")]
    assert all(stop - start == pattern.PERIOD_NS for start, stop in windows)
    assert windows[0][0] == pattern.edge_ns(1)
    averages = {line.split()[1]: line for line in lines if line.startswith("let e_")}
    assert averages["e_read"].endswith("/ 4") and averages["e_write"].endswith("/ 4")
    assert averages["e_idle"].endswith("/ 2")
    assert "e_cycle1 " in averages["e_read"] and "e_cycle5 " in averages["e_write"]


def test_pin_windows_hold_one_swing_each():
    lines = pattern.pin_measures()
    rises = [line for line in lines if line.startswith("meas tran q_") and "_rise " in line]
    assert len(rises) == len(pattern.MEASURED_PINS)
    for index, line in enumerate(rises):
        start, stop = (float(value) for value in re.search(r"from=([\d.]+)n to=([\d.]+)n", line).groups())
        edge = pattern.PIN_START_NS + 2 * index * pattern.PIN_SWING_NS
        assert start < edge < stop <= edge + pattern.PIN_SWING_NS
