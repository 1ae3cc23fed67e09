#!/usr/bin/env python3
"""Plots of the datasheet: the read butterfly, a read at ss and the access time at each corner."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import butterfly  # noqa: E402
import readpath_check  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CORNER_LABELS = {"tt": "tt\n1.2 V, 27 C", "ss": "ss\n1.08 V, 125 C", "ff": "ff\n1.32 V, -40 C",
                 "sf": "sf\n1.08 V, -40 C", "fs": "fs\n1.08 V, 125 C"}
ACCESS_ROW = "access"
ACCESS_LIMIT_NS = 5.0
# the readpath bench reads row 15, which holds a 1, at its edge of 32 ns, and row 0, which holds
# a 0, at 42 ns, so Q rises and then falls
READS = ((32e-9, "rising"), (42e-9, "falling"))
READ_WINDOW_S = (31.5e-9, 47.5e-9)
PERIOD_S = 10e-9
STROBE_BEFORE_S = 0.5e-9
READ_PANELS = ((("clk", "CLK"),), (("wl_row15", "WL15"), ("wl_row0", "WL0")), (("bl", "BL"), ("blb", "BLB")),
               (("sae", "SAE"),), (("q", "Q"),))
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def eye_squares(sweep, q_of_qb, qb_of_q, steps=20000):
    """Largest square in each eye, as (lower-left x, lower-left y, side) in volts, QB on x.

    The diagonals and the two curves are those of butterfly.noise_margin, whose smaller side
    is the noise margin.
    """
    offset_a = q_of_qb - sweep
    offset_b = sweep - qb_of_q
    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    diagonal = np.linspace(low, high, steps)
    x_a = np.interp(diagonal, offset_a[::-1], sweep[::-1])
    x_b = np.interp(diagonal, offset_b, qb_of_q)
    gap = x_a - x_b
    if not (gap.max() > 0 > gap.min()):
        raise PlotError("the curves do not cross, so the butterfly has no two eyes")
    upper, lower = int(np.argmax(gap)), int(np.argmin(gap))
    return [(x_b[upper], x_b[upper] + diagonal[upper], gap[upper]),
            (x_a[lower], x_a[lower] + diagonal[lower], -gap[lower])]


def find_one(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise PlotError(f"{folder} holds {len(found)} files named {name}, not one")
    return found[0]


def access_times(path):
    """t_access at each corner from a values.csv, in ns."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise PlotError(f"{path} does not start with the header row,where,value,unit")
    times = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(lines[0]):
            raise PlotError(f"{path}:{number}: {len(fields)} fields in place of {len(lines[0])}")
        if fields[0] != ACCESS_ROW:
            continue
        if fields[3] != "ns":
            raise PlotError(f"{path}:{number}: access in '{fields[3]}', not ns")
        try:
            value = float(fields[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: '{fields[2]}' is not a number") from None
        if not np.isfinite(value) or value <= 0:
            raise PlotError(f"{path}:{number}: access of {value} ns")
        if fields[1] in times:
            raise PlotError(f"{path}:{number}: a second access at {fields[1]}")
        times[fields[1]] = value
    missing = [corner for corner in CORNERS if corner not in times]
    if missing:
        raise PlotError(f"{path} has no access at {', '.join(missing)}")
    return {corner: times[corner] for corner in CORNERS}


def clock_to_q(waves, edge, stop):
    """CLK at half supply, from edge - 1 ns, to the last crossing of Q through half supply
    before stop, in s."""
    half = 0.5 * waves.at("vdd", edge)
    clock = waves.need_cross("clk", half, True, edge - 1e-9, stop, "CLK")
    time = np.array(waves.time)
    above = np.array(waves.vector("q")) > half
    changes = [index for index in np.flatnonzero(above[1:] != above[:-1]) if clock <= time[index + 1] <= stop]
    if not changes:
        raise PlotError(f"Q does not cross half supply between {clock * 1e9:.3f} and {stop * 1e9:.3f} ns")
    last = changes[-1]
    rising = bool(above[last + 1])
    return waves.need_cross("q", half, rising, time[last], time[last + 1], "Q") - clock


def new_figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9})
    return plt, *plt.subplots(figsize=SIZE, dpi=DPI)


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_butterfly(folder, caption, output):
    sweep, q_of_qb, qb_of_q = butterfly.read_curves(find_one(folder, butterfly.DATA_FILE))
    supply = sweep[-1]
    butterfly.check_span(sweep, supply, {"q(qb)": q_of_qb, "qb(q)": qb_of_q})
    margin = butterfly.noise_margin(sweep, q_of_qb, qb_of_q)
    plt, figure, axes = new_figure()
    axes.plot(sweep, q_of_qb, color="tab:blue", label="Q against QB")
    axes.plot(qb_of_q, sweep, color="tab:red", label="QB against Q")
    for x, y, side in eye_squares(sweep, q_of_qb, qb_of_q):
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="0.3", linestyle="--"))
    axes.set(xlabel="QB (V)", ylabel="Q (V)", xlim=(0, supply), ylim=(0, supply), aspect="equal")
    axes.set_title(f"Read butterfly, read SNM {margin * 1e3:.1f} mV\n{caption}", fontsize=8)
    axes.legend(loc="upper right", fontsize=8)
    save(plt, figure, output)


def plot_read(folder, caption, output):
    waves = readpath_check.load(find_one(folder, readpath_check.WAVES))
    markers, delays = [], []
    for edge, direction in READS:
        stop = edge + PERIOD_S - STROBE_BEFORE_S
        delay = clock_to_q(waves, edge, stop)
        clock = waves.need_cross("clk", 0.5 * waves.at("vdd", edge), True, edge - 1e-9, stop, "CLK")
        markers += [clock, clock + delay]
        delays.append(f"{delay * 1e9:.2f} ns with Q {direction}")
    inside = [index for index, time in enumerate(waves.time) if READ_WINDOW_S[0] <= time <= READ_WINDOW_S[1]]
    if len(inside) < 10:
        raise PlotError("the waveforms hold too few points in the reads' window")
    time = np.array([waves.time[index] for index in inside]) * 1e9

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    figure, panels = plt.subplots(len(READ_PANELS), 1, sharex=True, figsize=(SIZE[0], 5.2), dpi=DPI)
    for axes, traces in zip(panels, READ_PANELS):
        for name, label in traces:
            values = waves.vector(name)
            axes.plot(time, [values[index] for index in inside], label=label)
        axes.set_ylabel(" ".join(label for _, label in traces) + " (V)")
        axes.set_ylim(-0.1, 1.3)
        axes.set_yticks([0, 0.5, 1.0])
        for when in markers:
            axes.axvline(when * 1e9, color="0.6", linestyle=":", linewidth=0.8)
        if len(traces) > 1:
            axes.legend(loc="center right", fontsize=7)
    panels[-1].set(xlabel="time (ns)", xlim=(time[0], time[-1]))
    panels[0].set_title(f"Reads of a 1 and a 0 at the far column, CLK to Q {' and '.join(delays)}\n{caption}",
                        fontsize=8)
    save(plt, figure, output)


def plot_access(values, caption, output):
    times = access_times(values)
    plt, figure, axes = new_figure()
    positions = np.arange(len(CORNERS))
    axes.bar(positions, [times[corner] for corner in CORNERS], color="tab:blue", width=0.6)
    for position, corner in zip(positions, CORNERS):
        axes.annotate(f"{times[corner]:.2f}", (position, times[corner]), ha="center", va="bottom")
    axes.axhline(ACCESS_LIMIT_NS, color="tab:red", linestyle="--", label=f"limit {ACCESS_LIMIT_NS:g} ns")
    axes.set_xticks(positions, [CORNER_LABELS[corner] for corner in CORNERS])
    axes.set(ylabel="CLK to Q (ns)", ylim=(0, ACCESS_LIMIT_NS * 1.15))
    axes.set_title(f"Read access at each corner\n{caption}", fontsize=8)
    axes.legend(loc="upper right", fontsize=8)
    save(plt, figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["butterfly", "read", "access"])
    parser.add_argument("source", help="run folder of snm or readpath, or a values.csv for access")
    parser.add_argument("--caption", required=True, help="the run that made the figures")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    plot = {"butterfly": plot_butterfly, "read": plot_read, "access": plot_access}[arguments.plot]
    try:
        plot(arguments.source, arguments.caption, arguments.out)
    except (PlotError, butterfly.CurveError, readpath_check.MeasureError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
