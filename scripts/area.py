#!/usr/bin/env python3
"""Device area of each block of the macro from its netlists, and the macro's area estimated from
the drawn column's density."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the kit's estimated wires, which take no device area
WIRE_MODELS = ("cparasitic", "rparasitic")
# the kit's source and drain length of a device with ng=1 and no junction area given (z1)
DEFAULT_JUNCTION_UM = 0.34
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class AreaError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    device_area: float
    instances: list


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise AreaError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError("a continuation line opens the file")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def mos_area(words):
    """Gate plus source and drain area of one kit MOS line, in um2."""
    parameters = {}
    for word in words:
        if "=" not in word:
            raise AreaError(f"'{word}' follows the model name")
        key, value = word.split("=", 1)
        parameters[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise AreaError(f"a device has no {key}")
    if parameters.get("ng", 1) != 1:
        raise AreaError("a device with ng above 1 has a junction rule that is not modelled here")
    width, length = parameters["w"] * 1e6, parameters["l"] * 1e6
    junctions = 0.0
    for key in ("as", "ad"):
        given = parameters.get(key, 0.0) * 1e12
        junctions += given if given > 0 else width * DEFAULT_JUNCTION_UM
    return (width * length + junctions) * parameters.get("m", 1)


def parse(paths):
    """Every subcircuit of the files, with its own devices' area and its instances."""
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise AreaError(f"cannot read {path}: {error.strerror}") from None
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{path}: .subckt {words[1]} opens inside {current.name}")
                current = Subcircuit(words[1].lower(), 0.0, [])
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{path}: .ends with no .subckt")
                subcircuits[current.name] = current
                current = None
            elif keyword.startswith("."):
                continue
            elif current is None:
                raise AreaError(f"{path}: '{words[0]}' stands outside a subcircuit")
            elif keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                model = positional[-1].lower()
                parameters = words[1 + len(positional):]
                try:
                    if model in MOS_MODELS:
                        current.device_area += mos_area(parameters)
                    elif model not in WIRE_MODELS:
                        current.instances.append(model)
                except AreaError as error:
                    raise AreaError(f"{path}: {words[0]}: {error}") from None
            else:
                raise AreaError(f"{path}: '{words[0]}' is no kit device or subcircuit instance")
        if current is not None:
            raise AreaError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def device_area(subcircuits, name, trail=()):
    """Device area of a subcircuit with everything below it, in um2."""
    if name not in subcircuits:
        raise AreaError(f"no .subckt {name} in the netlists")
    if name in trail:
        raise AreaError(f"{name} holds itself")
    block = subcircuits[name]
    return block.device_area + sum(device_area(subcircuits, child, trail + (name,)) for child in block.instances)


def drawn_areas(gds, cells):
    """Bounding-box area of each named cell of the layout, in um2."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise AreaError(f"no layout at {gds} (make layout)")
    layout = db.Layout()
    layout.read(str(gds))
    areas = {}
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            raise AreaError(f"{gds} has no cell {name}")
        box = cell.dbbox()
        areas[name] = box.width() * box.height()
    return areas


@dataclass
class Row:
    block: str
    count: int
    device_area: float
    area: float
    basis: str


def estimate(subcircuits, top, column, cell, array_like, column_area, periphery_area):
    """Area of each kind of block in the top cell: the drawn column as drawn, blocks of bitcells
    at the column's density, and logic at the density of the column's periphery."""
    column_devices = device_area(subcircuits, column)
    cells = subcircuits[column].instances.count(cell)
    periphery_devices = column_devices - cells * device_area(subcircuits, cell)
    if cells == 0 or periphery_devices <= 0:
        raise AreaError(f"{column} holds no {cell} and periphery to take densities from")
    array_density = column_area / column_devices
    logic_density = periphery_area / periphery_devices

    counts = {}
    for child in device_area_order(subcircuits, top):
        counts[child] = counts.get(child, 0) + 1
    rows = []
    for child, count in counts.items():
        devices = device_area(subcircuits, child)
        if child == column:
            rows.append(Row(child, count, devices, count * column_area, "drawn"))
        elif child in array_like:
            rows.append(Row(child, count, devices, count * devices * array_density, "column density"))
        else:
            rows.append(Row(child, count, devices, count * devices * logic_density, "periphery density"))
    if column not in counts:
        raise AreaError(f"{top} holds no {column}")
    ranks = {"drawn": 0, "column density": 1, "periphery density": 2}
    rows.sort(key=lambda row: (ranks[row.basis], -row.area))
    return rows, array_density, logic_density


def device_area_order(subcircuits, top):
    if top not in subcircuits:
        raise AreaError(f"no .subckt {top} in the netlists")
    return subcircuits[top].instances


def report(rows, array_density, logic_density, column_area, periphery_area):
    lines = [f"column drawn = {column_area:.1f} um2, periphery drawn = {periphery_area:.1f} um2",
             f"density: column {array_density:.2f}, periphery {logic_density:.2f} (drawn over device area)",
             "",
             "| Block | Count | Device area each (um2) | Area (um2) | Basis |",
             "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.block} | {row.count} | {row.device_area:.2f} | {row.area:.1f} | {row.basis} |")
    total = sum(row.area for row in rows)
    lines += ["", f"macro_area = {total:.0f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", help="SPICE files, default spice/*.spice")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "sram_column.gds"))
    parser.add_argument("--top", default="isasram16x16")
    parser.add_argument("--column", default="sram_column")
    parser.add_argument("--cell", default="sram_bitcell")
    parser.add_argument("--periphery", default="sram_periphery", help="the layout's cell of the column periphery")
    parser.add_argument("--array-like", action="append", default=None,
                        help="blocks of bitcells, estimated at the column's density (default sram_replica)")
    arguments = parser.parse_args(argv)
    paths = arguments.netlists or sorted((ROOT / "spice").glob("*.spice"))
    try:
        subcircuits = parse(paths)
        drawn = drawn_areas(arguments.gds, [arguments.column, arguments.periphery])
        column_area, periphery_area = drawn[arguments.column], drawn[arguments.periphery]
        rows, array_density, logic_density = estimate(
            subcircuits, arguments.top.lower(), arguments.column.lower(), arguments.cell.lower(),
            [name.lower() for name in arguments.array_like or ["sram_replica"]], column_area, periphery_area)
    except AreaError as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1
    print(report(rows, array_density, logic_density, column_area, periphery_area))
    return 0


if __name__ == "__main__":
    sys.exit(main())
