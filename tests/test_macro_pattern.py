import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import macro_pattern as pattern  # noqa: E402


def source_edges(cycles):
    """Start and end of every input and clock edge at the sources, in ns."""
    times = []
    for line in pattern.stimulus(cycles, len(cycles)):
        if line.startswith("VS"):
            times += [float(value) for value in re.findall(r"([\d.]+)n", line)]
    return sorted(set(times))


def test_first_cycle_windows_end_before_the_clock_edges():
    first, second = pattern.quiet_windows(pattern.macro_cycles())[:2]
    assert first == pytest.approx((5.0 + pattern.QUIET_AFTER_NS, 9.95 - pattern.QUIET_MARGIN_NS))
    assert second == pytest.approx((10.0 + pattern.QUIET_AFTER_FALL_NS, 14.95 - pattern.QUIET_MARGIN_NS))


@pytest.mark.parametrize("cycles", [pattern.macro_cycles(), pattern.step_cycles()])
def test_no_source_edge_falls_in_a_quiet_window(cycles):
    windows = pattern.quiet_windows(cycles)
    assert len(windows) == 2 * len(cycles)
    margin = pattern.QUIET_MARGIN_NS - 1e-9
    for time in source_edges(cycles):
        assert not any(start - margin < time < end + margin for start, end in windows), time


def test_window_ends_ahead_of_inputs_at_their_setup_limit():
    cycles = pattern.macro_cycles()
    windows = pattern.quiet_windows(cycles)
    early = [index for index in range(1, len(cycles)) if cycles[index].early]
    assert early
    for index in early:
        change = pattern.change_ns(cycles, index)
        assert change < pattern.edge_ns(index)
        assert windows[2 * index - 1][1] == pytest.approx(change - pattern.QUIET_MARGIN_NS)


def test_stepped_tran_stops_at_every_window_edge_and_keeps_no_tmax():
    windows = [(8.5, 14.7), (18.5, 24.375)]
    lines = pattern.stepped_tran(25.5, windows)
    stops = [float(re.search(r"= ([\d.]+)n", line).group(1)) for line in lines if line.startswith("stop when time")]
    assert stops == [8.5, 14.7, 18.5, 24.375]
    tran = [line for line in lines if line.startswith("tran ")]
    # a fourth argument would fix the cap and nostepsizelimit would be ignored
    assert tran == [f"tran {pattern.STEP_CAP_PS}p 25.5n"]
    assert "repeat 2" in lines
    body = lines[lines.index("repeat 2") + 1:lines.index("end")]
    assert [line.strip() for line in body] == ["set nostepsizelimit", "resume", "unset nostepsizelimit", "resume"]
