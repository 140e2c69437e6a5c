import numpy as np
import pytest

from revsd import phases

TCLK = 3.90625e-6
STEP = 2e-9
VDD = 1.8


def delayed(wave, seconds):
    shift = int(round(seconds / STEP))
    return np.concatenate([np.zeros(shift, dtype=bool), wave[:-shift]])


def trace(folder, gated=True):
    """An ideal clkgen: each phase falls at once and rises 25 ns (delayed 30 ns) after its edge."""
    time = np.arange(0, 17 * TCLK, STEP)
    clk = ((time / TCLK) % 1.0) >= 0.5
    edge = np.floor(time / TCLK - 0.5)
    held = np.array([max(e for e in phases.ENTER + phases.LEAVE if e <= k) in phases.ENTER
                     if k >= 0 else True for k in edge])
    effective = (clk | held) if gated else clk
    low = ~effective
    waves = [clk, held,
             effective & delayed(effective, 25e-9), delayed(effective, 30e-9) & delayed(effective, 8e-9),
             low & delayed(low, 25e-9), delayed(low, 30e-9) & delayed(low, 8e-9), held]
    data = np.column_stack([time] + [VDD * w.astype(float) for w in waves])
    np.savetxt(folder / "phases.txt", data, fmt="%.9g")
    (folder / "run.log").write_text(f"vdd = {VDD}\ntclk_us = {TCLK * 1e6}\n")


def figures(capsys, folder):
    assert phases.main([str(folder)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert phases.crossings(time, wave, 0.25, True) == pytest.approx([0.25])
    assert phases.crossings(time, wave, 0.25, False) == pytest.approx([2.75])
    assert phases.pulses(time, wave, 0.5, -1) == pytest.approx([2.0])


def test_ideal_gating_reads_clean(tmp_path, capsys):
    trace(tmp_path)
    result = figures(capsys, tmp_path)
    assert int(result["wrong_levels"]) == 0
    assert float(result["p2d_high_min_us"]) == pytest.approx(TCLK * 1e6 / 2 - 0.022, abs=0.002)
    assert float(result["nonoverlap_min_ns"]) == pytest.approx(17, abs=1.5)


def test_phases_running_in_power_down_are_wrong(tmp_path, capsys):
    trace(tmp_path, gated=False)
    assert int(figures(capsys, tmp_path)["wrong_levels"]) > 0


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert phases.main([str(tmp_path)]) == 1
    trace(tmp_path)
    (tmp_path / "run.log").write_text("vdd = 1.8\n")
    assert phases.main([str(tmp_path)]) == 1
    trace(tmp_path)
    (tmp_path / "phases.txt").write_text("0 1 2\n1 2 3\n")
    assert phases.main([str(tmp_path)]) == 1
