#!/usr/bin/env python3
"""Mean, sigma, worst sample and mean less 4.5 sigma of the mismatch rows of a signoff run."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# each margin, the rows of the configuration that hold it, in the order printed
MARGINS = {
    "read_snm": ("read_snm", "read_snm_ff_hot"),
    "write_margin": ("write_margin",),
    "hold_snm": ("retention",),
    "dv_sae": ("bitline_swing",),
}
HEADER = ["row", "where", "value", "unit", "netlist"]
UNIT = "mV"
SIGMAS = 4.5
MIN_SAMPLES = 2
CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
WHERE = re.compile(r"^(?P<corner>\w+)(?P<conditions>(?:\s+\w+=[-+.\w]+)*)\s+sample\s+(?P<sample>\d+)$")


class MarginError(Exception):
    pass


@dataclass
class Statistics:
    margin: str
    corner: str
    conditions: tuple
    samples: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int

    @property
    def floor(self):
        return self.mean - SIGMAS * self.sigma

    @property
    def label(self):
        words = [self.corner]
        values = dict(self.conditions)
        if "vdd" in values:
            words.append(f"{float(values.pop('vdd')):g} V")
        if "temp" in values:
            words.append(f"{float(values.pop('temp')):g} C")
        words += [f"{name}={value}" for name, value in sorted(values.items())]
        return ", ".join(words)


def read_samples(path, margins):
    """Samples of each margin by (corner, conditions), as {sample number: value in mV}."""
    wanted = {row: margin for margin in margins for row in MARGINS[margin]}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise MarginError(f"{path} does not start with the header {','.join(HEADER)}")

    groups = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise MarginError(f"{path}:{number}: {len(fields)} fields in place of {len(HEADER)}")
        row, where, value, unit, _ = fields
        if row not in wanted:
            continue
        match = WHERE.match(where.strip())
        if not match:
            raise MarginError(f"{path}:{number}: '{where}' names no corner and sample")
        try:
            number_value = float(value)
        except ValueError:
            raise MarginError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise MarginError(f"{path}:{number}: '{value}' is not finite")
        if unit != UNIT:
            raise MarginError(f"{path}:{number}: unit '{unit}' in place of {UNIT}")
        conditions = tuple(sorted(tuple(pair.split("=")) for pair in match["conditions"].split()))
        key = (wanted[row], match["corner"], conditions)
        samples = groups.setdefault(key, {})
        sample = int(match["sample"])
        if sample in samples:
            raise MarginError(f"{path}:{number}: sample {sample} of {row} at {where} appears twice")
        samples[sample] = number_value

    for margin in margins:
        if not any(key[0] == margin for key in groups):
            raise MarginError(f"{path} holds no sample of {margin} (rows {', '.join(MARGINS[margin])})")
    return groups


def statistics(groups):
    """One Statistics for each margin and corner, worst meaning the lowest sample."""
    result = []
    for (margin, corner, conditions), samples in groups.items():
        if len(samples) < MIN_SAMPLES:
            raise MarginError(f"{margin} at {corner} has {len(samples)} sample, too few for a sigma")
        numbers = sorted(samples)
        values = np.array([samples[sample] for sample in numbers])
        worst = int(np.argmin(values))
        result.append(Statistics(margin, corner, conditions, len(values), float(values.mean()),
                                 float(values.std(ddof=1)), float(values[worst]), numbers[worst]))

    def order(item):
        rank = CORNER_ORDER.index(item.corner) if item.corner in CORNER_ORDER else len(CORNER_ORDER)
        return list(MARGINS).index(item.margin), len(item.conditions), rank, item.corner, item.conditions

    return sorted(result, key=order)


def table(results):
    lines = [f"| Margin | Corner | Samples | Mean ({UNIT}) | Sigma ({UNIT}) | Worst ({UNIT}) | Worst sample "
             f"| Mean less {SIGMAS:g} sigma ({UNIT}) |",
             "|---|---|---|---|---|---|---|---|"]
    for item in results:
        lines.append(f"| {item.margin} | {item.label} | {item.samples} | {item.mean:.1f} | {item.sigma:.1f} "
                     f"| {item.worst:.1f} | {item.worst_sample} | {item.floor:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--margin", action="append", choices=list(MARGINS),
                        help="only this margin, may be repeated (default every margin)")
    arguments = parser.parse_args(argv)
    try:
        results = statistics(read_samples(Path(arguments.values), arguments.margin or list(MARGINS)))
    except MarginError as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
