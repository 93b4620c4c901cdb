"""Offset calibration: decisions, trimmed and raw offset"""

import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import th_run, transient, waves
else:
    from . import th_run, transient, waves

BITS = 6
SKIP_HOLDS = 2
MEAN_HOLDS = 2
RELEASE_LEAD = 1e-9


def decisions(time, wave, threshold, start, stop):
    """Output difference at each latch firing (falling clk edge with strobe high), and output common mode
    against vcm at each reset release, which shows that the OTA has left saturation before it integrates."""
    falls = [t for t in transient.crossings(time, wave["clk"], threshold, "fall") if start < t < stop]
    strobes = [t for t in falls if transient.value_at(time, wave["strobe"], t) > threshold]
    releases = [t - RELEASE_LEAD for t in transient.crossings(time, wave["rst"], threshold, "fall") if start < t < stop]
    return ([transient.value_at(time, wave["voutd"], t) for t in strobes],
            [transient.value_at(time, wave["voutc"], t) for t in releases])


def held_offset(time, wave, threshold, start, stop):
    """Mean held output of the last holds in a window, after SKIP_HOLDS."""
    pairs = th_run.held_samples(time, wave["clk"], wave["voutd"], wave["voutd"], threshold, start)
    held = [output for instant, _, output in pairs if instant < stop][SKIP_HOLDS:]
    if len(held) < MEAN_HOLDS:
        raise transient.MeasureError(f"only {len(held)} settled holds between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return sum(held[-MEAN_HOLDS:]) / MEAN_HOLDS


def measure(folder, beta):
    names = ["clk", "vdd", "en", "done", "force", "strobe", "rst", "voutd", "voutc"]
    time, wave = waves.read(pathlib.Path(folder) / "calib.txt", names)
    threshold = wave["vdd"][0] / 2
    enable = transient.crossings(time, wave["en"], threshold, "rise")
    done = transient.crossings(time, wave["done"], threshold, "rise")
    force = transient.crossings(time, wave["force"], threshold, "rise")
    if not enable or not done or not force or not enable[0] < done[0] < force[0]:
        raise transient.MeasureError("en, done and force do not rise in that order")
    enable, done, force = enable[0], done[0], force[0]

    # decisions of the search
    strobes, releases = decisions(time, wave, threshold, enable, done)
    if len(strobes) != BITS or len(releases) != BITS:
        raise transient.MeasureError(f"{len(strobes)} strobes and {len(releases)} reset releases, expected {BITS}")
    figures = {}
    for bit, value in zip(range(BITS - 1, -1, -1), strobes):
        print(f"calib: bit {bit} decided on {value * 1e3:+.2f} mV", file=sys.stderr)
        figures[f"strobe_b{bit}_mv"] = value * 1e3
    figures["min_strobe_mv"] = min(abs(value) for value in strobes) * 1e3
    figures["recovered_mv"] = max(abs(value) for value in releases) * 1e3

    # offsets referred to the OTA input
    trimmed = held_offset(time, wave, threshold, done, force)
    raw = held_offset(time, wave, threshold, force, time[-1])
    print(f"calib: held output {trimmed * 1e3:+.3f} mV trimmed, {raw * 1e3:+.3f} mV at mid-code", file=sys.stderr)
    figures["offset_trimmed_mv"] = abs(trimmed) * beta * 1e3
    figures["offset_raw_mv"] = raw * beta * 1e3
    return figures
