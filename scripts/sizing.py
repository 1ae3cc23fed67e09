#!/usr/bin/env python3
"""Bitcell sizing by an operating-point search over a bounded grid of kit device sizes."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from butterfly import CurveError, check_span, noise_margin

# grid, in um
PASS_WIDTHS = (0.15, 0.20, 0.25, 0.30, 0.35)
PASS_LENGTHS = (0.13, 0.14, 0.15)
PULL_DOWN_LENGTH = 0.13
CELL_RATIOS = (2.5, 2.75, 3.0)
PULL_UP_WIDTH = 0.15
PULL_UP_LENGTHS = (0.13, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60)
GRID = 0.01

# junction rule of the hand-written cell: every diffusion is 0.19 um long and open on three
# sides, except the pull-up drain on the storage node, a 0.34 um end open on four
SHORT_END = 0.19
LONG_END = 0.34

# targets, with their reasons in the design notes
READ_CURRENT_MIN = 18e-6
CELL_RATIO_MIN = 2.5
MARGIN_SUPPLY = 1.08
MARGIN_LIMITS = {"read": 0.120, "write": 0.250}
SIGMAS = 4.5

# mismatch of each margin: sigma times the square root of the active area (V um), and the
# mean of the samples below the nominal figure, in sigma
SIGMA_AREA = {"read": 9.9e-3, "write": 15.3e-3}
MEAN_SHIFT = {"read": 1.1, "write": 0.7}

# margin checks in the order they are made, the one that rejects most first: kind, name,
# process and temperature; ff at 1.08 V and 125 C is the worst read point of the ranges
CHECKS = (("write", "sf", "sf", -40.0), ("read", "fs", "fs", 125.0), ("read", "ff_hot", "ff", 125.0),
          ("write", "ff", "ff", -40.0))

BATCH = 60
SWEEP_STEP = 0.002
ROLES = {"XPDL": "pd", "XPDR": "pd", "XPGL": "pg", "XPGR": "pg", "XPUL": "pu", "XPUR": "pu"}
MODELS = {"pd": "sg13_lv_nmos", "pg": "sg13_lv_nmos", "pu": "sg13_lv_pmos"}
NODES = {"XPDL": "Q QB VSS VSS", "XPDR": "QB Q VSS VSS", "XPGL": "BL WL Q VSS",
         "XPGR": "BLB WL QB VSS", "XPUL": "Q QB VDD VDD", "XPUR": "QB Q VDD VDD"}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    w_pd: float
    l_pd: float
    w_pg: float
    l_pg: float
    w_pu: float
    l_pu: float

    def of(self, role):
        return getattr(self, f"w_{role}"), getattr(self, f"l_{role}")

    def values(self):
        return tuple(vars(self).values())

    @property
    def cell_ratio(self):
        return (self.w_pd / self.l_pd) / (self.w_pg / self.l_pg)

    @property
    def active_area(self):
        """Gate and diffusion area of the six devices, in um2."""
        total = 0.0
        for role in ROLES.values():
            width, length = self.of(role)
            drain_area, _, source_area, _ = junctions(role, width)
            total += width * length + drain_area + source_area
        return total


@dataclass
class Candidate:
    sizes: Sizes
    read_current: float = math.nan
    margins: dict = field(default_factory=dict)

    def key(self):
        return (round(self.sizes.active_area, 6), -self.read_current, self.sizes.values())


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 2)


def grid():
    """Every candidate, the pull-down width set from the pass gate by each cell ratio."""
    sizes = set()
    for w_pg in PASS_WIDTHS:
        for l_pg in PASS_LENGTHS:
            for ratio in CELL_RATIOS:
                w_pd = snap_up(ratio * w_pg * PULL_DOWN_LENGTH / l_pg)
                for l_pu in PULL_UP_LENGTHS:
                    sizes.add(Sizes(w_pd, PULL_DOWN_LENGTH, w_pg, l_pg, PULL_UP_WIDTH, l_pu))
    return sorted(sizes, key=Sizes.values)


# cell netlists

def junctions(role, width):
    """Drain area and perimeter, then source area and perimeter, in um2 and um."""
    short = (width * SHORT_END, width + 2 * SHORT_END)
    long = (width * LONG_END, 2 * (width + LONG_END))
    return (long if role == "pu" else short) + short


def device_line(name, sizes, nodes=None):
    role = ROLES[name]
    width, length = sizes.of(role)
    drain_area, drain_perimeter, source_area, source_perimeter = junctions(role, width)
    return (f"{name} {nodes or NODES[name]} {MODELS[role]} w={width:g}u l={length:g}u"
            f" ad={drain_area:.4g}p pd={drain_perimeter:.4g}u as={source_area:.4g}p ps={source_perimeter:.4g}u")


def cell_text(sizes, name="sram_bitcell"):
    lines = [f".subckt {name} BL BLB WL VDD VSS"]
    lines += [device_line(device, sizes) for device in ROLES]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_side_text(sizes, name):
    """The read side of the cell, with QB held at VDD so that it cannot flip."""
    lines = [f".subckt {name} BL WL VDD VSS",
             device_line("XPDL", sizes, "Q VDD VSS VSS"),
             device_line("XPGL", sizes, "BL WL Q VSS"),
             device_line("XPUL", sizes, "Q VDD VDD VDD"),
             f".ends {name}"]
    return "\n".join(lines) + "\n"


def parametrised_cell_text(name):
    """The cell with its sizes as the parameters w_pd to l_pu, for alterparam."""
    lines = []
    for device, role in ROLES.items():
        width = f"w_{role}"
        short = (f"{{{width}*{SHORT_END:g}p}}", f"{{({width}+{2 * SHORT_END:g})*1u}}")
        long = (f"{{{width}*{LONG_END:g}p}}", f"{{2*({width}+{LONG_END:g})*1u}}")
        drain = long if role == "pu" else short
        lines.append(f"{device} {NODES[device]} {MODELS[role]} w={{{width}*1u}} l={{l_{role}*1u}}"
                     f" ad={drain[0]} pd={drain[1]} as={short[0]} ps={short[1]}")
    return "\n".join([f".subckt {name} BL BLB WL VDD VSS"] + lines + [f".ends {name}"]) + "\n"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((len(lines) + 1, line))
    return lines


def parse_length(word, where):
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)u", word, re.I)
    if not match:
        raise SizingError(f"{where}: cannot read {word!r} as a size in um")
    return float(match.group(1))


def parse_cell(path):
    """Width and length of every device of sram_bitcell in a netlist, by instance name, in um."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None

    devices = {}
    subcircuit = None
    found = 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subcircuit is not None or len(words) < 2:
                raise SizingError(f"{where}: a .subckt inside another or without a name")
            subcircuit = words[1].lower()
            found += subcircuit == "sram_bitcell"
        elif keyword == ".ends":
            if subcircuit is None:
                raise SizingError(f"{where}: .ends without .subckt")
            subcircuit = None
        elif subcircuit is None:
            raise SizingError(f"{where}: a line outside every subcircuit")
        elif subcircuit == "sram_bitcell":
            name = words[0].upper()
            if name not in ROLES:
                raise SizingError(f"{where}: unknown device {words[0]}")
            if name in devices:
                raise SizingError(f"{where}: {name} appears twice")
            if len(words) < 7 or words[5].lower() != MODELS[ROLES[name]]:
                raise SizingError(f"{where}: {name} is not a {MODELS[ROLES[name]]} instance")
            params = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals or not key or not value:
                    raise SizingError(f"{where}: cannot read {word!r}")
                params[key.lower()] = value
            if "w" not in params or "l" not in params:
                raise SizingError(f"{where}: {name} has no w or no l")
            devices[name] = (parse_length(params["w"], where), parse_length(params["l"], where))

    if subcircuit is not None:
        raise SizingError(f"{path}: the subcircuit {subcircuit} has no .ends")
    if found != 1:
        raise SizingError(f"{path} holds {found} sram_bitcell subcircuits, not one")
    missing = sorted(ROLES.keys() - devices.keys())
    if missing:
        raise SizingError(f"{path}: sram_bitcell lacks {', '.join(missing)}")
    return devices


STORAGE_NODE = re.compile(r"xcell\d+_qb?", re.I)
DRAWN_CELLS = 16


def parse_drawn(path):
    """Width and length of the drawn bitcell devices in the column's extracted netlist, by role.
    The extraction renumbers devices, so a device belongs to a cell when a storage node
    (xcellN_q or xcellN_qb) is on its drain, gate or source, and its role follows from its model
    and whether a bitline is on its drain or source."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None

    drawn = {"pd": [], "pg": [], "pu": []}
    for number, line in logical_lines(text):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm":
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5].lower()
        if not any(STORAGE_NODE.fullmatch(node) for node in (drain, gate, source)):
            continue
        where = f"{path}:{number}"
        if model == MODELS["pu"]:
            role = "pu"
        elif model == MODELS["pd"]:
            role = "pg" if {drain.lower(), source.lower()} & {"bl", "blb"} else "pd"
        else:
            raise SizingError(f"{where}: a {words[5]} on a storage node")
        params = dict(word.lower().partition("=")[::2] for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise SizingError(f"{where}: a cell device with no w or no l")
        drawn[role].append((parse_length(params["w"], where), parse_length(params["l"], where)))

    for role, devices in drawn.items():
        if len(devices) != 2 * DRAWN_CELLS:
            raise SizingError(f"{path}: {len(devices)} {role} devices on the storage nodes, "
                              f"not {2 * DRAWN_CELLS}")
    return drawn


def drawn_changes(drawn, sizes):
    """Number of the six sizes (w and l of each role) that some drawn device does not have."""
    changes = 0
    for role, devices in drawn.items():
        chosen_width, chosen_length = sizes.of(role)
        changes += any(abs(width - chosen_width) > 1e-6 for width, _ in devices)
        changes += any(abs(length - chosen_length) > 1e-6 for _, length in devices)
    return changes


def size_changes(devices, sizes):
    """Number of w and l values of the parsed cell that differ from the chosen sizes."""
    changes = 0
    for name, (width, length) in devices.items():
        chosen_width, chosen_length = sizes.of(ROLES[name])
        changes += (abs(width - chosen_width) > 1e-6) + (abs(length - chosen_length) > 1e-6)
    return changes


# simulation

def corner_header(header, process, new_process, temperature):
    """The corner's header with the MOS sections and temperature of another corner."""
    pattern = re.compile(rf"^(\.lib\s+\S+\s+)mos_{re.escape(process)}\s*$", re.M | re.I)
    text, count = pattern.subn(rf"\g<1>mos_{new_process}", header)
    if count == 0:
        raise SizingError(f"the header names no mos_{process} section")
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", text, flags=re.M | re.I)
    if count != 1:
        raise SizingError("the header has no single .temp line")
    return text


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SizingError(f"cannot start ngspice: {error.strerror}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    failure = re.search(r"^.*\b(error|aborted|no such vector|failed|singular)\b.*$", output, re.M | re.I)
    if done.returncode != 0 or failure:
        line = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise SizingError(f"ngspice run {name} failed: {line}")
    return output


def read_deck(header, candidates, supply):
    lines = ["* read current of each candidate", header, f"vdd vdd 0 {supply}", f"vwl wl 0 {supply}"]
    for index, candidate in enumerate(candidates):
        lines.append(read_side_text(candidate.sizes, f"side{index}"))
        lines += [f"vbl{index} bl{index} 0 {supply}", f"x{index} bl{index} wl vdd 0 side{index}"]
    lines += [".control", "op"]
    lines += [f"print i(vbl{index})" for index in range(len(candidates))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_printed(output):
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(i\(\w+\))\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SizingError(f"cannot read the value of {line.strip()!r}") from None
    return values


def read_currents(values, count):
    currents = []
    for index in range(count):
        name = f"i(vbl{index})"
        if name not in values:
            raise SizingError(f"the read run printed no current for candidate {index}")
        if not math.isfinite(values[name]):
            raise SizingError(f"the read current of candidate {index} is not finite")
        # the source current flows into the bitline source, so the read current is its negative
        currents.append(-values[name])
    return currents


def margin_deck(header, candidates, supply, kind):
    """Sweeps of one parametrised cell a candidate, its sizes set by alterparam."""
    first = candidates[0].sizes
    lines = [f"* {kind} sweeps, one a candidate", header,
             ".param " + " ".join(f"{name}={value:g}" for name, value in vars(first).items()),
             parametrised_cell_text("cell"), f"vdd vdd 0 {supply}"]
    if kind == "write":
        lines += ["vwl wl 0 0", "vbl bl 0 0", f"vblb blb 0 {supply}", "x1 bl blb wl vdd 0 cell",
                  f".nodeset v(x1.q)={supply} v(x1.qb)=0"]
    else:
        lines += [f"vwl wl 0 {supply}", f"vbl bl 0 {supply}", f"vblb blb 0 {supply}", "x1 bl blb wl vdd 0 cell",
                  "vforce force 0 0", "rforceq force x1.q 1e12", "rforceqb force x1.qb 1"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    sweep = f"dc {'vwl' if kind == 'write' else 'vforce'} 0 {supply} {SWEEP_STEP}"
    for index, candidate in enumerate(candidates):
        lines += [f"alterparam {name}={value:g}" for name, value in vars(candidate.sizes).items()]
        lines.append("reset")
        if kind == "write":
            lines += [sweep, "let difference = v(x1.q) - v(x1.qb)", f"wrdata {kind}{index}.dat difference"]
        else:
            lines += ["alter rforceq = 1e12", "alter rforceqb = 1", sweep, f"wrdata {kind}{index}a.dat v(x1.q)",
                      "alter rforceqb = 1e12", "alter rforceq = 1", sweep, f"wrdata {kind}{index}b.dat v(x1.qb)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, supply):
    """Sweep and swept vector from a wrdata file with vector names, the sweep from 0 to the supply."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or len(lines[0]) != 2:
        raise SizingError(f"{path} does not hold one swept vector")
    sweep, values = [], []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SizingError(f"{path}:{number} is not two numbers") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise SizingError(f"{path}:{number} is not two finite numbers")
        sweep.append(row[0])
        values.append(row[1])
    if any(second <= first for first, second in zip(sweep, sweep[1:])):
        raise SizingError(f"{path}: the sweep does not rise")
    if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - supply) > SWEEP_STEP:
        raise SizingError(f"{path}: the sweep does not run from 0 to {supply:g} V")
    Path(path).unlink()
    return sweep, values


def flip_voltage(sweep, difference):
    """Wordline voltage at which Q - QB first goes negative, or None if the cell never flips."""
    if difference[0] <= 0:
        raise SizingError("the stored 1 is lost with the wordline low")
    for index in range(1, len(sweep)):
        if difference[index] < 0:
            left, right = difference[index - 1], difference[index]
            return sweep[index - 1] + (sweep[index] - sweep[index - 1]) * left / (left - right)
    return None


def read_margin(sweep, q_of_qb, other_sweep, qb_of_q, supply):
    if sweep != other_sweep:
        raise SizingError("the two halves of a butterfly were swept on different points")
    try:
        check_span(np.array(sweep), supply, {"q(qb)": np.array(q_of_qb), "qb(q)": np.array(qb_of_q)})
        return noise_margin(np.array(sweep), np.array(q_of_qb), np.array(qb_of_q))
    except CurveError as error:
        raise SizingError(f"butterfly: {error}") from None


def margin_floor(kind, sizes):
    """Nominal margin whose mean less SIGMAS sigma under mismatch still meets the limit."""
    sigma = SIGMA_AREA[kind] / math.sqrt(sizes.active_area)
    return MARGIN_LIMITS[kind] + (SIGMAS + MEAN_SHIFT[kind]) * sigma


def margins(folder, header, process, batch):
    """Each margin check in turn, in V, on the candidates that met the checks before it."""
    for kind, corner, corner_process, temperature in CHECKS:
        if not batch:
            return
        header_there = corner_header(header, process, corner_process, temperature)
        run_ngspice(folder, f"{kind}_{corner}", margin_deck(header_there, batch, MARGIN_SUPPLY, kind))
        for index, candidate in enumerate(batch):
            if kind == "write":
                sweep, difference = read_sweep(folder / f"write{index}.dat", MARGIN_SUPPLY)
                flip = flip_voltage(sweep, difference)
                margin = -math.inf if flip is None else MARGIN_SUPPLY - flip
            else:
                sweep, q_of_qb = read_sweep(folder / f"read{index}a.dat", MARGIN_SUPPLY)
                other, qb_of_q = read_sweep(folder / f"read{index}b.dat", MARGIN_SUPPLY)
                margin = read_margin(sweep, q_of_qb, other, qb_of_q, MARGIN_SUPPLY)
            candidate.margins[f"{kind}_margin_{corner}"] = margin
        batch = [candidate for candidate in batch
                 if candidate.margins[f"{kind}_margin_{corner}"] >= margin_floor(kind, candidate.sizes)]


# choice

def margin_names():
    return [f"{kind}_margin_{corner}" for kind, corner, _, _ in CHECKS]


def meets_read(candidate):
    return candidate.read_current >= READ_CURRENT_MIN and candidate.sizes.cell_ratio >= CELL_RATIO_MIN - 1e-9


def meets_all(candidate):
    if not meets_read(candidate):
        return False
    for kind, corner, _, _ in CHECKS:
        margin = candidate.margins.get(f"{kind}_margin_{corner}")
        if margin is None or not margin >= margin_floor(kind, candidate.sizes):
            return False
    return True


def choose(candidates):
    """The smallest candidate that meets every target, or None."""
    for candidate in sorted(candidates, key=Candidate.key):
        if meets_all(candidate):
            return candidate
    return None


def search(folder, header, process, supply):
    candidates = [Candidate(sizes) for sizes in grid()]
    output = run_ngspice(folder, "read_current", read_deck(header, candidates, supply))
    for candidate, current in zip(candidates, read_currents(parse_printed(output), len(candidates))):
        candidate.read_current = current

    # margins in batches of rising area, so the first batch with a pass holds the smallest cell
    passing = sorted(filter(meets_read, candidates), key=Candidate.key)
    for start in range(0, len(passing), BATCH):
        batch = passing[start:start + BATCH]
        margins(folder, header, process, batch)
        chosen = choose(batch)
        if chosen:
            return chosen, candidates
    return None, candidates


def write_record(path, candidates):
    names = margin_names()
    lines = ["# written by scripts/sizing.py",
             ",".join(list(vars(candidates[0].sizes)) + ["active_area_um2", "cell_ratio", "read_current_ua"]
                      + [f"{name}_mv" for name in names])]
    for candidate in sorted(candidates, key=Candidate.key):
        sizes = candidate.sizes
        measured = [candidate.margins.get(name) for name in names]
        lines.append(",".join([f"{value:g}" for value in sizes.values()]
                              + [f"{sizes.active_area:.4f}", f"{sizes.cell_ratio:.3f}",
                                 f"{candidate.read_current * 1e6:.3f}"]
                              + ["" if margin is None else f"{margin * 1e3:.1f}" for margin in measured]))
    Path(path).write_text("\n".join(lines) + "\n")


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SizingError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="spice/sram_bitcell.spice", help="netlist holding sram_bitcell")
    parser.add_argument("--drawn", help="extracted netlist of the drawn column, default $SIGNOFF_NETLIST")
    arguments = parser.parse_args(argv)

    try:
        devices = parse_cell(arguments.cell)
        drawn = parse_drawn(arguments.drawn or environment("SIGNOFF_NETLIST"))
        folder = Path(environment("SIGNOFF_DIR"))
        header_path = Path(environment("SIGNOFF_HEADER"))
        try:
            header = header_path.read_text()
        except OSError as error:
            raise SizingError(f"cannot read {header_path}: {error.strerror}") from None
        process = environment("SIGNOFF_PROCESS")
        supply = float(environment("SIGNOFF_VDD"))

        chosen, candidates = search(folder, header, process, supply)
        write_record(folder / "sizing_candidates.csv", candidates)
        if chosen is None:
            raise SizingError("no candidate of the grid meets every target")
    except (SizingError, ValueError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    sizes = chosen.sizes
    for name, value in vars(sizes).items():
        print(f"{name} = {value:g}")
    print(f"read_current = {chosen.read_current * 1e6:.3f}")
    print(f"cell_ratio = {sizes.cell_ratio:.3f}")
    print(f"active_area = {sizes.active_area:.4f}")
    for name in margin_names():
        print(f"{name} = {chosen.margins[name] * 1e3:.1f}")
    for kind in MARGIN_LIMITS:
        print(f"{kind}_margin_needed = {margin_floor(kind, sizes) * 1e3:.1f}")
    print(f"size_changes = {size_changes(devices, sizes)}")
    print(f"drawn_size_changes = {drawn_changes(drawn, sizes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
