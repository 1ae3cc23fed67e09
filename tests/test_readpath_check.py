import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import readpath_check  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
FIRST_EDGE = 5e-9
NS = 1e-9
SEQUENCE = [("write", 0, 0), ("write", 15, 1), ("read", 0), ("read", 15), ("read", 0), ("write", 9, 1), ("idle",)]


class Trace:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def ramp(self, start, level, width=0.1 * NS):
        self.points += [(start, self.points[-1][1]), (start + width, level)]

    def value(self, when):
        if when <= self.points[0][0]:
            return self.points[0][1]
        for (left, first), (right, second) in zip(self.points, self.points[1:]):
            if left <= when <= right:
                return first if right == left else first + (second - first) * (when - left) / (right - left)
        return self.points[-1][1]


def make_case(path, sequence=SEQUENCE, swing=None, window=None, dip=None, precharge=None,
              wrong_q=(), stuck_cells=(), q_upset=False, no_sense=(), swap=False, drop=(),
              initial=None, restore=None, residual=None, early_isolation=()):
    """Write a waveform file of an ideal read path running the sequence; per-access lists set the
    figures. initial gives the bit a row holds at the start, restore the lower sense node over VDD
    as the isolation turns on after each read, and residual the signed split BL - BLB as the
    wordline of each access rises."""
    count = len(sequence)
    swing = swing or [0.15] * count
    window = window or [1.5 * NS] * count
    dip = dip or [0.0] * count
    precharge = precharge or [2.2 * NS] * count
    restore = restore or [1.0] * count
    residual = residual or [0.0] * count
    initial = initial or {}
    edges = [FIRST_EDGE + index * PERIOD for index in range(count + 1)]
    end = edges[-1] + 2 * NS

    def pins(op):
        row = op[1] if len(op) > 1 else 0
        bits = {"cs": op[0] != "idle", "we": op[0] == "write", "d": op[0] == "write" and op[2]}
        bits |= {f"a{bit}": row >> bit & 1 for bit in range(4)}
        return {name: VDD * bool(value) for name, value in bits.items()}

    traces = {name: Trace(level) for name, level in pins(sequence[0]).items()}
    traces |= {name: Trace(0.0) for name in ("clk", "lat", "pch_b", "sae", "wen", "q", "iso")}
    traces |= {name: Trace(VDD) for name in ("bl", "blb", "sn", "snb")}
    rows = {op[1] for op in sequence if len(op) > 1}
    traces |= {f"wl_row{row}": Trace(0.0) for row in rows}
    traces |= {f"q_row{row}": Trace(VDD * initial.get(row, 0)) for row in rows}
    traces |= {f"qb_row{row}": Trace(VDD * (1 - initial.get(row, 0))) for row in rows}
    stored = dict(initial)

    for index, op in enumerate(sequence):
        start = edges[index]
        traces["clk"].ramp(start - 0.05 * NS, VDD)
        traces["clk"].ramp(start + PERIOD / 2, 0.0)
        if index + 1 < count:
            for name, level in pins(sequence[index + 1]).items():
                traces[name].ramp(start + 1 * NS, level)
        if op[0] == "idle":
            continue
        row, kind = op[1], op[0]
        traces["lat"].ramp(start + 0.05 * NS, VDD)
        traces["lat"].ramp(start + 3 * NS, 0.0)
        traces["sae"].ramp(start + 0.05 * NS, 0.0)
        traces["pch_b"].ramp(start + 0.15 * NS, VDD)
        wordline = traces[f"wl_row{row}"]
        wordline.ramp(start + 0.5 * NS, VDD)
        wordline.ramp(start + 0.5 * NS + window[index], 0.0)
        if dip[index]:
            line = traces["bl"]
            line.ramp(start + 0.2 * NS, VDD - dip[index])
            line.ramp(start + 0.3 * NS, VDD)
        if residual[index]:
            line = traces["bl" if residual[index] < 0 else "blb"]
            line.ramp(start + 0.35 * NS, VDD - abs(residual[index]))
            line.ramp(start + 0.55 * NS, VDD, 0.04 * NS)
        closing = start + precharge[index]
        traces["pch_b"].ramp(closing - 0.05 * NS, 0.0)

        if kind == "write":
            bit = op[2]
            traces["wen"].ramp(start + 0.4 * NS, VDD)
            driven = traces["blb" if bit else "bl"]
            driven.ramp(start + 0.45 * NS, 0.0)
            driven.ramp(closing, VDD, 0.2 * NS)
            traces["wen"].ramp(closing - 0.1 * NS, 0.0)
            if row not in stuck_cells:
                traces[f"q_row{row}"].ramp(start + 0.6 * NS, VDD * bit)
                traces[f"qb_row{row}"].ramp(start + 0.6 * NS, VDD * (1 - bit))
            if q_upset:
                traces["q"].ramp(start + 1 * NS, VDD - traces["q"].points[-1][1])
            stored[row] = bit
            continue

        bit = stored[row]
        sensed = start + 1.8 * NS
        if index not in no_sense:
            traces["sae"].ramp(sensed - 0.05 * NS, VDD)
        falling = traces["bl" if bit == 0 else "blb"]
        slope = swing[index] / (sensed - (start + 0.6 * NS))
        falling.ramp(start + 0.6 * NS, VDD - slope * (closing - start - 0.6 * NS), closing - start - 0.6 * NS)
        falling.ramp(closing, VDD, 0.2 * NS)
        shown = 1 - bit if index in wrong_q else bit
        traces["q"].ramp(sensed + 0.1 * NS, VDD * shown)

        # isolation off from SAE to the next edge's clear, the low sense node restored there
        after = edges[index + 1]
        isolation_on = after + (-0.6 if index in early_isolation else 0.3) * NS
        traces["iso"].ramp(sensed - 0.05 * NS, VDD)
        traces["iso"].ramp(isolation_on - 0.05 * NS, 0.0)
        node = traces["snb" if bit else "sn"]
        node.ramp(sensed, 0.0)
        node.ramp(isolation_on - 0.2 * NS, VDD * restore[index], 0.2 * NS)
        node.ramp(isolation_on + 0.1 * NS, VDD)

    times = sorted({0.0, end} | {when for trace in traces.values() for when, _ in trace.points})
    names = ["vdd", *traces]
    if swap:
        traces["bl"], traces["blb"] = traces["blb"], traces["bl"]
    names = [name for name in names if name not in drop]
    lines = ["time " + " ".join(names)]
    for when in times:
        values = [VDD if name == "vdd" else traces[name].value(when) for name in names]
        lines.append(" ".join(f"{value:.9e}" for value in [when, *values]))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    return readpath_check.readpath(readpath_check.load(path))


def test_known_figures(tmp_path):
    result = figures(make_case(tmp_path / "waves.txt"))
    assert result["sense_restore"] == pytest.approx(1.0, abs=1e-6)
    assert result["bitline_residual"] == pytest.approx(0, abs=0.01)
    assert result["dv_sae"] == pytest.approx(150, abs=0.01)
    assert result["sense_errors"] == 0
    # sae 90% at 1.84 ns, precharge on at 2.2 ns
    assert result["sae_to_pch"] == pytest.approx(360, abs=0.5)
    # sae clears at 0.1 ns and precharge releases at 0.2 ns after the next edge
    assert result["sae_clear_to_pch"] == pytest.approx(100, abs=0.5)
    assert result["bl_dip"] == pytest.approx(0, abs=0.01)
    # wordline above 0.95 V from 0.5792 to 2.0208 ns, bitline below 0.12 V from 0.54 to 2.22 ns
    assert result["write_window"] == pytest.approx(1441.67, abs=0.5)


def test_half_swing_is_half(tmp_path):
    result = figures(make_case(tmp_path / "waves.txt", swing=[0.075] * len(SEQUENCE)))
    assert result["dv_sae"] == pytest.approx(75, abs=0.01)


def test_swapped_bitlines_turn_negative(tmp_path):
    result = figures(make_case(tmp_path / "waves.txt", swap=True))
    assert result["dv_sae"] == pytest.approx(-150, abs=0.01)


@pytest.mark.parametrize("order", [(0.12, 0.09, 0.2), (0.2, 0.09, 0.12), (0.09, 0.2, 0.12)])
def test_smallest_swing_in_any_order(tmp_path, order):
    swing = [0.15, 0.15, *order, 0.15, 0.15]
    assert figures(make_case(tmp_path / "waves.txt", swing=swing))["dv_sae"] == pytest.approx(90, abs=0.01)


@pytest.mark.parametrize("widths", [(1.5, 1.2, 1.8), (1.8, 1.5, 1.2)])
def test_smallest_write_window_in_either_order(tmp_path, widths):
    window = [widths[0] * NS, widths[1] * NS, 1.5 * NS, 1.5 * NS, 1.5 * NS, widths[2] * NS, 1.5 * NS]
    result = figures(make_case(tmp_path / "waves.txt", window=window))
    assert result["write_window"] == pytest.approx(1141.67, abs=0.5)


@pytest.mark.parametrize("dips", [(0.03, 0.08), (0.08, 0.03)])
def test_largest_dip_in_either_order(tmp_path, dips):
    dip = [0.0, dips[0], 0.0, dips[1], 0.0, 0.0, 0.0]
    assert figures(make_case(tmp_path / "waves.txt", dip=dip))["bl_dip"] == pytest.approx(80, abs=0.01)


@pytest.mark.parametrize("closing", [(2.1, 2.4), (2.4, 2.1)])
def test_earliest_precharge_in_either_order(tmp_path, closing):
    precharge = [2.2 * NS, 2.2 * NS, closing[0] * NS, 2.2 * NS, closing[1] * NS, 2.2 * NS, 2.2 * NS]
    assert figures(make_case(tmp_path / "waves.txt", precharge=precharge))["sae_to_pch"] == pytest.approx(260, abs=0.5)


def test_wrong_output_counts(tmp_path):
    assert figures(make_case(tmp_path / "waves.txt", wrong_q={3}))["sense_errors"] == 1


def test_unflipped_cell_counts(tmp_path):
    result = figures(make_case(tmp_path / "waves.txt", stuck_cells={9}))
    assert result["sense_errors"] == 1


def test_output_upset_by_write_counts(tmp_path):
    assert figures(make_case(tmp_path / "waves.txt", q_upset=True))["sense_errors"] == 1


# the bench's own order: a write, reads of a 0 and a 1 from rows set by initial conditions, and
# a write to a third row
DECK_SEQUENCE = [("write", 15, 1), ("read", 0), ("read", 15), ("write", 9, 0), ("idle",)]
DECK_INITIAL = {0: 0, 15: 0, 9: 1}


def test_reads_of_rows_set_at_the_start(tmp_path):
    result = figures(make_case(tmp_path / "waves.txt", DECK_SEQUENCE, initial=DECK_INITIAL))
    assert result["sense_errors"] == 0
    assert result["dv_sae"] == pytest.approx(150, abs=0.01)


def test_row_read_against_its_start_value(tmp_path):
    # Q shows the 1 that row 0 held, but the file's cell of row 0 starts at 0
    path = make_case(tmp_path / "waves.txt", DECK_SEQUENCE, initial={0: 1, 15: 0, 9: 1})
    lines = path.read_text().splitlines()
    names = lines[0].split()
    flipped = [names.index("q_row0"), names.index("qb_row0")]
    rows = []
    for line in lines[1:]:
        fields = line.split()
        for where in flipped:
            fields[where] = f"{VDD - float(fields[where]):.9e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    result = figures(path)
    assert result["sense_errors"] == 1
    assert result["dv_sae"] == pytest.approx(-150, abs=0.01)


def test_sense_restore_known(tmp_path):
    restore = [1.0, 0.85, 1.0, 1.0, 1.0]
    result = figures(make_case(tmp_path / "waves.txt", DECK_SEQUENCE, initial=DECK_INITIAL, restore=restore))
    assert result["sense_restore"] == pytest.approx(0.85, abs=1e-3)


@pytest.mark.parametrize("levels", [(0.45, 0.92), (0.92, 0.45)])
def test_lower_sense_node_in_either_order(tmp_path, levels):
    # the read of a 0 leaves SN low, the read of a 1 leaves SNB low
    restore = [1.0, levels[0], levels[1], 1.0, 1.0]
    result = figures(make_case(tmp_path / "waves.txt", DECK_SEQUENCE, initial=DECK_INITIAL, restore=restore))
    assert result["sense_restore"] == pytest.approx(0.45, abs=1e-3)


def test_isolation_on_before_the_edge_fails(tmp_path):
    with pytest.raises(readpath_check.MeasureError, match="before the next clock edge"):
        figures(make_case(tmp_path / "waves.txt", DECK_SEQUENCE, initial=DECK_INITIAL, early_isolation={1}))


def test_bitline_residual_known(tmp_path):
    residual = [0.0, 0.0, -0.03, 0.0, 0.0]
    result = figures(make_case(tmp_path / "waves.txt", DECK_SEQUENCE, initial=DECK_INITIAL, residual=residual))
    assert result["bitline_residual"] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
def test_bitline_residual_is_a_magnitude(tmp_path, signs):
    # reads 3 and 5 of the default order follow reads of the opposite value
    residual = [0.0, 0.0, 0.0, signs[0] * 0.012, 0.0, 0.0, 0.0]
    first = figures(make_case(tmp_path / "first.txt", residual=residual))["bitline_residual"]
    residual = [0.0, 0.0, 0.0, 0.0, signs[1] * 0.025, 0.0, 0.0]
    second = figures(make_case(tmp_path / "second.txt", residual=residual))["bitline_residual"]
    assert first == pytest.approx(12, abs=0.5)
    assert second == pytest.approx(25, abs=0.5)


@pytest.mark.parametrize("values", [(0.012, 0.025), (0.025, 0.012)])
def test_largest_residual_in_either_order(tmp_path, values):
    residual = [0.0, 0.0, 0.0, -values[0], values[1], 0.0, 0.0]
    assert figures(make_case(tmp_path / "waves.txt", residual=residual))["bitline_residual"] == pytest.approx(25, abs=0.5)


def test_residual_after_a_write_not_counted(tmp_path):
    # the first read follows a write, so its split is no residual of a read
    residual = [0.0, 0.0, 0.05, 0.0, 0.0, 0.0, 0.0]
    assert figures(make_case(tmp_path / "waves.txt", residual=residual))["bitline_residual"] == pytest.approx(0, abs=0.01)


def test_no_read_after_an_opposite_read_fails(tmp_path):
    sequence = [("write", 15, 1), ("read", 0), ("write", 9, 0), ("idle",)]
    with pytest.raises(readpath_check.MeasureError, match="opposite value"):
        figures(make_case(tmp_path / "waves.txt", sequence, initial=DECK_INITIAL))


def run_script(*arguments, directory=None):
    environment = {"PATH": "/usr/bin:/bin"} | ({"SIGNOFF_DIR": str(directory)} if directory else {})
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "readpath_check.py"), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def test_script_prints_figures(tmp_path):
    make_case(tmp_path / readpath_check.WAVES)
    done = run_script(directory=tmp_path)
    assert done.returncode == 0
    assert "dv_sae = 150" in done.stdout
    assert "sense_errors = 0" in done.stdout


def test_missing_sense_enable_fails(tmp_path):
    done = run_script(make_case(tmp_path / "waves.txt", no_sense={4}))
    assert done.returncode != 0
    assert "sae" in done.stderr
    assert "dv_sae" not in done.stdout


def test_missing_cell_vector_fails(tmp_path):
    assert run_script(make_case(tmp_path / "waves.txt", drop={"q_row9"})).returncode != 0


@pytest.mark.parametrize("name", ["iso", "sn", "snb"])
def test_missing_sense_vector_fails(tmp_path, name):
    done = run_script(make_case(tmp_path / "waves.txt", drop={name}))
    assert done.returncode != 0
    assert name in done.stderr


def test_missing_file_fails(tmp_path):
    assert run_script(directory=tmp_path).returncode != 0
    assert run_script(tmp_path / "absent.txt").returncode != 0


@pytest.mark.parametrize("name", ["readpath_empty.txt", "readpath_garbled.txt", "readpath_short_row.txt"])
def test_bad_files_fail(name):
    done = run_script(CASES / name)
    assert done.returncode != 0
    assert done.stdout == ""
