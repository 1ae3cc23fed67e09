import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import bist_bench  # noqa: E402

def log(name):
    return (CASES / name).read_text()


def test_failures_are_read():
    assert bist_bench.count(log("bist_march_two_wrong.log"), "failures") == 2


def test_reset_unknowns_are_read():
    assert bist_bench.count(log("bist_reset_thirteen.log"), "reset_unknowns") == 13


def test_other_figure_is_not_taken():
    with pytest.raises(bist_bench.BenchError):
        bist_bench.count(log("bist_reset_thirteen.log"), "failures")


@pytest.mark.parametrize("case", ["bist_march_missing.log", "bist_march_garbled.log"])
def test_bad_log_fails(case):
    with pytest.raises(bist_bench.BenchError):
        bist_bench.count(log(case), "failures")


@pytest.mark.parametrize("reverse", [False, True])
def test_two_counts_fail_in_either_order(reverse):
    lines = log("bist_march_twice.log").splitlines()
    if reverse:
        lines.reverse()
    with pytest.raises(bist_bench.BenchError):
        bist_bench.count("\n".join(lines), "failures")


@pytest.mark.parametrize("text", ["failures = -1", "failures = 2.5", "failures =", ""])
def test_non_counts_fail(text):
    with pytest.raises(bist_bench.BenchError):
        bist_bench.count(text, "failures")


def test_error_in_output_fails(tmp_path):
    with pytest.raises(bist_bench.BenchError):
        bist_bench.run([sys.executable, "-c", "print('ERROR: no such module')"], tmp_path, "error.log")


def test_exit_status_fails(tmp_path):
    with pytest.raises(bist_bench.BenchError):
        bist_bench.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "exit.log")


def test_clean_model_passes(tmp_path, capsys):
    bist_bench.main(["--params", str(CASES / "model_known.params"), "--out", str(tmp_path)])
    assert capsys.readouterr().out.split("\n") == ["failures = 0", "reset_unknowns = 0", ""]


def test_unknown_reads_fail_every_run(tmp_path, capsys):
    # the clean run and the fourteen faults all end with a wrong verdict
    bist_bench.main(["--params", str(CASES / "model_low_swing.params"), "--out", str(tmp_path)])
    assert "failures = 15" in capsys.readouterr().out.split("\n")


def test_missing_source_fails(tmp_path, monkeypatch):
    benches = [("tb_march_c", [ROOT / "tb" / "tb_march_c.sv", tmp_path / "no_such_file.sv"], "failures")]
    monkeypatch.setattr(bist_bench, "BENCHES", benches)
    with pytest.raises(bist_bench.BenchError):
        bist_bench.main(["--params", str(CASES / "model_known.params"), "--out", str(tmp_path)])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(bist_bench.BenchError):
        bist_bench.main(["--params", str(tmp_path / "none.params"), "--out", str(tmp_path)])


def fake_characterise(root, body):
    (root / "model").mkdir()
    (root / "model" / "characterise.py").write_text(body)


WRITES_TT = """import sys
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1])
(out / "isasram16x16_tt.params").write_text("vdd_v 1.2\\n")
print("swing_model = 900.0")
"""


def test_parameter_file_of_the_corner_is_taken(tmp_path, monkeypatch):
    fake_characterise(tmp_path, WRITES_TT)
    monkeypatch.setattr(bist_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bist_bench.characterise(tmp_path) == tmp_path / "isasram16x16_tt.params"


def test_parameter_file_of_another_corner_fails(tmp_path, monkeypatch):
    fake_characterise(tmp_path, WRITES_TT)
    monkeypatch.setattr(bist_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(bist_bench.BenchError):
        bist_bench.characterise(tmp_path)


def test_stale_parameter_file_is_not_taken(tmp_path, monkeypatch):
    (tmp_path / "isasram16x16_tt.params").write_text((CASES / "model_known.params").read_text())
    fake_characterise(tmp_path, "print('swing_model = 900.0')\n")
    monkeypatch.setattr(bist_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(bist_bench.BenchError):
        bist_bench.characterise(tmp_path)


def test_failed_characterisation_fails(tmp_path, monkeypatch):
    fake_characterise(tmp_path, WRITES_TT + "raise SystemExit(1)\n")
    monkeypatch.setattr(bist_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(bist_bench.BenchError):
        bist_bench.characterise(tmp_path)


def test_characterisation_without_corner_fails(tmp_path, monkeypatch):
    fake_characterise(tmp_path, WRITES_TT)
    monkeypatch.setattr(bist_bench, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(bist_bench.BenchError):
        bist_bench.characterise(tmp_path)
