#!/usr/bin/env python3
"""bit_errors and t_access of a macro bench, from the waveforms that its deck writes.

The argument names the bench (macro, address_write, address_read, step50 or step10), which sets the cycle table and the data file.
The step benches also give the count and the narrowest width of the timing latch's set pulses.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_pattern as pattern  # noqa: E402

STROBE_BEFORE_NS = 0.5
RAIL_SHARE = 0.1


class MeasureError(Exception):
    pass


def load(path, columns):
    """Time and one row per vector from an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {data.shape} values, {2 * columns} columns expected")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has time running backwards or values that are not finite")
    return time * 1e9, data[:, 1::2].T


def crossings(time, wave, level, rising=None):
    """Times at which wave crosses level, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def check(time, clock, outputs, cycles, vdd, initial=None):
    """Misses at the Q strobes, and the slowest clock-to-Q of a changing bit on a read."""
    expected, _ = pattern.expected(cycles, initial)
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < len(cycles):
        raise MeasureError(f"{len(edges)} rising clock edges found, {len(cycles)} expected")
    if time[-1] < edges[len(cycles) - 1] + pattern.PERIOD_NS - STROBE_BEFORE_NS:
        raise MeasureError("the run ends before the last strobe")
    errors = 0
    access = None
    previous = None
    for index, cycle in enumerate(cycles):
        word = expected[index]
        if word is None:
            continue
        strobe = edges[index] + pattern.PERIOD_NS - STROBE_BEFORE_NS
        for bit, wave in enumerate(outputs):
            level = sample(time, wave, strobe)
            want = (word >> bit) & 1
            if (want and level < (1 - RAIL_SHARE) * vdd) or (not want and level > RAIL_SHARE * vdd):
                errors += 1
        if cycle.cs and not cycle.we and previous is not None:
            for bit, wave in enumerate(outputs):
                if ((word ^ previous) >> bit) & 1 == 0:
                    continue
                window = (time >= edges[index]) & (time <= strobe)
                found = crossings(time[window], wave[window], vdd / 2)
                if len(found) == 0:
                    continue
                delay = found[-1] - edges[index]
                access = delay if access is None else max(access, delay)
        previous = word
    if access is None:
        raise MeasureError("no read changed any bit, so no access time was taken")
    return errors, access


def low_pulses(time, wave, level):
    """Widths of the pulses in which wave dips below level, each from a falling crossing to the
    rising crossing after it; a dip still open at the end of the run is left out."""
    falls = crossings(time, wave, level, rising=False)
    rises = crossings(time, wave, level, rising=True)
    widths = []
    for fall in falls:
        after = rises[rises > fall]
        if len(after):
            widths.append(after[0] - fall)
    return widths


def set_pulses(time, setb, vdd):
    """Count and narrowest width in ns of the set pulses, active low, at mid-supply."""
    widths = low_pulses(time, setb, vdd / 2)
    if not widths:
        raise MeasureError("the timing latch's set pulse never came")
    return len(widths), min(widths)


def stored_errors(levels, memory, vdd):
    """Cells whose Q is not within RAIL_SHARE of the rail that memory gives, from one level a cell,
    word by word and bit by bit."""
    if len(levels) != len(memory) * pattern.BITS:
        raise MeasureError(f"{len(levels)} cell levels, {len(memory) * pattern.BITS} expected")
    errors = 0
    for index, level in enumerate(levels):
        want = (memory[index // pattern.BITS] >> (index % pattern.BITS)) & 1
        if (want and level < (1 - RAIL_SHARE) * vdd) or (not want and level > RAIL_SHARE * vdd):
            errors += 1
    return errors


# bench: its cycles, and the words stored before them
BENCHES = {"macro": (pattern.macro_cycles, None),
           "address_read": (pattern.address_read_cycles, pattern.one_hot_words),
           "step50": (pattern.step_cycles, None), "step10": (pattern.step_cycles, None)}
# benches whose data file carries the set pulse after Q
SET_PULSE_BENCHES = ("step50", "step10")


def main(arguments):
    names = [*BENCHES, "address_write"]
    if len(arguments) != 1 or arguments[0] not in names:
        raise MeasureError(f"one bench name expected, out of {', '.join(names)}")
    name = arguments[0]
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    if name == "address_write":
        _, cells = load(run / "address_write.dat", pattern.WORDS * pattern.BITS)
        memory = pattern.expected(pattern.address_write_cycles(), [0] * pattern.WORDS)[1]
        print(f"bit_errors = {stored_errors(cells[:, -1], memory, vdd)}")
        return
    cycles, stored = BENCHES[name]
    extra = 1 if name in SET_PULSE_BENCHES else 0
    time, waves = load(run / f"{name}.dat", 1 + pattern.BITS + extra)
    outputs = waves[1:1 + pattern.BITS]
    errors, access = check(time, waves[0], outputs, cycles(), vdd, stored() if stored else None)
    print(f"bit_errors = {errors}")
    print(f"t_access = {access:.4f}")
    if extra:
        count, width = set_pulses(time, waves[-1], vdd)
        print(f"set_pulses = {count}")
        print(f"set_width = {1000 * width:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, ValueError, KeyError) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        sys.exit(1)
