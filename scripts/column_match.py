#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class MatchError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MatchError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MatchError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def capacitors(path, cell):
    """Capacitors of the cell's subcircuit, or of the whole netlist when it has no subcircuit."""
    lines = logical_lines(path)
    if any(line.lower().startswith(".subckt") for _, line in lines):
        inside = False
        found = False
        body = []
        for number, line in lines:
            words = line.lower().split()
            if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
                inside = found = True
            elif words[0] == ".ends":
                inside = False
            elif inside:
                body.append((number, line))
        if not found:
            raise MatchError(f"{path} has no subcircuit {cell}")
        lines = body

    result = []
    for number, line in lines:
        if not line.lower().startswith("c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise MatchError(f"{path}:{number}: capacitor line too short: {line}")
        value = words[3]
        if "=" in value:
            key, _, value = value.partition("=")
            if key.lower() not in ("c", "cap"):
                raise MatchError(f"{path}:{number}: no value in {line}")
        result.append((words[1].lower(), words[2].lower(), parse_value(value)))
    return result


def net_capacitance(caps, net):
    """Total capacitance on a net, grounded and coupling alike."""
    name = net.lower().replace("/", "_")
    connected = [value for first, second, value in caps if first != second and name in (first, second)]
    if not connected:
        raise MatchError(f"no capacitor on net {net}")
    return sum(connected)


def mismatch_pct(first, second):
    mean = (first + second) / 2
    if mean <= 0:
        raise MatchError("the pair has no capacitance")
    return abs(first - second) / mean * 100


def column_figures(caps, args):
    figures = {}
    for figure, pair in (("bl_mismatch_pct", (args.bl, args.blb)), ("sn_mismatch_pct", (args.sn, args.snb))):
        values = [net_capacitance(caps, net) for net in pair]
        print(f"column_match: C({pair[0]}) = {values[0] * 1e15:.4f} fF, "
              f"C({pair[1]}) = {values[1] * 1e15:.4f} fF", file=sys.stderr)
        figures[figure] = mismatch_pct(*values)
    return figures


def tile_figures(path, args):
    """The bitlines of one column of the tile against each other and against the column alone."""
    alone = capacitors(path, args.cell)
    inside = capacitors(path, args.tile)
    figures = {}
    values = {}
    for net in (args.bl, args.blb):
        values[net] = (net_capacitance(inside, f"{args.instance}_{net}"), net_capacitance(alone, net))
        print(f"column_match: C({args.instance}_{net}) = {values[net][0] * 1e15:.4f} fF in {args.tile}, "
              f"C({net}) = {values[net][1] * 1e15:.4f} fF alone", file=sys.stderr)
    figures["tile_bl_mismatch_pct"] = mismatch_pct(values[args.bl][0], values[args.blb][0])
    if min(single for _, single in values.values()) <= 0:
        raise MatchError(f"a bitline of {args.cell} has no capacitance")
    figures["tile_against_column_pct"] = max(abs(tiled - single) / single * 100
                                             for tiled, single in values.values())
    return figures


def main():
    parser = argparse.ArgumentParser(description="capacitance mismatch of the bitline and sense-node pairs")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist, by default $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default="sram_column")
    parser.add_argument("--bl", default="BL")
    parser.add_argument("--blb", default="BLB")
    parser.add_argument("--sn", default="XSENSE_SN")
    parser.add_argument("--snb", default="XSENSE_SNB")
    parser.add_argument("--tile", help="subcircuit of abutted columns; the bitlines of --instance in it "
                        "are then measured against each other and against --cell alone")
    parser.add_argument("--instance", default="XCOL1", help="the column of the tile that is measured")
    parser.add_argument("--report", nargs="+", metavar="NET",
                        help="print the total capacitance of each net of --cell in fF instead")
    args = parser.parse_args()

    try:
        if not args.netlist:
            raise MatchError("no netlist given and SIGNOFF_NETLIST is not set")
        path = Path(args.netlist)
        if not path.is_file():
            raise MatchError(f"no netlist at {path}")
        if args.report:
            caps = capacitors(path, args.cell)
            figures = {f"{net.lower()}_ff": net_capacitance(caps, net) * 1e15 for net in args.report}
        elif args.tile:
            figures = tile_figures(path, args)
        else:
            figures = column_figures(capacitors(path, args.cell), args)
    except (MatchError, OSError, UnicodeDecodeError) as error:
        print(f"column_match: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
