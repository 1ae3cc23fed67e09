import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sizing.py"
sys.path.insert(0, str(ROOT / "scripts"))

import sizing  # noqa: E402
from sizing import Candidate, Sizes, SizingError  # noqa: E402

FIRST_CUT = Sizes(0.9, 0.13, 0.3, 0.3, 0.2, 0.5)


# cell files
def test_parse_known_cell():
    devices = sizing.parse_cell(CASES / "sizing_cell.spice")
    assert devices == {"XPDL": (0.9, 0.13), "XPDR": (0.9, 0.13), "XPGL": (0.3, 0.3),
                       "XPGR": (0.3, 0.3), "XPUL": (0.2, 0.5), "XPUR": (0.2, 0.5)}


def test_parse_cell_among_other_subcircuits():
    devices = sizing.parse_cell(CASES / "sizing_netlist.spice")
    assert devices["XPDL"] == (0.75, 0.13)
    assert devices["XPGR"] == (0.25, 0.14)
    assert devices["XPUR"] == (0.15, 0.35)


@pytest.mark.parametrize("case", ["garbled", "missing", "swapped_model", "no_ends", "absent"])
def test_bad_cell_fails(case):
    with pytest.raises(SizingError):
        sizing.parse_cell(CASES / f"sizing_cell_{case}.spice")


def test_size_changes_counts_each_value():
    devices = sizing.parse_cell(CASES / "sizing_netlist.spice")
    chosen = Sizes(0.75, 0.13, 0.25, 0.13, 0.15, 0.35)
    # only the length of XPGR differs
    assert sizing.size_changes(devices, chosen) == 1
    # the pull-up length of both pull-ups, and XPGR's length
    assert sizing.size_changes(devices, Sizes(0.75, 0.13, 0.25, 0.13, 0.15, 0.4)) == 3
    assert sizing.size_changes(sizing.parse_cell(CASES / "sizing_cell.spice"), FIRST_CUT) == 0


# drawn cells, in the form of the column's extraction: renumbered devices, drains and sources in
# either order, the cells among other devices and capacitors
CHOSEN = Sizes(0.84, 0.13, 0.3, 0.14, 0.15, 0.25)


def drawn_text(sizes=CHOSEN, cells=16, odd=None):
    lines = [".subckt sram_column WL0 PCH_B VDD VSS", "X900 VDD PCH_B bl VDD sg13_lv_pmos w=0.6u l=0.13u"]
    for cell in range(cells):
        q, qb = f"xcell{cell}_q", f"xcell{cell}_qb"
        devices = [("pd", qb, q, "VSS"), ("pd", "VSS", qb, q), ("pg", "bl", f"WL{cell}", q),
                   ("pg", qb, f"WL{cell}", "blb"), ("pu", q, qb, "VDD"), ("pu", "VDD", q, qb)]
        for index, (role, drain, gate, source) in enumerate(devices):
            width, length = sizes.of(role)
            if odd and odd[0] == cell and odd[1] == role:
                width, length = odd[2], odd[3]
            model = "sg13_lv_pmos" if role == "pu" else "sg13_lv_nmos"
            bulk = "VDD" if role == "pu" else "VSS"
            lines.append(f"X{6 * cell + index} {drain} {gate} {source} {bulk} {model} ad=57f pd=0.68u "
                         f"w={width:g}u l={length:g}u pre_layout=0")
    lines += ["C0 bl VSS 9.7e-15", "C1 xcell0_q VSS 1e-16", ".ends sram_column"]
    return "\n".join(lines) + "\n"


def test_parse_drawn_cells(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(drawn_text())
    drawn = sizing.parse_drawn(path)
    assert {role: len(devices) for role, devices in drawn.items()} == {"pd": 32, "pg": 32, "pu": 32}
    assert set(drawn["pg"]) == {(0.3, 0.14)}
    assert set(drawn["pu"]) == {(0.15, 0.25)}
    assert sizing.drawn_changes(drawn, CHOSEN) == 0
    assert sizing.drawn_changes(drawn, Sizes(0.84, 0.13, 0.3, 0.13, 0.15, 0.3)) == 2


@pytest.mark.parametrize("odd, changes", [((9, "pg", 0.3, 0.3), 1), ((0, "pd", 0.9, 0.14), 2),
                                          ((15, "pu", 0.2, 0.25), 1)])
def test_one_drawn_cell_differs(tmp_path, odd, changes):
    path = tmp_path / "column.spice"
    path.write_text(drawn_text(odd=odd))
    assert sizing.drawn_changes(sizing.parse_drawn(path), CHOSEN) == changes


@pytest.mark.parametrize("text", [drawn_text(cells=15), drawn_text().replace("w=0.15u l=0.25u", "l=0.25u"),
                                  drawn_text().replace("X5 VDD", "X5 VDD xcell0_q xcell0_qb VDD nfet ", 1), ""])
def test_bad_drawn_netlist_fails(tmp_path, text):
    path = tmp_path / "column.spice"
    path.write_text(text)
    with pytest.raises(SizingError):
        sizing.parse_drawn(path)
    with pytest.raises(SizingError):
        sizing.parse_drawn(tmp_path / "absent.spice")


def test_written_cell_follows_the_junction_rule():
    written = sizing.cell_text(FIRST_CUT).splitlines()
    known = [line for line in (CASES / "sizing_cell.spice").read_text().splitlines() if line.startswith("XP")]
    assert written[1:3] == known[0:2]
    assert written[3] == known[2]
    assert written[5:7] == known[4:6]


def test_written_cell_parses_back(tmp_path):
    sizes = Sizes(0.38, 0.13, 0.15, 0.14, 0.15, 0.25)
    path = tmp_path / "cell.spice"
    path.write_text(sizing.cell_text(sizes))
    assert sizing.size_changes(sizing.parse_cell(path), sizes) == 0


def test_parametrised_cell_has_the_same_junctions():
    text = sizing.parametrised_cell_text("cell")
    values = vars(FIRST_CUT)
    numeric = sizing.cell_text(FIRST_CUT, "cell").splitlines()
    for line, reference in zip(text.splitlines()[1:7], numeric[1:7]):
        for word, expected in zip(line.split()[6:], reference.split()[6:]):
            expression = re.sub(r"(\d)[up]\b", r"\1", word.split("=", 1)[1].strip("{}"))
            number = float(expected.split("=", 1)[1].rstrip("up"))
            assert eval(expression, {}, dict(values)) == pytest.approx(number, rel=1e-3)


# geometry
def test_area_and_ratio_of_the_first_cut():
    assert FIRST_CUT.active_area == pytest.approx(1.738, abs=1e-6)
    assert FIRST_CUT.cell_ratio == pytest.approx((0.9 / 0.13) / (0.3 / 0.3), rel=1e-9)


def test_grid_is_bounded_and_on_the_grid():
    sizes = sizing.grid()
    assert 100 < len(sizes) < 1000
    for size in sizes:
        for value in size.values():
            assert abs(value / 0.01 - round(value / 0.01)) < 1e-6
        assert 2.5 - 1e-9 <= size.cell_ratio <= 3.2
        assert size.w_pu == 0.15


def test_margin_floor():
    unit = Sizes(1.0, 1.0, 1.0, 1.0, 1.0, 1.0)
    area = unit.active_area
    expected = 0.120 + (4.5 + sizing.MEAN_SHIFT["read"]) * sizing.SIGMA_AREA["read"] / math.sqrt(area)
    assert sizing.margin_floor("read", unit) == pytest.approx(expected)
    # a cell four times the area has half the sigma
    big = Sizes(4.0, 1.0, 4.0, 1.0, 4.0, 1.0)
    assert big.active_area == pytest.approx(4 * area, rel=0.05)


# choice on a known table
def load_table(rows=None):
    with open(CASES / "sizing_candidates.csv") as handle:
        table = list(csv.DictReader(handle))
    candidates = []
    for row in rows if rows is not None else table:
        sizes = Sizes(*(float(row[name]) for name in ("w_pd", "l_pd", "w_pg", "l_pg", "w_pu", "l_pu")))
        candidate = Candidate(sizes, read_current=float(row["read_current_ua"]) * 1e-6)
        for name in sizing.margin_names():
            candidate.margins[name] = float(row[f"{name}_mv"]) * 1e-3
        candidates.append(candidate)
    return candidates


def test_choice_on_known_table():
    chosen = sizing.choose(load_table())
    assert chosen.sizes == Sizes(0.75, 0.13, 0.25, 0.13, 0.15, 0.35)


def test_choice_does_not_follow_order():
    assert sizing.choose(load_table()[::-1]).sizes == Sizes(0.75, 0.13, 0.25, 0.13, 0.15, 0.35)


@pytest.mark.parametrize("name", sizing.margin_names())
def test_smaller_cell_missing_one_margin_is_passed_over(name):
    table = load_table()
    table[3].margins[name] = 0.1
    assert sizing.choose(table).sizes == Sizes(0.9, 0.13, 0.3, 0.13, 0.15, 0.3)


def test_low_read_current_is_refused():
    candidate = load_table()[-1]
    assert candidate.read_current < sizing.READ_CURRENT_MIN
    assert not sizing.meets_read(candidate)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_of_two_passing_cells_in_both_orders(order):
    small = Candidate(Sizes(0.75, 0.13, 0.25, 0.13, 0.15, 0.35), 42e-6,
                      {"read_margin_fs": 0.2, "read_margin_ff_hot": 0.2, "write_margin_sf": 0.4, "write_margin_ff": 0.4})
    large = Candidate(Sizes(0.9, 0.13, 0.3, 0.13, 0.15, 0.35), 49e-6,
                      {"read_margin_fs": 0.2, "read_margin_ff_hot": 0.2, "write_margin_sf": 0.4, "write_margin_ff": 0.4})
    pair = [small, large]
    assert sizing.choose([pair[index] for index in order]) is small


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_areas_take_the_larger_read_current(order):
    margins = {"read_margin_fs": 0.2, "read_margin_ff_hot": 0.2, "write_margin_sf": 0.4, "write_margin_ff": 0.4}
    sizes = Sizes(0.75, 0.13, 0.25, 0.13, 0.15, 0.35)
    weak = Candidate(sizes, 40e-6, dict(margins))
    strong = Candidate(sizes, 45e-6, dict(margins))
    pair = [weak, strong]
    assert sizing.choose([pair[index] for index in order]) is strong


def test_no_passing_cell_gives_none():
    table = load_table()
    for candidate in table:
        candidate.margins["read_margin_fs"] = 0.1
    assert sizing.choose(table) is None


# simulation results
def test_flip_voltage_known_crossing():
    sweep = [0.001 * step for step in range(1081)]
    difference = [1.0 if value < 0.7 else -1.0 for value in sweep]
    difference[700] = 0.5
    difference[701] = -0.5
    assert sizing.flip_voltage(sweep, difference) == pytest.approx(0.7005, abs=1e-9)


def test_flip_voltage_never_flips_and_lost_state():
    sweep = [0.0, 0.5, 1.0]
    assert sizing.flip_voltage(sweep, [1.0, 0.8, 0.2]) is None
    with pytest.raises(SizingError):
        sizing.flip_voltage(sweep, [-1.0, -1.0, -1.0])


def test_read_current_sign_and_missing_value():
    values = sizing.parse_printed("i(vbl0) = -4.2e-05\ni(vbl1) = -3.0e-05\n")
    assert sizing.read_currents(values, 2) == pytest.approx([42e-6, 30e-6])
    with pytest.raises(SizingError):
        sizing.read_currents(values, 3)
    with pytest.raises(SizingError):
        sizing.parse_printed("i(vbl0) = nonsense\n")


def test_read_margin_of_a_known_butterfly():
    rows = [line.split() for line in (CASES / "butterfly_symmetric_gain2.dat").read_text().splitlines()[1:]]
    sweep = [float(row[0]) for row in rows]
    margin = sizing.read_margin(sweep, [float(row[1]) for row in rows], sweep, [float(row[2]) for row in rows], 1.0)
    assert margin == pytest.approx(0.25, abs=1e-3)


def test_sweep_file(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("v-sweep difference\n0 1.0\n0.5 0.5\n1.0 -1.0\n")
    assert sizing.read_sweep(path, 1.0) == ([0.0, 0.5, 1.0], [1.0, 0.5, -1.0])
    path.write_text("v-sweep difference\n0 1.0\n0.5 x\n1.0 -1.0\n")
    with pytest.raises(SizingError):
        sizing.read_sweep(path, 1.0)
    path.write_text("v-sweep difference\n0 1.0\n0.25 0.5\n0.5 -1.0\n")
    with pytest.raises(SizingError):
        sizing.read_sweep(path, 1.0)


def test_corner_header():
    header = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.temp 125\n.param vdd=1.08\n"
    text = sizing.corner_header(header, "ss", "sf", -40)
    assert text.count("mos_sf") == 2 and "mos_ss" not in text
    assert ".temp -40\n" in text
    with pytest.raises(SizingError):
        sizing.corner_header(header, "tt", "sf", -40)
    with pytest.raises(SizingError):
        sizing.corner_header(header.replace(".temp 125\n", ""), "ss", "sf", -40)


# the command
def run_command(tmp_path, ngspice_body, netlist=None, drop=None):
    if netlist is None:
        netlist = tmp_path / "column.spice"
        netlist.write_text(drawn_text())
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_body + "\n")
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.temp 125\n")
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08"}
    if drop:
        del environment[drop]
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=environment)


def test_failed_simulation_fails(tmp_path):
    done = run_command(tmp_path, "exit 1")
    assert done.returncode != 0
    assert done.stdout == ""


def test_simulation_without_results_fails(tmp_path):
    done = run_command(tmp_path, "echo 'i(vbl0) = -3e-05'")
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_environment_fails(tmp_path):
    done = run_command(tmp_path, "exit 0", drop="SIGNOFF_HEADER")
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_netlist_fails(tmp_path):
    done = run_command(tmp_path, "exit 0", netlist=CASES / "sizing_cell_garbled.spice")
    assert done.returncode != 0
    assert done.stdout == ""
