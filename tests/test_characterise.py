import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise as ch  # noqa: E402

CASES = ROOT / "tests" / "cases"


def stage_values(r1, r0):
    found = {}
    for index, (name, _, _) in enumerate(ch.STAGES):
        found[f"{name}_r1"] = r1[index]
        found[f"{name}_r0"] = r0[index]
    found.update({"clk_q_r1": 2.0e-9, "clk_q_r0": 2.2e-9, "swing_r1": 0.95, "swing_r0": 0.90})
    return found


def test_stages_take_the_slower_read_in_ns():
    r1 = [0.6e-9, 0.1e-9, 0.3e-9, 0.2e-9, 0.25e-9, 0.7e-9]
    r0 = [0.5e-9, 0.2e-9, 0.2e-9, 0.3e-9, 0.15e-9, 0.8e-9]
    figures = ch.stage_figures(stage_values(r1, r0))
    assert [round(figures[name], 6) for name, _, _ in ch.STAGES] == [0.6, 0.2, 0.3, 0.3, 0.25, 0.8]
    assert figures["swing_mv"] == pytest.approx(900.0)
    assert figures["clk_q_ns"] == pytest.approx(2.2)
    swapped = ch.stage_figures(stage_values(r0, r1))
    assert [round(swapped[name], 6) for name, _, _ in ch.STAGES] == [0.6, 0.2, 0.3, 0.3, 0.25, 0.8]


def test_a_stage_before_its_trigger_fails():
    r1 = [0.6e-9, -0.1e-9, 0.3e-9, 0.2e-9, 0.25e-9, 0.7e-9]
    with pytest.raises(ch.CharacteriseError):
        ch.stage_figures(stage_values(r1, r1))


def test_measures_read_once_and_refuse_missing_or_garbled():
    output = "t_a_r1               =  1.500000e-10 targ= 3e-08 trig= 3e-08\nq_share = 0.98\n"
    assert ch.measures(output, ["t_a_r1", "q_share"]) == {"t_a_r1": 1.5e-10, "q_share": 0.98}
    with pytest.raises(ch.CharacteriseError):
        ch.measures(output, ["t_b_r1"])
    with pytest.raises(ch.CharacteriseError):
        ch.measures("q_share = failed\n", ["q_share"])
    with pytest.raises(ch.CharacteriseError):
        ch.measures("q_share = 1\nq_share = 0\n", ["q_share"])


@pytest.mark.parametrize("threshold", [6.4, -10.0, 0.0])
def test_offset_bisection_finds_the_turning_split(threshold):
    calls = []

    def reads_one(split):
        calls.append(split)
        return split > threshold

    assert ch.systematic_offset(reads_one) == pytest.approx(threshold, abs=2 * ch.OFFSET_SPAN_MV / 2 ** ch.OFFSET_STEPS)
    assert len(calls) == ch.OFFSET_STEPS + 2


def test_offset_that_never_turns_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.systematic_offset(lambda split: True)
    with pytest.raises(ch.CharacteriseError):
        ch.systematic_offset(lambda split: split < 0)


def test_decision_refuses_a_middle_level():
    assert ch.decision("q_share = 0.99\n") is True
    assert ch.decision("q_share = 0.01\n") is False
    with pytest.raises(ch.CharacteriseError):
        ch.decision("q_share = 0.5\n")


def test_leak_counts_sixteen_columns_and_twenty_two_registers():
    found = {"i_vcol": -1e-7, "i_vdec": -2e-7, "i_vctl": -3e-7, "i_vrep": -4e-7, "i_vreg": -1e-8}
    assert ch.leak_figure(found) == pytest.approx(16 * 0.1 + 22 * 0.01 + 0.9)
    with pytest.raises(ch.CharacteriseError):
        ch.leak_figure({name: -value for name, value in found.items()})


def test_includes_are_rooted():
    text = ".include spice/sram_sense.spice\n.include /abs/x.lib\nx1 a b c\n"
    rooted = ch.rooted(text)
    assert f".include {ROOT / 'spice/sram_sense.spice'}" in rooted
    assert ".include /abs/x.lib" in rooted


def figures(**changes):
    values = {"vdd_v": 1.2, "temp_c": 27, "t_clk_latch_ns": 0.5, "t_latch_wlen_ns": 0.1, "t_wlen_wl_ns": 0.3,
              "t_rwl_done_ns": 0.4, "t_done_sae_ns": 0.2, "t_sae_q_ns": 0.5, "swing_mv": 900, "offset_mv": 60,
              "leak_ua": 1.5}
    values.update(changes)
    return values


def test_model_reads_after_the_sum_of_its_stages(tmp_path):
    assert ch.run_model(tmp_path, CASES / "model_known.params") == pytest.approx(2.0, abs=1e-3)
    params = tmp_path / "slow.params"
    ch.write_params(params, "tt", figures(t_sae_q_ns=2.5))
    assert ch.run_model(tmp_path, params) == pytest.approx(4.0, abs=1e-3)


def test_model_reads_x_below_the_offset(tmp_path):
    params = tmp_path / "low_swing.params"
    ch.write_params(params, "tt", figures(swing_mv=50))
    with pytest.raises(ch.CharacteriseError, match="wrong word"):
        ch.run_model(tmp_path, params)


def test_model_refuses_a_parameter_file_with_a_figure_missing_or_garbled(tmp_path):
    text = (CASES / "model_known.params").read_text()
    missing = tmp_path / "missing.params"
    missing.write_text("\n".join(line for line in text.splitlines() if not line.startswith("t_sae_q_ns")))
    with pytest.raises(ch.CharacteriseError, match="lacks figures"):
        ch.run_model(tmp_path, missing)
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text.replace("t_sae_q_ns 0.5", "t_sae_q_ns half"))
    with pytest.raises(ch.CharacteriseError, match="lacks figures"):
        ch.run_model(tmp_path, garbled)
    with pytest.raises(ch.CharacteriseError):
        ch.write_params(tmp_path / "short.params", "tt", {"vdd_v": 1.2})


def test_ngspice_failures_are_told_from_recovered_warnings():
    assert ch.failure_line("Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n") is None
    assert ch.failure_line("doAnalyses: TRAN:  Timestep too small; initial timepoint\n") is not None
    assert ch.failure_line("Error: no such vector q\n") is not None
    assert ch.failure_line("q_share = 1\nngspice-45 done\n") is None


@pytest.mark.parametrize("message", ["", "Warning: IC on non-existent node - xctrl.y, ignored"])
def test_a_run_with_an_ignored_initial_condition_fails(tmp_path, monkeypatch, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{message}'\necho 't_done = 1.5e-10'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    if message:
        with pytest.raises(ch.CharacteriseError, match="non-existent node"):
            ch.run_ngspice(tmp_path, "probe", "* probe\n.end\n")
    else:
        assert ch.measures(ch.run_ngspice(tmp_path, "probe", "* probe\n.end\n"), ["t_done"]) == {"t_done": 1.5e-10}
