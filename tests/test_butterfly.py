import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "butterfly.py"
CASES = ROOT / "tests" / "cases"


def run(case, figure="read_snm", vdd="1", folder=None):
    command = [sys.executable, str(SCRIPT), figure, "--vdd", vdd]
    if case is not None:
        command += ["--file", str(CASES / f"butterfly_{case}.dat")]
    return subprocess.run(command, capture_output=True, text=True, cwd=folder or ROOT)


def figure_of(done, name):
    assert done.returncode == 0, done.stderr
    printed, value = done.stdout.strip().split(" = ")
    assert printed == name
    return float(value)


# ideal curves, squares worked out by hand
def test_symmetric_gain_of_two():
    # both inverters fall from 1 to 0 between 0.25 and 0.75 V, so each eye holds a 250 mV square
    assert figure_of(run("symmetric_gain2"), "read_snm") == pytest.approx(250, abs=1)


def test_hold_figure_name():
    assert figure_of(run("symmetric_gain2", "hold_snm"), "hold_snm") == pytest.approx(250, abs=1)


def test_smaller_eye_upper_left():
    # step at 0.4 V against the gain-2 curve: 300 mV upper left, 367 mV lower right
    assert figure_of(run("step_low"), "read_snm") == pytest.approx(300, abs=2)


def test_smaller_eye_lower_right():
    # step at 0.6 V: 367 mV upper left, 300 mV lower right
    assert figure_of(run("step_high"), "read_snm") == pytest.approx(300, abs=2)


def test_swapped_axes():
    # the same butterfly mirrored about the diagonal, and without a header
    assert figure_of(run("step_low_swapped"), "read_snm") == pytest.approx(300, abs=2)


def test_supply_scaling():
    # the sweep must reach the stated supply
    assert run("symmetric_gain2", vdd="2").returncode != 0


# inputs that must fail
@pytest.mark.parametrize("case", ["garbled", "empty", "half_sweep", "absent"])
def test_bad_input_fails(case):
    done = run(case)
    assert done.returncode != 0
    assert done.stdout == ""


def test_no_file_in_run_folder(tmp_path):
    done = run(None, folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_no_supply_fails():
    done = subprocess.run([sys.executable, str(SCRIPT), "read_snm", "--file", str(CASES / "butterfly_step_low.dat")],
                          capture_output=True, text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
