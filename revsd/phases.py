"""Phases of clkgen around power-down, from the powerdown deck's trace."""

import os
import re
import sys
from pathlib import Path

import numpy as np

# rising clk edges, counted from 0, at which PD is taken high and low
ENTER = (0, 6, 10, 14)
LEAVE = (3, 8, 12)


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, wave, level, start):
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    widths = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return np.array(widths)


def main(argv=None):
    run_dir = Path((argv or [None])[0] or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        log = dict(re.findall(r"^(\w+) = (\S+)$", (run_dir / "run.log").read_text(), re.M))
        if "vdd" not in log or "tclk_us" not in log:
            raise ValueError("run.log holds no vdd or tclk_us")
        vdd = float(log["vdd"])
        tclk = float(log["tclk_us"]) * 1e-6
        data = np.loadtxt(run_dir / "phases.txt", ndmin=2)
        if data.shape[1] != 8 or len(data) < 2:
            raise ValueError("phases.txt does not hold time and seven waves")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = data[:, 0]
    clk, pd, p1, p1d, p2, p2d, sync = data[:, 1:].T
    end = time[-1]
    start = 0.6 * tclk

    # levels a quarter and three quarters into every clock from the first rising edge
    def held(t):
        k = int(np.floor(t / tclk - 0.5))
        state = max([edge for edge in ENTER + LEAVE if edge <= k])
        return state in ENTER

    def at(wave, t):
        return np.interp(t, time, wave)

    wrong = 0
    checked = 0
    t = 0.75 * tclk
    while t < end - 0.1 * tclk:
        high = 0.9 * vdd
        low = 0.1 * vdd
        if held(t):
            levels = [at(p1, t) > high, at(p1d, t) > high, at(p2, t) < low, at(p2d, t) < low, at(sync, t) > high]
        else:
            levels = [at(sync, t) < low]
        wrong += levels.count(False)
        checked += len(levels)
        t += 0.5 * tclk

    # whole phases: every P2D pulse in normal operation, counted and timed
    expected = sum(1 for k in range(16) if not held((k + 1.0) * tclk + 1e-9) and (k + 1.0) * tclk < end)
    width_p2d = pulses(time, p2d, vdd / 2, start)
    width_p1 = pulses(time, p1, vdd / 2, start)
    if len(width_p2d) != expected:
        print(f"note: {len(width_p2d)} P2D pulses, {expected} expected")
        wrong += 1

    # gaps before every rising phase edge
    gaps = []
    for rise_edges, fall_wave in ((crossings(time, p2, vdd / 2, True), p1d), (crossings(time, p1, vdd / 2, True), p2d)):
        falls = crossings(time, fall_wave, vdd / 2, False)
        for rise in rise_edges[rise_edges > start]:
            before = falls[falls < rise]
            if len(before):
                gaps.append(rise - before[-1])
    overlap = np.count_nonzero((np.maximum(p1, p1d) > 0.1 * vdd) & (np.maximum(p2, p2d) > 0.1 * vdd) & (time > start))

    print(f"level_checks = {checked}")
    print(f"wrong_levels = {wrong + overlap}")
    print(f"p2d_high_min_us = {1e6 * width_p2d.min() if len(width_p2d) else 0:.4f}")
    print(f"p1_high_min_us = {1e6 * width_p1.min() if len(width_p1) else 0:.4f}")
    print(f"nonoverlap_min_ns = {1e9 * min(gaps) if gaps else 0:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
