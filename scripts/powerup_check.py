#!/usr/bin/env python3
"""Figures of benches/powerup.sp: bit errors of the first accesses after power-up, and the time
that any wordline spends above half the supply before the first clock edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readpath_check import MeasureError, analyse, run  # noqa: E402

WAVES = "powerup_waves.txt"
WORDLINES = [f"wl_row{row}" for row in range(16)] + ["wl_replica"]


def wordline_high(waves, names, level, stop):
    """Time in [0, stop] during which at least one of the named vectors is above level."""
    time = waves.time
    vectors = [waves.vector(name) for name in names]
    total = 0.0
    for index in range(len(time) - 1):
        left, right = time[index], min(time[index + 1], stop)
        if left >= stop:
            break
        # each vector's high part of this step, linearly interpolated; the union is the widest
        # of the intervals, since a step is short next to any pulse worth counting
        high = 0.0
        for values in vectors:
            first, second = values[index] - level, values[index + 1] - level
            if first > 0 and second > 0:
                part = 1.0
            elif first > 0 or second > 0:
                part = (first if first > 0 else second) / abs(first - second)
            else:
                part = 0.0
            high = max(high, part)
        total += high * (right - left)
    return total


def figures(waves):
    vdd = waves.at("vdd", waves.time[-1])
    first_edge = waves.cross("clk", vdd / 2, True, waves.time[0], waves.time[-1])
    if first_edge is None:
        raise MeasureError("the clock never rises")
    for name in WORDLINES:
        waves.vector(name)
    result = analyse(waves)
    return {
        "bit_errors": result["sense_errors"],
        "wordline_high_ns": wordline_high(waves, WORDLINES, vdd / 2, first_edge) * 1e9,
        "dv_sae": result["dv_sae"],
    }


def main(argv):
    return run(argv, "powerup_check", WAVES, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
