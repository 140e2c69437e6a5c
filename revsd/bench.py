import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from revsd import measure, model, spice
from revsd.measure import MeasureError
from revsd.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SETTLE_WINDOW = (0.1, 0.01)
SEED = 1

# per side, as the architecture's swing budget states them
LEVELS_V = (0.58, 0.62)



def cmfb_node(netlist, cell, instance):
    """OTA cmfb node of an integrator, as a probe: flattened where the cell is extracted."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if body and re.search(r"\bxota_cmfb\b", body.group(0)):
        return f"{instance}.xota_cmfb"
    return f"{instance}.xota.cmfb"

class Bench:
    def __init__(self, environment=os.environ):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.corner = environment.get("SIGNOFF_CORNER", "unknown")
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.fclk = float(environment.get("SIGNOFF_FCLK", measure.SAMPLE_RATE_HZ))
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set; the model bench runs under signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        netlist = self.netlist.read_text(errors="replace")
        self.cmfb1 = cmfb_node(netlist, "int1", "xint1")
        self.cmfb2 = cmfb_node(netlist, "int2", "xint2")
        self.int2_drawn = re.search(r"^\.subckt\s+int2\b", netlist, re.M | re.I) is not None
        self.figures = {}

    def deck(self, name, body, tokens=None, extra=""):
        text = body
        for token, value in (tokens or {}).items():
            text = text.replace(f"@{token}@", str(value))
        leftover = re.search(r"@\w+@", text)
        if leftover:
            raise MeasureError(f"{name}: token {leftover.group(0)} left in the deck")
        title, _, rest = text.partition("\n")
        lines = [title, f".include {self.header}", f".include {self.netlist}", extra, rest]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines))
        return spice.run_ngspice(path)

    def values(self, log, names):
        found = measure.read_log_values(log)
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"{log}: no '{missing[0]} = ...' line")
        return found

    def print(self, name, value):
        self.figures[name] = value
        print(f"{name} = {value:.6g}")

    # OTA open loop: cmfb level, dc transfer, input-referred noise

    def ota(self, cell, bias, input_cm, span):
        folder = self.folder / cell
        folder.mkdir(exist_ok=True)
        body = (DECKS / "ota.sp").read_text()
        tokens = {"cell": cell, "bias": bias, "input_cm": input_cm, "span": span,
                  "step": f"{float(span[:-1]) / 500:g}m"}
        log = self.deck(f"{cell}/{cell}", body, tokens)
        found = self.values(log, ("cmfb_v", "ocm_err_mv", "noise_done"))

        vid, outp, outn = measure.read_trace(folder / "dc.txt", names=("v(outp)", "v(outn)"),
                                             scale="v-sweep")
        out = outp - outn
        keep = np.concatenate([[True], np.diff(out) > 0])
        vid, out = vid[keep], out[keep]
        # a table that stops short of the swing is kept, and the model clips at its ends
        if out.size < 100 or out[0] >= 0 or out[-1] <= 0:
            raise MeasureError(f"{cell}: the dc sweep does not cross zero output")

        frequency, density = measure.read_trace(folder / "noise.txt", names=("inoise_spectrum",),
                                                scale="frequency")
        return found["cmfb_v"], vid, out, frequency, density

    def transfer_figures(self, prefix, vid, out):
        gain = np.gradient(out, vid)
        offset = float(np.interp(0.0, out, vid))
        self.print(f"{prefix}_offset_mv", 1e3 * offset)
        self.print(f"{prefix}_a0_db", 20 * math.log10(float(np.interp(0.0, out, gain))))
        for level in LEVELS_V:
            for sign, label in ((1, "p"), (-1, "m")):
                value = float(np.interp(sign * 2 * level, out, gain))
                self.print(f"{prefix}_gain_{label}{round(level * 100):03d}_db", 20 * math.log10(value))
        self.print(f"{prefix}_swing_v", float(min(-out[0], out[-1])) / 2)

    # noise of the switched networks, split by device group

    def noise(self, cmfb1, cmfb2):
        tokens = {"cmfb1": f"{cmfb1:.6f}", "cmfb2": f"{cmfb2:.6f}"}
        log = self.deck("noise_p1", (DECKS / "noise_p1.sp").read_text(), tokens)
        self.values(log, ("noise_done",))
        log = self.deck("noise_p2", (DECKS / "noise_p2.sp").read_text(), tokens)
        self.values(log, ("noise_done",))

        half = self.fclk / 2
        ota1, ota2 = {"ota": "onoise.m.xota1."}, {"ota": "onoise.m.xota2."}
        terms = {}
        p1 = spice.noise_power(spice.read_raw(self.folder / "int1_p1.raw"), ota1)
        terms["int1_ktc_p1_v"] = p1["total"]
        p1 = spice.noise_power(spice.read_raw(self.folder / "int2_p1.raw"), ota1)
        above = spice.noise_power(spice.read_raw(self.folder / "int2_p1.raw"), ota1, low=half)
        terms["int2_ktc_p1_v"] = p1["other"]
        terms["int1_ota_p1_v"] = above["ota"]

        # OTA noise below half the clock reaches the model as the coloured sequence instead
        raw = spice.read_raw(self.folder / "int1_p2.raw")
        terms["int1_ktc_p2_v"] = spice.noise_power(raw, ota1)["other"]
        terms["int1_ota_p2_v"] = spice.noise_power(raw, ota1, low=half)["ota"]
        raw = spice.read_raw(self.folder / "int2_p2.raw")
        terms["int2_ktc_p2_v"] = spice.noise_power(raw, ota2)["other"]
        terms["int2_ota_p2_v"] = spice.noise_power(raw, ota2, low=half)["ota"]
        return {name: math.sqrt(power) for name, power in terms.items()}

    # comparator offset from the ramp's decisions

    def comparator(self):
        log = self.deck("comp", (DECKS / "comp.sp").read_text())
        found = self.values(log, ("t_stop", "t_end", "span_v", "period_s"))
        if found["t_end"] < found["t_stop"] * (1 - 1e-6):
            raise MeasureError(f"{log}: the comparator run ended short of its stop time")
        time, clk, q = measure.read_trace(self.folder / "comp.txt", names=("v(clk)", "v(q)"))
        periods = round(found["t_stop"] / found["period_s"])
        decisions = measure.sample_bits(time, clk, q, self.vdd, 0.0, periods - 1)

        ramp = found["span_v"] * ((np.arange(1, periods) - 0.5) / periods - 0.5)
        ones = np.flatnonzero(decisions == 1)
        if ones.size == 0 or decisions[0] == 1 or decisions[-1] == 0:
            raise MeasureError(f"{log}: the comparator did not change its decision inside the ramp")
        first = ones[0]
        return float(ramp[first - 1] + ramp[first]) / 2

    # settling of both integrators over one integrating phase

    def step(self, cmfb1, cmfb2):
        tokens = {"cmfb1": self.cmfb1, "cmfb2": self.cmfb2, "cmfb1_level": f"{cmfb1:.6f}",
                  "cmfb2_level": f"{cmfb2:.6f}"}
        extra = self.spice_levels()
        log = self.deck("step", (DECKS / "step.sp").read_text(), tokens, extra)
        found = self.values(log, ("t_stop", "t_end"))
        if found["t_end"] < found["t_stop"] * (1 - 1e-6):
            raise MeasureError(f"{log}: the step run ended short of its stop time")
        self.cost(log, "step", 1.15)

        names = ("v(p2)", "v(p2d)", "v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)")
        time, p2, p2d, x1p, x1n, x2p, x2n = measure.read_trace(self.folder / "step.txt", names=names)
        held = crossing(time, p2, self.vdd / 2, rising=True)
        start = crossing(time, p2d, self.vdd / 2, rising=True, after=held)
        end = crossing(time, p2, self.vdd / 2, rising=False, after=start)
        return (settling(time, x1p - x1n, held, start, end, "int1"),
                settling(time, x2p - x2n, held, start, end, "int2"))

    def spice_levels(self):
        lines = [] if self.int2_drawn else [f".include {ROOT / 'spice' / 'int2.sp'}"]
        revsd = (ROOT / "spice" / "revsd.sp").read_text()
        revsd = revsd.replace("v(xint1.xota.cmfb)", f"v({self.cmfb1})")
        lines.append(revsd.replace("v(xint2.xota.cmfb)", f"v({self.cmfb2})"))
        return "\n".join(lines)

    def cost(self, log, prefix, clocks):
        figures = measure.transient_cost(measure.read_rusage(log), clocks)
        for name in ("points_per_clock", "iterations_per_point"):
            self.print(f"{prefix}_{name}", figures[name])

    # the 256-clock transistor run

    def transistors(self):
        modulator = "\n".join((ROOT / "benches" / name).read_text()
                              for name in ("modulator.inc", "start.inc"))
        modulator = "\n".join(line for line in modulator.splitlines()
                              if not line.lower().startswith(".include"))
        tokens = {"modulator": modulator, "report": ROOT / "benches" / "report.inc"}
        log = self.deck("run", (DECKS / "run.sp").read_text(), tokens, self.spice_levels())
        found = self.values(log, ("t_window", "t_stop", "t_end", "vdd", "x1_start_v", "x2_start_v",
                                  "warmup_clocks", "run_clocks"))
        if found["t_end"] < found["t_stop"] * (1 - 1e-6):
            raise MeasureError(f"{log}: the 256-clock run ended short of its stop time")
        for name in ("x1_start_v", "x2_start_v"):
            if abs(found[name]) > 10:
                raise MeasureError(f"{log}: {name} was not measured")
        self.cost(log, "run", found["run_clocks"])

        time, clk, dout = measure.read_trace(self.folder / "dout.txt")
        bits = measure.sample_bits(time, clk, dout, found["vdd"], found["t_window"], 256)
        return bits, (found["x1_start_v"], found["x2_start_v"]), found["warmup_clocks"]

    def run(self):
        cmfb1, vid1, out1, frequency, density = self.ota("ota1", "ib1", "vcm", "20m")
        cmfb2, vid2, out2, _, _ = self.ota("ota2", "ib2", "1.8 - vdd/2", "40m")
        terms = self.noise(cmfb1, cmfb2)
        comparator = self.comparator()
        settle1, settle2 = self.step(cmfb1, cmfb2)

        parameters = {
            "corner": self.corner,
            "int1": integrator(vid1, out1, settle1),
            "int2": integrator(vid2, out2, settle2),
            "comparator_offset_v": comparator,
            "noise": {**terms,
                      "ota1_frequency_hz": frequency.tolist(),
                      "ota1_density_v": density.tolist()},
        }
        model.check_parameters(parameters)
        (self.folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

        bits, state, warmup = self.transistors()

        self.print("cmfb1_v", cmfb1)
        self.print("cmfb2_v", cmfb2)
        self.transfer_figures("ota1", vid1, out1)
        self.transfer_figures("ota2", vid2, out2)
        for name, values in (("int1", settle1), ("int2", settle2)):
            self.print(f"{name}_tau_ns", 1e9 * values["tau_s"])
            self.print(f"{name}_slew_v_per_us", 1e-6 * values["slew_v_per_s"])
            self.print(f"{name}_phase_us", 1e6 * values["phase_s"])
            self.print(f"{name}_step_v", values["step_v"])
        self.print("comparator_offset_mv", 1e3 * comparator)

        print("note: the noise figures below are estimates from ngspice .noise, not transient results;")
        print("note: est_ terms are rms a sample at each integrator's input, _band_ terms in the band")
        for name, value in terms.items():
            self.print(f"est_{name[:-2]}_uv", 1e6 * value)
        flicker = band_noise(frequency, density, 1 / (measure.FFT_POINTS / self.fclk), measure.BAND_HZ)
        self.print("est_ota1_band_uv", 1e6 * flicker)
        white = math.sqrt(sum(terms[key] ** 2 for key in model.WHITE_NOISE["int1"]))
        self.print("est_int1_white_band_uv", 1e6 * model.in_band_rms(white))

        self.print("tr_x1_start_v", state[0])
        self.print("tr_x2_start_v", state[1])
        self.print("warmup_clocks", warmup)
        transistor = measure.density(bits)
        modelled, _ = model.density(parameters, 0.25, 256, state=state)
        self.print("tr_density", transistor)
        self.print("model_density", modelled)
        self.print("vs_tr_pct", 100 * abs(modelled - transistor))
        self.print("vs_tr_signed_pct", 100 * (modelled - transistor))

        self.print("sndr_noiseless_db", model.sndr(parameters, noise=False))
        self.print("sndr_db", model.sndr(parameters, noise=True, seed=SEED))
        self.print("seed", SEED)


def crossing(time, wave, level, rising, after=0.0):
    above = wave >= level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    edges = edges[time[edges] >= after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    k = edges[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def settling(time, wave, held, start, end, name):
    # the step runs from the value held in the sampling phase, because the dac's kick through
    # Cs reaches the output as P2D rises
    inside = (time >= start) & (time <= end)
    t, x = time[inside], wave[inside]
    if t.size < 20:
        raise MeasureError(f"{name}: too few time points in the integrating phase")
    final = x[-1]
    step = final - float(np.interp(held, time, wave))
    if abs(step) < 0.1:
        raise MeasureError(f"{name}: the integrating phase moved the output by only {step:.3g} V")

    # slew rate as the steepest 20 ns of the step
    grid = np.arange(t[0], t[-1], 2e-9)
    smooth = np.interp(grid, t, x)
    slope = np.abs(smooth[10:] - smooth[:-10]) / 20e-9
    slew = float(slope.max())

    # linear time constant from the last exits from 10 % and 1 % of the step
    error = np.abs(x - final)
    exits = []
    for fraction in SETTLE_WINDOW:
        outside = np.flatnonzero(error > fraction * abs(step))
        if outside.size == 0:
            raise MeasureError(f"{name}: the output is never {fraction:.0%} away from its final value")
        exits.append(t[outside[-1]])
    tau = (exits[1] - exits[0]) / math.log(SETTLE_WINDOW[0] / SETTLE_WINDOW[1])
    if not tau > 0:
        raise MeasureError(f"{name}: no time constant between the 10 % and 1 % exits")
    return {"tau_s": tau, "slew_v_per_s": slew, "phase_s": end - start, "step_v": step}


def integrator(vid, out, settle):
    return {"ota_out_v": out.tolist(), "ota_in_v": vid.tolist(),
            "tau_s": settle["tau_s"], "slew_v_per_s": settle["slew_v_per_s"],
            "phase_s": settle["phase_s"]}


def band_noise(frequency, density, low, high):
    band = (frequency >= low) & (frequency <= high)
    grid = np.geomspace(low, high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    if not band.any() and frequency[0] > low:
        raise MeasureError("the OTA1 noise spectrum does not reach the band")
    return math.sqrt(np.trapezoid(values ** 2, grid))


def main():
    try:
        Bench().run()
    except (MeasureError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
