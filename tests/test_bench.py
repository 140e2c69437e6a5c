import math

import numpy as np
import pytest

from revsd import bench
from revsd.measure import MeasureError


def step_wave(size=0.9, slew=5e6, tau=40e-9, start=1e-6, end=3e-6):
    # slews until the linear region, then settles with tau; held before the phase
    time = np.arange(0, end + 1e-9, 1e-9)
    linear_from = abs(size) / slew - tau
    wave = np.zeros(time.size)
    for k, t in enumerate(time - start):
        if t <= 0:
            continue
        if t < linear_from:
            wave[k] = math.copysign(slew * t, size)
        else:
            wave[k] = math.copysign(abs(size) - slew * tau * math.exp(-(t - linear_from) / tau), size)
    return time, wave


@pytest.mark.parametrize("size", [0.9, -0.45])
def test_settling_recovers_slew_and_tau(size):
    time, wave = step_wave(size=size)
    figures = bench.settling(time, wave, 0.9e-6, 1e-6, 3e-6, "int1")
    assert figures["slew_v_per_s"] == pytest.approx(5e6, rel=0.02)
    assert figures["tau_s"] == pytest.approx(40e-9, rel=0.05)
    assert figures["step_v"] == pytest.approx(size, rel=1e-3)
    assert figures["phase_s"] == pytest.approx(2e-6)


def test_settling_needs_a_step():
    time = np.linspace(0, 3e-6, 3000)
    with pytest.raises(MeasureError, match="moved the output by only"):
        bench.settling(time, 0.01 * np.ones(time.size), 0.9e-6, 1e-6, 3e-6, "int2")


def test_crossings_in_both_directions():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 3), 1.8, 0.0)
    assert bench.crossing(time, wave, 0.9, rising=True) == pytest.approx(1.005, abs=0.006)
    assert bench.crossing(time, wave, 0.9, rising=False, after=1.5) == pytest.approx(3.0, abs=0.006)
    with pytest.raises(MeasureError, match="no rising crossing"):
        bench.crossing(time, wave, 0.9, rising=True, after=2)


def test_band_noise_of_a_flat_density():
    frequency = np.geomspace(1, 2e5, 50)
    assert bench.band_noise(frequency, np.full(50, 1e-6), 15.625, 1e3) == \
        pytest.approx(1e-6 * math.sqrt(1e3 - 15.625), rel=1e-6)


def test_bench_needs_signoff(monkeypatch):
    with pytest.raises(MeasureError, match="runs under signoff"):
        bench.Bench({})


def test_cmfb_probe_follows_each_extracted_integrator():
    from revsd.bench import cmfb_node
    extracted = ".subckt int1 a b\nX1 xota_cmfb a b nfet\n.ends\n.subckt int2 a b\nxota a b ota2\n.ends\n"
    assert cmfb_node(extracted, "int1", "xint1") == "xint1.xota_cmfb"
    assert cmfb_node(extracted, "int2", "xint2") == "xint2.xota.cmfb"
    swapped = ".subckt int1 a b\nxota a b ota1\n.ends\n.subckt int2 a b\nX1 xota_cmfb a b nfet\n.ends\n"
    assert cmfb_node(swapped, "int1", "xint1") == "xint1.xota.cmfb"
    assert cmfb_node(swapped, "int2", "xint2") == "xint2.xota_cmfb"
    assert cmfb_node("", "int2", "xint2") == "xint2.xota.cmfb"
