import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "area_known.spice"

# cellx: 1 x 0.5 + 0.2 + 0.3, then 0.5 x 0.2 + twice 0.5 x 0.34 by the kit's junction rule
CELL = 1.0 + 0.44
COLUMN = 2 * CELL + 2.0
LOGIC = 3.0 + 2 * 3.0


def layout(path, cells):
    """A layout whose cells are boxes of the given width and height in um."""
    drawing = db.Layout()
    drawing.dbu = 0.001
    layer = drawing.layer(1, 0)
    for name, (width, height) in cells.items():
        drawing.create_cell(name).shapes(layer).insert(db.DBox(0, 0, width, height))
    drawing.write(str(path))
    return path


def test_device_areas():
    subcircuits = area.parse([KNOWN])
    assert area.device_area(subcircuits, "cellx") == pytest.approx(CELL)
    assert area.device_area(subcircuits, "colx") == pytest.approx(COLUMN)
    assert area.device_area(subcircuits, "logicx") == pytest.approx(LOGIC)
    assert area.device_area(subcircuits, "topx") == pytest.approx(2 * COLUMN + 3 * LOGIC + CELL)


def test_estimate_takes_each_density():
    subcircuits = area.parse([KNOWN])
    rows, array_density, logic_density = area.estimate(subcircuits, "topx", "colx", "cellx", ["repx"], 20.0, 6.0)
    assert array_density == pytest.approx(20.0 / COLUMN)
    assert logic_density == pytest.approx(6.0 / 2.0)
    table = {row.block: row for row in rows}
    assert (table["colx"].count, table["colx"].area) == (2, pytest.approx(40.0))
    assert (table["logicx"].count, table["logicx"].area) == (3, pytest.approx(3 * LOGIC * 3.0))
    assert table["repx"].area == pytest.approx(CELL * 20.0 / COLUMN)
    assert [row.block for row in rows] == ["colx", "repx", "logicx"]


def test_whole_run_from_a_layout(tmp_path, capsys):
    gds = layout(tmp_path / "known.gds", {"colx": (4.0, 5.0), "perix": (3.0, 2.0)})
    code = area.main([str(KNOWN), "--gds", str(gds), "--top", "topx", "--column", "colx", "--cell", "cellx",
                      "--periphery", "perix", "--array-like", "repx"])
    assert code == 0
    total = 40.0 + 3 * LOGIC * 3.0 + CELL * 20.0 / COLUMN
    assert capsys.readouterr().out.splitlines()[-1] == f"macro_area = {total:.0f}"


@pytest.mark.parametrize("name, reason", [("area_garbled.spice", "not a number"),
                                          ("area_missing_block.spice", "no .subckt logicz"),
                                          ("area_fingers.spice", "ng above 1"),
                                          ("area_ideal_capacitor.spice", "no kit device"),
                                          ("area_no_ends.spice", "has no .ends"),
                                          ("area_missing.spice", "cannot read")])
def test_bad_netlist_fails(name, reason, tmp_path, capsys):
    gds = layout(tmp_path / "known.gds", {"colx": (4.0, 5.0), "perix": (3.0, 2.0)})
    code = area.main([str(CASES / name), "--gds", str(gds), "--top", "topx", "--column", "colx",
                      "--cell", "cellx", "--periphery", "perix", "--array-like", "repx"])
    assert code == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err


@pytest.mark.parametrize("cells", [{"colx": (4.0, 5.0)}, None])
def test_missing_layout_or_cell_fails(cells, tmp_path, capsys):
    gds = layout(tmp_path / "part.gds", cells) if cells else tmp_path / "absent.gds"
    code = area.main([str(KNOWN), "--gds", str(gds), "--top", "topx", "--column", "colx", "--cell", "cellx",
                      "--periphery", "perix", "--array-like", "repx"])
    assert code == 1
    assert capsys.readouterr().out == ""
