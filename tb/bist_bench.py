#!/usr/bin/env python3
"""The bist bench: the March C- controller against the real-number model in Icarus, and its reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "isasram16x16.sv"
CONTROLLER = ROOT / "rtl" / "march_c_bist.sv"

# testbench, its sources and the figure that it prints
BENCHES = [
    ("tb_march_c", [ROOT / "tb" / "tb_march_c.sv", CONTROLLER, MODEL], "failures"),
    ("tb_reset", [ROOT / "tb" / "tb_reset.sv", CONTROLLER], "reset_unknowns"),
]


class BenchError(Exception):
    pass


def count(log, name):
    """The count printed once in log as `name = N`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name} in the log, one expected")
    text = found[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{name} is not a count: {text!r}")
    return int(text)


def run(command, folder, log_name):
    done = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {done.returncode}: {output.strip()[-400:]}")
    # vvp exits with 0 after some run-time errors
    failure = re.search(r"^.*\b(ERROR|FATAL)\b.*$", output, re.M)
    if failure:
        raise BenchError(f"{Path(str(command[0])).name}: {failure.group(0).strip()}")
    return output


def characterise(folder):
    """The model's parameter file at the bench's corner, from the block decks."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("no SIGNOFF_CORNER for the characterisation")
    params = folder / f"isasram16x16_{corner}.params"
    # a file left by an earlier run must not stand in for this one
    params.unlink(missing_ok=True)
    run([sys.executable, ROOT / "model" / "characterise.py", "--params-only", "--out", folder],
        folder, "characterise.log")
    if not params.is_file():
        raise BenchError(f"the characterisation wrote no {params.name}")
    return params


def simulate(folder, name, sources, params):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources], folder, f"{name}_compile.log")
    return run(["vvp", "-n", image, f"+params={params}"], folder, f"{name}.log")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", help="an existing parameter file, in place of the characterisation")
    parser.add_argument("--out", help="folder for the logs and the parameter file, default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    out = options.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        raise BenchError("no --out and no SIGNOFF_DIR")
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if options.params:
        params = Path(options.params).resolve()
        if not params.is_file():
            raise BenchError(f"no parameter file at {params}")
    else:
        params = characterise(folder)

    figures = []
    for name, sources, figure in BENCHES:
        figures.append((figure, count(simulate(folder, name, sources, params), figure)))
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError) as error:
        print(f"bist_bench: {error}", file=sys.stderr)
        sys.exit(1)
