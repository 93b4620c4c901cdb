"""Block simulations that feed the model"""

import cmath
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from post import loopgain, transient, waves  # noqa: E402
import lahsh_model  # noqa: E402

DECKS = ROOT / "benches" / "model"
# every block that the model's decks instantiate
CELLS = ["lahsh_ota", "lahsh_bias", "lahsh_clkgen", "lahsh_bootstrap", "lahsh_hold", "lahsh_cmfb",
         "lahsh_trimdac", "lahsh_latch"]


class BlockError(Exception):
    """A block simulation that failed or printed what the model cannot use"""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


class Runner:
    """Runs deck bodies through ngspice with signoff's header and cells, one folder a block."""

    def __init__(self, folder, header=None, netlist=None):
        self.folder = pathlib.Path(folder)
        self.header = header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the cells")
        for path in (self.header, self.netlist):
            if not pathlib.Path(path).is_file():
                raise BlockError(f"{path}: no such file")
        text = pathlib.Path(self.netlist).read_text().lower()
        missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
        if missing:
            raise BlockError(f"{self.netlist} lacks {', '.join(missing)}")

    def run(self, name, body, params=None):
        """Write and run one deck in its own folder; return that folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = body.read_text().splitlines() if isinstance(body, pathlib.Path) else body.splitlines()
        deck = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        deck += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
        deck += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        log(f"running {name}")
        with open(folder / "run.log", "w") as handle:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text()
        errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
        if result.returncode != 0 or errors:
            reason = errors[0] if errors else f"exit {result.returncode}"
            raise BlockError(f"{name}: ngspice failed ({reason}), see {folder}/run.log")
        return folder


def table(path, names):
    """Columns of a real wrdata file as lists, scale first."""
    scale, values = waves.read(path, names)
    return [scale] + [values[name] for name in names]


def ota_transfer(runner):
    """OTA static transfer (V_od, V_id needed) and its drive (transconductance, slewing current)."""
    folder = runner.run("ota_dc", DECKS / "ota_dc.sp")
    _, output, needed = table(folder / "ota_transfer.txt", ["output_d", "input_d"])
    if max(output) < 0.6 or min(output) > -0.6:
        raise BlockError(f"ota_dc: the output reaches only {min(output):.3f} to {max(output):.3f} V")
    _, drive, current = table(folder / "ota_drive.txt", ["input_d", "current_d"])
    # the holders' currents flow into the outputs, so the OTA drives minus them
    current = [-value for value in current]
    middle = min(range(len(drive)), key=lambda k: abs(drive[k]))
    if not 0 < middle < len(drive) - 1:
        raise BlockError("ota_dc: the drive sweep does not straddle zero")
    transconductance = (current[middle + 1] - current[middle - 1]) / (drive[middle + 1] - drive[middle - 1])
    if transconductance <= 0:
        raise BlockError(f"ota_dc: transconductance {transconductance:.3g} A/V is not positive")
    # full drive of either sign
    _, full, current = table(folder / "ota_slew.txt", ["input_d", "current_d"])
    if len(full) != 2 or not full[0] < 0 < full[1]:
        raise BlockError("ota_dc: the slewing run does not drive both signs")
    slewing = min(abs(current[0]), abs(current[-1]))
    return {"transfer_output": output, "transfer_input": needed, "transconductance": transconductance,
            "slewing_current": slewing}


def capacitances(runner):
    """Top-plate capacitances per side at the hold operating point (F): Cs, the coupling to the outputs, the total."""
    folder = runner.run("capacitance", DECKS / "capacitance.sp")
    found = {}
    for run in ("bottom", "output", "top"):
        frequency, values = waves.read(folder / f"capacitance_{run}.txt", ["current_d"], complex_values=True)
        omega = 2 * math.pi * frequency[0]
        # unit differential drive; the current is the top sources', into the top plates
        found[run] = values["current_d"][0].imag / omega
    sampling = found["bottom"]
    coupling = found["output"]
    total = -found["top"]
    if not 0.2e-12 < sampling < 20e-12:
        raise BlockError(f"capacitance: sampling capacitance {sampling:.3g} F is not a sampling capacitor")
    if not sampling < total:
        raise BlockError(f"capacitance: total {total:.3g} F is not above the sampling capacitance {sampling:.3g} F")
    return {"sampling_capacitance": sampling, "output_coupling": coupling, "top_capacitance": total}


def hold_loop(runner):
    """Hold-loop crossover (Hz) and phase margin (deg), from the sign-off bench's deck."""
    folder = runner.run("hold_loop", ROOT / "benches" / "hold_loop.sp")
    margin, crossover = loopgain.measure(folder, "loop")
    return {"crossover_hz": crossover, "phase_margin_deg": margin}


def integrated(frequency, density, low):
    """RMS of a noise density (V/sqrt(Hz)) from low to the top of the record, trapezoids in frequency."""
    points = [(f, d * d) for f, d in zip(frequency, density) if f >= low]
    if len(points) < 2:
        raise BlockError(f"noise record has fewer than two points above {low:.3g} Hz")
    return math.sqrt(sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(points, points[1:])))


def noise_rms(folder, name, stand_ins, low):
    """Output noise of a .noise record less the stand-ins' share, integrated from low."""
    path = folder / f"{name}.txt"
    columns = ["onoise_spectrum"] + [f"onoise_{device}" for device in stand_ins]
    frequency, values = waves.read(path, columns)
    total = values["onoise_spectrum"]
    removed = [0.0] * len(total)
    for device in stand_ins:
        removed = [r + d * d for r, d in zip(removed, values[f"onoise_{device}"])]
    density = [math.sqrt(max(t * t - r, 0.0)) for t, r in zip(total, removed)]
    return integrated(frequency, density, low), integrated(frequency, total, low)


def hold_noise(runner, low):
    """Hold-phase output noise, differential rms (V), with and without the DC stand-ins."""
    folder = runner.run("hold_noise", DECKS / "hold_noise.sp")
    stand_ins = ["rtop_p", "rtop_n", "rcmfb", "rboost_p", "rboost_n"]
    own, whole = noise_rms(folder, "hold_noise", stand_ins, low)
    return {"hold_noise": own, "hold_noise_with_stand_ins": whole}


def track(runner, top_share, low):
    """Track-phase delay against the level of each side (s) and the sampled noise (differential rms, V)."""
    folder = runner.run("track", DECKS / "track.sp", {"top_share": top_share})
    found = []
    for path in folder.glob("track_level_*"):
        level = float(path.name[len("track_level_"):])
        frequency, values = waves.read(path, ["sampled_d"], complex_values=True)
        if not 0.9 < abs(values["sampled_d"][0]) < 1.1:
            raise BlockError(f"track: at level {level:+.2f} V the switches pass {abs(values['sampled_d'][0]):.3g}"
                             " of the input; the track phase is not set up")
        # the sampled charge is minus the bottom plates', so its phase is half a turn from the input's
        phase = cmath.phase(-values["sampled_d"][0])
        found.append((level, -phase / (2 * math.pi * frequency[0])))
    if len(found) < 5:
        raise BlockError(f"track: only {len(found)} levels in {folder}")
    found.sort()
    stand_ins = [f"rboost_{switch}" for switch in ("sample_p", "sample_n", "top_p", "top_n")] + ["rcmfb"]
    own, whole = noise_rms(folder, "track_noise", stand_ins, low)
    return {"delay_level": [level for level, _ in found], "delay": [delay for _, delay in found],
            "track_noise": own, "track_noise_with_stand_ins": whole}


def sampler(runner, top_share, period):
    """Charge that the top-plate switches leave at each sampled level, over Cs (V, differential)."""
    folder = runner.run("sampler", DECKS / "sampler.sp")
    names = ["clk", "vdd", "vind", "phi1s", "top_p", "top_n", "bottom_p", "bottom_n"]
    time, wave = waves.read(folder / "sampler.txt", names)
    threshold = wave["vdd"][0] / 2
    falls = transient.crossings(time, wave["clk"], threshold, "fall")
    opens = transient.crossings(time, wave["phi1s"], threshold, "fall")
    levels, injected, drifts = [], [], []
    start = 1.0e-6
    for fall in [t for t in falls if t > start]:
        opened = next((t for t in opens if t > fall), None)
        if opened is None or opened - fall > period / 4:
            raise BlockError(f"sampler: phi1s does not fall within a quarter period of clk at {fall * 1e9:.1f} ns")
        value = lambda name, at: transient.value_at(time, wave[name], at)  # noqa: E731

        def charge(at):
            """Top-plate charge over Cs, differential"""
            across = (value("top_p", at) - value("bottom_p", at)) - (value("top_n", at) - value("bottom_n", at))
            return across + top_share * (value("top_p", at) - value("top_n", at))

        level = value("vind", fall)
        before = charge(fall - 2e-9)
        # read as phi1s falls, the top-plate switches open and the input switches not yet
        earlier, opening = charge(opened - 0.2e-9), charge(opened)
        levels.append(level)
        # before the edge the top plates sit at vcmx and the bottom plates at the input: the charge is -level
        injected.append(opening - before)
        drifts.append(abs(opening - earlier))
    # samples of one level, to 1 mV, are averaged
    grouped = {}
    for level, charge_left in zip(levels, injected):
        grouped.setdefault(round(level, 3), []).append(charge_left)
    if len(grouped) < 4:
        raise BlockError(f"sampler: only {len(grouped)} levels after {start * 1e6:.1f} us")
    order = sorted(grouped)
    return {"injection_level": order, "injection": [sum(grouped[level]) / len(grouped[level]) for level in order],
            "injection_drift": max(drifts)}


def clock(runner):
    """Hold window: flip switches on after the falling clk edge, and the sampling instant before the next rise."""
    folder = runner.run("clock", DECKS / "clock.sp")
    names = ["clk", "vdd", "phi2f", "phi1e"]
    time, wave = waves.read(folder / "clock.txt", names)
    threshold = wave["vdd"][0] / 2
    falls = [t for t in transient.crossings(time, wave["clk"], threshold, "fall") if t > 100e-9]
    rises = transient.crossings(time, wave["clk"], threshold, "rise")
    flips = transient.crossings(time, wave["phi2f"], threshold, "rise")
    tops = transient.crossings(time, wave["phi1e"], threshold, "fall")
    if not falls:
        raise BlockError("clock: no falling clk edge after 100 ns")
    fall = falls[0]
    rise = next((t for t in rises if t > fall), None)
    flip = next((t for t in flips if t > fall), None)
    top = next((t for t in tops if t > fall - 1e-9), None)
    if rise is None or flip is None or top is None or not fall < flip < rise:
        raise BlockError("clock: phi2f does not rise inside the hold phase")
    return {"flip_delay": flip - fall, "hold_phase": rise - fall, "sampling_delay": top - fall}


def collect(runner, temperature, lowest_hz, held_levels_only=False):
    """Every block at the runner's corner, as the model's Stage; lowest_hz is where noise integration starts.

    held_levels_only leaves out the track and hold-noise blocks for a Stage that only holds DC levels
    (hold_error): the track delay multiplies the input's slope, which is zero there, and no noise is
    drawn. Such a Stage has no track delay and no noise, and gives no spectrum."""
    figures = capacitances(runner)
    top_share = (figures["top_capacitance"] - figures["sampling_capacitance"]) / figures["sampling_capacitance"]
    figures.update(ota_transfer(runner))
    figures.update(hold_loop(runner))
    figures.update(clock(runner))
    if held_levels_only:
        log("track and hold noise left out: held DC levels need neither")
        figures.update({"delay_level": [-1.0, 1.0], "delay": [0.0, 0.0], "track_noise": 0.0, "hold_noise": 0.0})
    else:
        figures.update(hold_noise(runner, lowest_hz))
        figures.update(track(runner, top_share, lowest_hz))
    figures.update(sampler(runner, top_share, 2 * figures["hold_phase"]))
    fields = {name for name in lahsh_model.Stage.__dataclass_fields__ if name not in ("notes", "temperature")}
    notes = {name: value for name, value in figures.items() if name not in fields}
    return lahsh_model.Stage(temperature=temperature, notes=notes,
                             **{name: value for name, value in figures.items() if name in fields})
