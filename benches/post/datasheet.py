"""Datasheet figures"""

import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import calib, loopgain, settle, th_run, transient, waves  # noqa: E402
else:
    from . import calib, loopgain, settle, th_run, transient, waves  # noqa: E402

GENERATOR = "benches/post/datasheet.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
LABELS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.7 V, -10 C", "ss_hot": "ss, 1.7 V, 70 C",
          "ff_cold": "ff, 1.9 V, -10 C"}
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
BAND_MV = 1.0
ERROR_FLOOR_MV = 1e-3
ERROR_CEILING_MV = 2e3
SETTLE_SPAN_NS = 100.0
BETA = 0.9
RON_POINTS = {"065": 0.65, "075": 0.75, "085": 0.85, "095": 0.95, "105": 1.05, "115": 1.15}
FIGURE = re.compile(r"^([a-z0-9_]+) += ([-+0-9.eE]+)$")


class SheetError(Exception):
    """A run folder that lacks what a figure needs"""


def run_folder(runs, bench, corner):
    """Folder of one signoff sim run of a bench at a corner."""
    folder = pathlib.Path(runs) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise SheetError(f"{folder}: no such run")
    return folder


def sample_folders(runs, bench, corner):
    """Folders of the mismatch samples of a bench at a corner, in sample order."""
    parent = pathlib.Path(runs) / bench / "spec" / bench
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = []
    for folder in parent.glob(f"{corner}*") if parent.is_dir() else []:
        match = pattern.match(folder.name)
        if folder.is_dir() and match:
            found.append((int(match.group(1)), folder))
    if not found:
        raise SheetError(f"{parent}: no samples at {corner}")
    return [folder for _, folder in sorted(found)]


def decibels(gain):
    return [20 * math.log10(abs(value)) for value in gain]


def phase_degrees(gain):
    """Unwrapped phase, starting within half a turn of zero."""
    return list(numpy.degrees(numpy.unwrap(numpy.angle(numpy.array(gain)))))


def unity_crossing(frequency, gain):
    """First frequency where |gain| falls through one, interpolated in log-log."""
    for k in range(len(gain) - 1):
        low, high = abs(gain[k]), abs(gain[k + 1])
        if low >= 1 > high:
            share = math.log(low) / (math.log(low) - math.log(high))
            return math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    raise SheetError("the gain never falls through unity")


def hold_error(time, wave, start, end):
    """Time from the hold start and the output's distance from its final value, for one stretched hold."""
    end -= settle.HOLD_END
    final = transient.mean_over(time, wave, end - settle.FINAL_WINDOW, end)
    points = [(t - start, value - final) for t, value in zip(time, wave) if start <= t <= end]
    return [t for t, _ in points], [error for _, error in points], final


def first_rise(time, values, threshold, name):
    """First rising crossing of a digital signal."""
    found = transient.crossings(time, values, threshold, "rise")
    if not found:
        raise SheetError(f"{name} never rises")
    return found[0]


def unit_figures(path):
    """name = value lines of a unit bench log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SheetError(f"{path}: no figures")
    return figures


def save(figure, path, description):
    figure.savefig(path, dpi=110, metadata={"Title": path.stem, "Description": description,
                                            "Software": f"{GENERATOR} (matplotlib)"})
    plt.close(figure)
    print(f"datasheet: wrote {path}")


# hold-phase settling
def settling(runs, out, source):
    figure = plt.figure(figsize=(10, 7.5))
    whole = figure.add_subplot(2, 1, 1)
    panels = [figure.add_subplot(2, 2, 3), figure.add_subplot(2, 2, 4)]
    for corner in CORNERS:
        folder = run_folder(runs, "settle", corner)
        print(f"datasheet: settling at {corner} from {folder}")
        time, wave = waves.read(folder / "settle.txt", ["clk", "vdd", "voutd"])
        figures = settle.measure(folder)
        threshold = wave["vdd"][0] / 2
        holds = settle.long_holds(time, wave["clk"], threshold)
        if len(holds) != 2:
            raise SheetError(f"{folder}: {len(holds)} stretched holds, expected 2")
        if corner == "tt":
            window = [(t, v) for t, v in zip(time, wave["voutd"]) if holds[0][0] - 150e-9 <= t <= holds[1][1] + 20e-9]
            whole.plot([t * 1e6 for t, _ in window], [v for _, v in window], color="black", linewidth=0.8)
        for start, end in holds:
            since, error, final = hold_error(time, wave["voutd"], start, end)
            panel = panels[0] if final < 0 else panels[1]
            name = "t_settle_fall_ns" if final < 0 else "t_settle_rise_ns"
            panel.semilogy([t * 1e9 for t in since], [abs(e) * 1e3 for e in error], color=COLORS[corner],
                           linewidth=0.9, label=f"{LABELS[corner]}: {figures[name]:.1f} ns")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("voutp - voutn (V)")
    whole.set_title("Differential output around the two stretched holds, tt")
    whole.grid(True, alpha=0.3)
    for panel, title in zip(panels, ("Hold of -0.5 V after +0.5 V", "Hold of +0.5 V after -0.5 V")):
        panel.axhspan(ERROR_FLOOR_MV, BAND_MV, color="0.88", zorder=0)
        panel.set_xlim(0, SETTLE_SPAN_NS)
        panel.set_ylim(ERROR_FLOOR_MV, ERROR_CEILING_MV)
        panel.set_xlabel("time from the falling clk edge (ns)")
        panel.set_ylabel("|error| from the final value (mV)")
        panel.set_title(title)
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=8, title="0.1% time", title_fontsize=8)
    figure.suptitle(f"Hold-phase settling, 1 V differential steps ({source})")
    figure.tight_layout()
    save(figure, out / "datasheet_settling.png", f"settle at four corners, {source}")


# OTA open-loop response
def ota_gain(runs, out, source):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    for corner in CORNERS:
        folder = run_folder(runs, "ota_ac", corner)
        print(f"datasheet: OTA response at {corner} from {folder}")
        frequency, wave = waves.read(folder / "ota_ac.txt", ["gain"], complex_values=True)
        gain = wave["gain"]
        crossover = unity_crossing(frequency, gain)
        label = f"{LABELS[corner]}: {decibels(gain[:1])[0]:.1f} dB, {crossover / 1e6:.0f} MHz"
        magnitude.semilogx(frequency, decibels(gain), color=COLORS[corner], label=label)
        phase.semilogx(frequency, phase_degrees(gain), color=COLORS[corner])
    magnitude.set_ylabel("differential gain (dB)")
    magnitude.legend(fontsize=8, title="DC gain, unity-gain frequency", title_fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"OTA open-loop response, 1.35 pF a side ({source})")
    figure.tight_layout()
    save(figure, out / "datasheet_ota_gain.png", f"ota_ac at four corners, {source}")


# loop gains
def loops(runs, out, source):
    probes = [("hold_loop", "loop", "Hold loop"), ("cmfb_loop", "loop", "CMFB loop, hold phase"),
              ("booster_loop", "n", "N booster loop"), ("booster_loop", "p", "P booster loop")]
    figure, axes = plt.subplots(2, len(probes), figsize=(15, 7), sharex="col")
    for column, (bench, tag, title) in enumerate(probes):
        for corner in CORNERS:
            folder = run_folder(runs, bench, corner)
            print(f"datasheet: {title} at {corner} from {folder}")
            frequency, gain = loopgain.loop_gain(folder, tag)
            margin, crossover = loopgain.phase_margin(frequency, gain)
            label = f"{LABELS[corner]}: {margin:.1f} deg, {crossover / 1e6:.0f} MHz"
            axes[0][column].semilogx(frequency, decibels(gain), color=COLORS[corner], label=label)
            axes[1][column].semilogx(frequency, phase_degrees(gain), color=COLORS[corner])
        axes[0][column].set_title(title)
        axes[0][column].axhline(0, color="0.5", linewidth=0.8)
        axes[0][column].legend(fontsize=7, title="margin, crossover", title_fontsize=7)
        axes[1][column].axhline(-180, color="0.5", linewidth=0.8)
        axes[1][column].set_xlabel("frequency (Hz)")
        for axis in (axes[0][column], axes[1][column]):
            axis.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("loop phase (deg)")
    figure.suptitle(f"Loop gains by Tian's probe ({source})")
    figure.tight_layout()
    save(figure, out / "datasheet_loops.png", f"hold_loop, cmfb_loop and booster_loop at four corners, {source}")


# start-up and operation from enable
def startup(runs, out, source):
    figure, (biases, output, errors) = plt.subplots(3, 1, figsize=(10, 10))
    for corner in CORNERS:
        folder = run_folder(runs, "th_run", corner)
        print(f"datasheet: start-up at {corner} from {folder}")
        path = folder / "th_run.txt"
        names = [name for name in waves.names(path) if name.startswith("bias_")]
        time, wave = waves.read(path, ["clk", "en", "done", "vdd", "vind", "voutd"] + names)
        figures = th_run.measure(folder)
        threshold = wave["vdd"][0] / 2
        enable = first_rise(time, wave["en"], threshold, "en")
        done = first_rise(time, wave["done"], threshold, "done")
        since = [(t - enable) * 1e6 for t in time]
        if corner == "tt":
            for name in names:
                biases.plot(since, wave[name], linewidth=0.9, label=name[len("bias_"):])
            biases.axvline((done - enable) * 1e6, color="0.4", linestyle="--", linewidth=0.8)
            biases.axvline(figures["t_ready_us"], color="0.4", linestyle=":", linewidth=0.8)
            output.plot(since, wave["voutd"], color="black", linewidth=0.5)
            output.axvline((done - enable) * 1e6, color="0.4", linestyle="--", linewidth=0.8)
        pairs = th_run.held_samples(time, wave["clk"], wave["vind"], wave["voutd"], threshold, done)
        pairs = pairs[th_run.FIRST_SAMPLE - 1:]
        numbers = range(th_run.FIRST_SAMPLE, th_run.FIRST_SAMPLE + len(pairs))
        error = [(held - level) / th_run.FULL_SCALE * 100 for _, level, held in pairs]
        errors.plot(numbers, error, marker="o", color=COLORS[corner],
                    label=f"{LABELS[corner]}: ready {figures['t_ready_us']:.2f} us, "
                          f"worst {figures['hold_error_pct']:.4f} %FS")
    biases.set_xlabel("time from en (us)")
    biases.set_ylabel("bias node (V)")
    biases.set_title("Bias nodes at tt, done (dashed) and last bias settled (dotted)")
    biases.legend(fontsize=7, ncol=5)
    output.set_xlabel("time from en (us)")
    output.set_ylabel("voutp - voutn (V)")
    output.set_title("Differential output at tt: calibration, then full-scale levels of alternating sign")
    errors.axhspan(-0.1, 0.1, color="0.9", zorder=0)
    errors.set_xlabel("held sample after done")
    errors.set_ylabel("held error (%FS)")
    errors.set_title("Held-sample error at the end of each hold")
    errors.legend(fontsize=8)
    for axis in (biases, output, errors):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Whole track-and-hold from enable ({source})")
    figure.tight_layout()
    save(figure, out / "datasheet_startup.png", f"th_run at four corners, {source}")


# offset calibration
def calibration(runs, out, source):
    figure, (search, offsets) = plt.subplots(2, 1, figsize=(10, 8))
    raw, trimmed = [], []
    for number, folder in enumerate(sample_folders(runs, "calib", "tt"), start=1):
        print(f"datasheet: calibration sample {number} from {folder}")
        time, wave = waves.read(folder / "calib.txt", ["clk", "vdd", "en", "done", "strobe", "voutd"])
        figures = calib.measure(folder, BETA)
        threshold = wave["vdd"][0] / 2
        enable = first_rise(time, wave["en"], threshold, "en")
        done = first_rise(time, wave["done"], threshold, "done")
        window = [(t, v) for t, v in zip(time, wave["voutd"]) if enable <= t <= done]
        search.plot([(t - enable) * 1e6 for t, _ in window], [v for _, v in window], linewidth=0.5)
        raw.append(figures["offset_raw_mv"])
        trimmed.append(figures["offset_trimmed_mv"])
    search.set_xlabel("time from en (us)")
    search.set_ylabel("voutp - voutn (V)")
    search.set_title(f"Open-loop output through the search, {len(raw)} mismatch samples at tt")
    samples = range(1, len(raw) + 1)
    offsets.bar([k - 0.2 for k in samples], raw, width=0.4, color="0.6", label="at mid-code (signed)")
    offsets.bar([k + 0.2 for k in samples], trimmed, width=0.4, color="black", label="after the search (magnitude)")
    offsets.axhspan(-1.5, 1.5, color="0.92", zorder=0)
    offsets.set_xlabel("mismatch sample")
    offsets.set_ylabel("input-referred offset (mV)")
    offsets.set_title(f"Offset before and after trim: raw {min(raw):.2f} to {max(raw):.2f} mV, "
                      f"trimmed worst {max(trimmed):.3f} mV")
    offsets.set_xticks(list(samples))
    offsets.legend(fontsize=8)
    for axis in (search, offsets):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Offset calibration at enable ({source})")
    figure.tight_layout()
    save(figure, out / "datasheet_calibration.png", f"calib, mismatch samples at tt, {source}")


# input switch on-resistance
def switch(runs, out, source):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        path = pathlib.Path(runs) / "unit" / corner / "bootstrap_ron.log"
        print(f"datasheet: input switch at {corner} from {path}")
        figures = unit_figures(path)
        missing = [key for key in RON_POINTS if f"ron_{key}_ohm" not in figures]
        if missing:
            raise SheetError(f"{path}: no Ron at {', '.join(missing)}")
        levels = [RON_POINTS[key] for key in RON_POINTS]
        values = [figures[f"ron_{key}_ohm"] for key in RON_POINTS]
        axis.plot(levels, values, marker="o", color=COLORS[corner], label=LABELS[corner])
    axis.set_xlabel("input level (V)")
    axis.set_ylabel("on-resistance (ohm)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Bootstrapped input switch on-resistance, 100 uA ({source})")
    figure.tight_layout()
    save(figure, out / "datasheet_switch.png", f"unit bench bootstrap_ron at four corners, {source}")


DRAWINGS = {"settling": (settling, "extracted OTA"), "ota_gain": (ota_gain, "extracted OTA"),
            "loops": (loops, "extracted OTA"), "startup": (startup, "extracted OTA"),
            "calibration": (calibration, "extracted OTA"), "switch": (switch, "schematic")}


def main(argv):
    parser = argparse.ArgumentParser(description="draw the datasheet figures from signoff sim runs")
    parser.add_argument("runs", help="folder with one signoff sim --out folder for each bench, and unit/CORNER")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--only", nargs="*", choices=sorted(DRAWINGS), default=sorted(DRAWINGS))
    arguments = parser.parse_args(argv[1:])
    out = pathlib.Path(arguments.out)
    if not out.is_dir():
        print(f"datasheet: {out}: no such folder", file=sys.stderr)
        return 1
    for name in arguments.only:
        drawing, source = DRAWINGS[name]
        try:
            drawing(arguments.runs, out, source)
        except (SheetError, waves.WaveError, transient.MeasureError, ValueError) as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
