import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import butterfly  # noqa: E402
import plots  # noqa: E402
import readpath_check  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-11


def curves(case):
    return butterfly.read_curves(CASES / f"butterfly_{case}.dat")


def test_squares_of_a_symmetric_butterfly():
    upper, lower = plots.eye_squares(*curves("symmetric_gain2"))
    assert upper == pytest.approx((0.0, 0.75, 0.25), abs=2e-3)
    assert lower == pytest.approx((0.75, 0.0, 0.25), abs=2e-3)


@pytest.mark.parametrize("case, upper_side, lower_side", [("step_low", 0.300, 0.367),
                                                          ("step_low_swapped", 0.367, 0.300)])
def test_unequal_eyes_in_either_order(case, upper_side, lower_side):
    sweep, q_of_qb, qb_of_q = curves(case)
    upper, lower = plots.eye_squares(sweep, q_of_qb, qb_of_q)
    assert upper[2] == pytest.approx(upper_side, abs=3e-3)
    assert lower[2] == pytest.approx(lower_side, abs=3e-3)
    assert min(upper[2], lower[2]) == pytest.approx(butterfly.noise_margin(sweep, q_of_qb, qb_of_q), abs=1e-4)
    # the upper-left eye lies above the diagonal, the lower-right below
    assert upper[1] > upper[0] and lower[0] > lower[1]


def test_square_corners_lie_on_the_curves():
    sweep, q_of_qb, qb_of_q = curves("step_low")
    (x, y, side), (u, v, other) = plots.eye_squares(sweep, q_of_qb, qb_of_q)
    assert x == pytest.approx(np.interp(y, sweep, qb_of_q), abs=2e-3)
    assert y + side == pytest.approx(np.interp(x + side, sweep, q_of_qb), abs=2e-3)
    assert v == pytest.approx(np.interp(u, sweep, q_of_qb), abs=2e-3)
    assert u + other == pytest.approx(np.interp(v + other, sweep, qb_of_q), abs=2e-3)


def test_access_times_known():
    times = plots.access_times(CASES / "access_known.csv")
    assert times == {"tt": 2.1541, "ss": 3.6049, "ff": 1.4036, "sf": 2.604, "fs": 2.8751}


@pytest.mark.parametrize("name, reason", [("access_no_ff.csv", "no access at ff"),
                                          ("access_garbled.csv", "6 fields"),
                                          ("access_twice.csv", "a second access"),
                                          ("access_missing.csv", "cannot read")])
def test_bad_values_fail(name, reason):
    with pytest.raises(plots.PlotError, match=reason):
        plots.access_times(CASES / name)


def ramp(time, start, rising, vdd=1.2, width=1e-10):
    fraction = np.clip((time - start) / width, 0, 1)
    return vdd * (fraction if rising else 1 - fraction)


def waves(q, clock_edges=(32e-9,), end=40e-9):
    """Read-path waveforms with the clock's 50% at each clock edge and Q given as a function of time."""
    time = np.arange(0, end + STEP / 2, STEP)
    flat = np.zeros_like(time)
    clock = sum(ramp(time, edge - 5e-11, True) - ramp(time, edge + 5e-9, True) for edge in clock_edges)
    vectors = {name: flat for name in readpath_check.COMMON}
    vectors.update({"vdd": flat + 1.2, "clk": clock, "q": q(time), "wl_row15": flat, "wl_row0": flat})
    names = ["time"] + list(vectors)
    return readpath_check.Waves(names, [list(time)] + [list(vector) for vector in vectors.values()])


@pytest.mark.parametrize("delay", [2.5e-9, 1.25e-9])
def test_clock_to_q_known(delay):
    read = waves(lambda time: ramp(time, 32e-9 + delay - 5e-11, True))
    assert plots.clock_to_q(read, 32e-9, 37.5e-9) == pytest.approx(delay, abs=2e-12)


def test_clock_to_q_takes_the_last_crossing():
    def glitch(time):
        return ramp(time, 33e-9, True) - ramp(time, 33.5e-9, True) + ramp(time, 34.2e-9 - 5e-11, True)
    assert plots.clock_to_q(waves(glitch), 32e-9, 37.5e-9) == pytest.approx(2.2e-9, abs=2e-12)


def test_clock_to_q_falling():
    read = waves(lambda time: ramp(time, 35e-9 - 5e-11, False))
    assert plots.clock_to_q(read, 32e-9, 37.5e-9) == pytest.approx(3e-9, abs=2e-12)


def test_clock_to_q_without_a_change_fails():
    with pytest.raises(plots.PlotError):
        plots.clock_to_q(waves(lambda time: np.zeros_like(time)), 32e-9, 37.5e-9)


def write_waves(path, read):
    names = ["time"] + list(read.vectors)
    rows = zip(read.time, *read.vectors.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


@pytest.mark.parametrize("plot", ["butterfly", "read", "access"])
def test_each_plot_is_written_small(plot, tmp_path):
    if plot == "butterfly":
        source = tmp_path / "snm" / "ff"
        source.mkdir(parents=True)
        (source / "butterfly.dat").write_text((CASES / "butterfly_step_low.dat").read_text())
        source = tmp_path / "snm"
    elif plot == "read":
        source = tmp_path / "readpath"
        source.mkdir()
        def q(time):
            return ramp(time, 34e-9, True) - ramp(time, 45e-9, True)
        write_waves(source / "readpath_waves.txt", waves(q, (32e-9, 42e-9), 50e-9))
    else:
        source = CASES / "access_known.csv"
    output = tmp_path / f"{plot}.png"
    assert plots.main([plot, str(source), "--caption", "test run", "--out", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 80_000


def test_run_folder_without_its_data_fails(tmp_path, capsys):
    output = tmp_path / "none.png"
    assert plots.main(["butterfly", str(tmp_path), "--caption", "test run", "--out", str(output)]) == 1
    assert not output.exists()
    assert "not one" in capsys.readouterr().err
