#!/usr/bin/env python3
"""Read path figures of benches/readpath.sp, taken from the waveforms it writes."""

import bisect
import math
import os
import sys
from pathlib import Path

WAVES = "readpath_waves.txt"
ADDRESS_PINS = ("a0", "a1", "a2", "a3")
CONTROL_PINS = ("cs", "we", "d") + ADDRESS_PINS
COMMON = ("vdd", "clk", "lat", "pch_b", "sae", "wen", "bl", "blb", "iso", "sn", "snb", "q") + CONTROL_PINS
STROBE_BEFORE_EDGE = 0.5e-9
RAIL_FRACTION = 0.1
WINDOW_WORDLINE_DROP = 0.25
WINDOW_BITLINE_FRACTION = 0.1
# a wordline counts as rising once it passes this share of VDD, before its cell conducts
WORDLINE_START = 0.1


class MeasureError(Exception):
    pass


class Waves:
    def __init__(self, names, columns):
        self.time = columns[0]
        self.vectors = dict(zip(names[1:], columns[1:]))

    def has(self, name):
        return name in self.vectors

    def vector(self, name):
        if name not in self.vectors:
            raise MeasureError(f"the waveform file has no vector {name}")
        return self.vectors[name]

    def at(self, name, when):
        values, time = self.vector(name), self.time
        if not time[0] <= when <= time[-1]:
            raise MeasureError(f"{name} is wanted at {when * 1e9:.3f} ns, outside the run")
        index = bisect.bisect_right(time, when) - 1
        if index >= len(time) - 1:
            return values[-1]
        span = time[index + 1] - time[index]
        fraction = (when - time[index]) / span if span > 0 else 0.0
        return values[index] + fraction * (values[index + 1] - values[index])

    def cross(self, name, level, rising, start, stop):
        """First time in [start, stop] at which the vector passes level in the given direction."""
        values, time = self.vector(name), self.time
        first = max(bisect.bisect_left(time, start) - 1, 0)
        for index in range(first, len(time) - 1):
            if time[index] > stop:
                break
            before, after = values[index], values[index + 1]
            if rising and before < level <= after or not rising and before > level >= after:
                when = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
                if start <= when <= stop:
                    return when
        return None

    def need_cross(self, name, level, rising, start, stop, what):
        when = self.cross(name, level, rising, start, stop)
        if when is None:
            direction = "rising" if rising else "falling"
            raise MeasureError(f"{what}: {name} never crosses {level:.3f} V {direction} "
                               f"between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        return when

    def lowest(self, name, start, stop):
        values, time = self.vector(name), self.time
        inside = [values[index] for index in range(len(time)) if start < time[index] < stop]
        return min(inside + [self.at(name, start), self.at(name, stop)])


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveforms")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a header of unique names, time first")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    columns = [list(column) for column in zip(*rows)]
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path} has time running backwards")
    waves = Waves(names, columns)
    for name in COMMON:
        waves.vector(name)
    return waves


def logic(waves, name, when, vdd):
    value = waves.at(name, when)
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MeasureError(f"{name} is {value:.3f} V at {when * 1e9:.3f} ns, neither 0 nor 1")


def near_rail(value, bit, vdd):
    return value >= (1 - RAIL_FRACTION) * vdd if bit else value <= RAIL_FRACTION * vdd


def decode_cycles(waves, vdd):
    """One entry per clock edge: the operation that the pins hold at that edge."""
    edges, when = [], waves.time[0]
    while (when := waves.cross("clk", vdd / 2, True, when, waves.time[-1])) is not None:
        edges.append(when)
        when += 1e-12
    cycles = []
    for index, edge in enumerate(edges):
        pins = {name: logic(waves, name, edge, vdd) for name in CONTROL_PINS}
        cycles.append({
            "start": edge,
            "end": edges[index + 1] if index + 1 < len(edges) else None,
            "after": edges[index + 2] if index + 2 < len(edges) else waves.time[-1],
            "op": ("write" if pins["we"] else "read") if pins["cs"] else "idle",
            "row": sum(pins[name] << bit for bit, name in enumerate(ADDRESS_PINS)),
            "data": pins["d"],
        })
    return cycles


def overlap_time(waves, wordline, bitline, start, stop, vdd):
    """Time in [start, stop] with the wordline above VDD less the drop and the bitline below its limit."""
    limits = ((wordline, vdd - WINDOW_WORDLINE_DROP, 1), (bitline, WINDOW_BITLINE_FRACTION * vdd, -1))
    points = [start] + [moment for moment in waves.time if start < moment < stop] + [stop]
    total = 0.0
    for left, right in zip(points, points[1:]):
        low, high = left, right
        for name, level, sign in limits:
            first = sign * (waves.at(name, left) - level)
            second = sign * (waves.at(name, right) - level)
            if first < 0 and second < 0:
                high = low
            elif first < 0 or second < 0:
                cut = left + first / (first - second) * (right - left)
                low, high = (max(low, cut), high) if first < 0 else (low, min(high, cut))
        total += max(high - low, 0.0)
    return total


def initial_bit(waves, row, vdd):
    """The value that a row holds at the start of the run, set there by initial conditions."""
    start = waves.time[0]
    bit = logic(waves, f"q_row{row}", start, vdd)
    if logic(waves, f"qb_row{row}", start, vdd) != 1 - bit:
        raise MeasureError(f"row {row} does not start with Q and QB at opposite rails")
    return bit


def analyse(waves):
    vdd = waves.at("vdd", waves.time[-1])
    if vdd < 0.5:
        raise MeasureError(f"vdd is {vdd:.3f} V at the end of the run")
    cycles = decode_cycles(waves, vdd)
    half = vdd / 2

    stored, last_read, previous, errors = {}, None, None, 0
    swings, sense_to_precharge, clear_to_precharge, dips, windows = [], [], [], [], []
    restores, residuals = [], []
    for cycle in cycles:
        if cycle["op"] == "idle":
            previous = None
            continue
        start, end, row = cycle["start"], cycle["end"], cycle["row"]
        if end is None:
            raise MeasureError(f"the {cycle['op']} at {start * 1e9:.3f} ns has no clock edge after it")
        label = f"{cycle['op']} of row {row} at {start * 1e9:.3f} ns"
        wordline = f"wl_row{row}"
        strobe = end - STROBE_BEFORE_EDGE

        # bitlines from the timing latch to the wordline
        latched = waves.need_cross("lat", half, True, start, end, label)
        closes = waves.need_cross(wordline, half, True, latched, end, label)
        if cycle["op"] == "write":
            enabled = waves.cross("wen", half, True, start, end)
            if enabled is not None:
                closes = max(min(closes, enabled), latched)
        dips.append(vdd - min(waves.lowest("bl", latched, closes), waves.lowest("blb", latched, closes)))

        if cycle["op"] == "write":
            bit = cycle["data"]
            cell_q, cell_qb = waves.at(f"q_row{row}", strobe), waves.at(f"qb_row{row}", strobe)
            if not (near_rail(cell_q, bit, vdd) and near_rail(cell_qb, 1 - bit, vdd)):
                errors += 1
            if last_read is not None and not near_rail(waves.at("q", strobe), last_read, vdd):
                errors += 1
            stored[row] = bit
            windows.append(overlap_time(waves, wordline, "blb" if bit else "bl", start, end, vdd))
            previous = ("write", bit)
            continue

        bit = stored[row] if row in stored else initial_bit(waves, row, vdd)
        if previous == ("read", 1 - bit):
            rising = waves.need_cross(wordline, WORDLINE_START * vdd, True, start, end, label)
            residuals.append(abs(waves.at("bl", rising) - waves.at("blb", rising)))
        sensed = waves.need_cross("sae", half, True, start, end, label)
        sign = 1 if bit else -1
        swings.append(sign * (waves.at("bl", sensed) - waves.at("blb", sensed)))
        if not near_rail(waves.at("q", strobe), bit, vdd):
            errors += 1
        last_read, previous = bit, ("read", bit)

        # precharge handover around the sense enable
        sense_full = waves.need_cross("sae", 0.9 * vdd, True, sensed, end, label)
        released = waves.need_cross("pch_b", half, True, start, end, label)
        restored = waves.need_cross("pch_b", half, False, released, end, label)
        sense_to_precharge.append(restored - sense_full)
        cleared = waves.need_cross("sae", half, False, sensed, cycle["after"], label)
        released_next = waves.need_cross("pch_b", half, True, restored, cycle["after"], label)
        clear_to_precharge.append(released_next - cleared)

        # sense nodes as the isolation turns back on after the next edge's clear
        isolated = waves.need_cross("iso", half, False, sensed, cycle["after"], label)
        if isolated < end:
            raise MeasureError(f"{label}: the isolation turns on again before the next clock edge")
        restores.append(min(waves.at("sn", isolated), waves.at("snb", isolated)) / vdd)

    if not swings or not windows:
        raise MeasureError("the run holds no read or no write")
    figures = {
        "dv_sae": min(swings) * 1e3,
        "sense_errors": errors,
        "sae_to_pch": min(sense_to_precharge) * 1e12,
        "sae_clear_to_pch": min(clear_to_precharge) * 1e12,
        "bl_dip": max(dips) * 1e3,
        "write_window": min(windows) * 1e12,
        "sense_restore": min(restores),
    }
    if residuals:
        figures["bitline_residual"] = max(residuals) * 1e3
    return figures


def readpath(waves):
    """The read-path bench's figures, which must include a read after a read of the opposite value."""
    figures = analyse(waves)
    if "bitline_residual" not in figures:
        raise MeasureError("the run holds no read after a read of the opposite value")
    return figures


def run(argv, tool, waves, measure):
    """Prints the figures that measure takes from the waveform file named in argv, or from the
    file waves in $SIGNOFF_DIR; shared with the other benches that write this format."""
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / waves
    else:
        print(f"{tool}: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(load(path))
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run(argv, "readpath_check", WAVES, readpath)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
