"""Power-down current and switch stress of the track-and-hold"""

import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import stress, transient, waves
else:
    from . import stress, transient, waves

CELL = pathlib.Path(__file__).resolve().parents[2] / "cells" / "lahsh_bootstrap.spice"
SETTLE = 400e-9        # from en falling or clk stopping to the start of a current window
EDGE_GUARD = 5e-9      # from the end of a window to the next edge of clk or of the reference
REFERENCE_SETTLE = 50e-9  # from a reference left on to the start of its window
REFERENCE_ON = 5e-6    # a reference above this is on, in A
MIN_WINDOW = 500e-9    # shortest current window
ENTRY_BEFORE = 5e-9    # entry window, before en falls
ENTRY_AFTER = 100e-9   # entry window, after en falls
MIN_STOP = 1e-6        # shortest clk stop while en is low
RAIL_BAND = 5e-3       # rails settled within this of their level at the end of the record
RAIL_QUIET = 500e-9    # shortest record after the rails settle
OP_START = "powerdown: operating point"
OP_DONE = "powerdown: operating point done"


def enable_edges(time, enable, threshold):
    """The first fall of en after it has risen, and the next rise."""
    rises = transient.crossings(time, enable, threshold, "rise")
    falls = transient.crossings(time, enable, threshold, "fall")
    fall = next((edge for edge in falls if rises and edge > rises[0]), None)
    if fall is None:
        raise transient.MeasureError("en never falls after it has risen")
    rise = next((edge for edge in rises if edge > fall), None)
    if rise is None:
        raise transient.MeasureError("en never rises again after it falls")
    return fall, rise


def clock_stop(time, clock, threshold, fall, rise):
    """(start, end) of the longest stretch without a clk edge while en is low."""
    edges = sorted(transient.crossings(time, clock, threshold, "rise")
                   + transient.crossings(time, clock, threshold, "fall"))
    inside = [fall] + [edge for edge in edges if fall < edge < rise] + [rise]
    start, end = max(zip(inside, inside[1:]), key=lambda pair: pair[1] - pair[0])
    if end - start < MIN_STOP:
        raise transient.MeasureError(f"clk stops for {(end - start) * 1e9:.1f} ns while en is low, "
                                     f"less than {MIN_STOP * 1e9:.0f} ns")
    if start - fall < SETTLE + MIN_WINDOW:
        raise transient.MeasureError(f"clk runs for {(start - fall) * 1e9:.1f} ns after en falls, "
                                     f"too short for a window")
    return start, end


def mean_current(time, current, label, start, stop):
    """Mean supply current over a window of at least MIN_WINDOW, in uA."""
    if stop - start < MIN_WINDOW:
        raise transient.MeasureError(f"{label} window of {(stop - start) * 1e9:.1f} ns, "
                                     f"less than {MIN_WINDOW * 1e9:.0f} ns")
    mean = transient.mean_over(time, current, start, stop)
    print(f"powerdown: {label} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, mean {mean * 1e6:.4g} uA",
          file=sys.stderr)
    return mean * 1e6


def rail_extremes(time, high, low, start, stop):
    """Highest rail_high and lowest rail_low from start to stop, in V."""
    inside = [k for k, instant in enumerate(time) if start <= instant <= stop]
    if not inside:
        raise transient.MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return max(high[k] for k in inside), min(low[k] for k in inside)


def rail_settling(time, high, low, rise):
    """Time from en rising until both rails stay within RAIL_BAND of their final levels, in ns."""
    settled = max(transient.settling_time(time, rail, rise, time[-1], rail[-1], RAIL_BAND) for rail in (high, low))
    if time[-1] - (rise + settled) < RAIL_QUIET:
        raise transient.MeasureError(f"the rails settle {settled * 1e9:.1f} ns after en rises, "
                                     f"too near the end of the record")
    print(f"powerdown: rails within {RAIL_BAND * 1e3:.0f} mV {settled * 1e9:.1f} ns after en rises",
          file=sys.stderr)
    return settled * 1e9


def first_rise_after(time, values, threshold, instant, label):
    """Delay from instant to the first rise of values through threshold, in ns."""
    rise = next((edge for edge in transient.crossings(time, values, threshold, "rise") if edge > instant), None)
    if rise is None:
        raise transient.MeasureError(f"{label} never rises after {instant * 1e9:.1f} ns")
    return (rise - instant) * 1e9


def reference_left_on(time, reference, stop_start, stop_end):
    """(start, end) of the one stretch in which a reference flows into iref during the clk stop."""
    rises = [edge for edge in transient.crossings(time, reference, REFERENCE_ON, "rise")
             if stop_start < edge < stop_end]
    falls = [edge for edge in transient.crossings(time, reference, REFERENCE_ON, "fall")
             if stop_start < edge < stop_end]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise transient.MeasureError(f"{len(rises)} rises and {len(falls)} falls of a reference left on "
                                     f"during the clk stop, expected one of each")
    if rises[0] < stop_start + SETTLE + MIN_WINDOW:
        raise transient.MeasureError(f"a reference is left on {(rises[0] - stop_start) * 1e9:.1f} ns after "
                                     f"clk stops, too soon for the window before it")
    return rises[0], falls[0]


def operating_point(log):
    """Check that the operating point section of the log converged."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise transient.MeasureError(f"{path}: no such file")
    sections, current = [], None
    for line in path.read_text().splitlines():
        text = line.strip()
        if text.startswith(OP_DONE):
            if current is None:
                raise transient.MeasureError(f"{path}: an operating point ends that never started")
            sections.append(current)
            current = None
        elif text.startswith(OP_START):
            current = []
        elif current is not None:
            current.append(text)
    if current is not None:
        raise transient.MeasureError(f"{path}: an operating point never finished")
    if len(sections) != 1:
        raise transient.MeasureError(f"{path}: {len(sections)} operating points, expected one")
    section = sections[0]
    stepping = [text for text in section if "stepping" in text.lower()]
    failed = [text for text in section if "transient op" in text.lower() or text.lower().startswith("error")]
    if stepping and "failed" in stepping[-1].lower():
        failed.append(stepping[-1])
    if failed:
        raise transient.MeasureError(f"the operating point did not converge: {failed[0]}")
    print("powerdown: operating point converged", file=sys.stderr)


def first_point(time, wave, threshold):
    """Figures of the record's first point, the operating point with en low and the latch resolved."""
    if wave["en"][0] > threshold:
        raise transient.MeasureError("en is high in the operating point")
    if abs(wave["latch_q"][0] - wave["latch_q_b"][0]) < threshold:
        raise transient.MeasureError(f"the latch sits at {wave['latch_q'][0]:.3f} and {wave['latch_q_b'][0]:.3f} V "
                                     f"in the operating point, not in either state")
    print(f"powerdown: operating point at {time[0] * 1e9:.1f} ns", file=sys.stderr)
    return {"idd_op_ua": wave["idd"][0] * 1e6, "keeper_op_na": wave["keeper"][0] * 1e9,
            "rail_high_op_v": wave["rail_high"][0], "rail_low_op_v": wave["rail_low"][0]}


def measure(folder, cell=None):
    """Supply current and rails with en low, stress in three windows and in the operating point, the
    rails and phi1e after en rises, and a reference left on."""
    folder = pathlib.Path(folder)
    names = ["clk", "en", "vdd", "idd", "reference_current", "reference_pin", "rail_high", "rail_low", "keeper",
             "latch_q", "latch_q_b", "phi1e"]
    time, wave = waves.read(folder / "powerdown.txt", names)
    threshold = wave["vdd"][0] / 2
    operating_point(folder / "run.log")
    figures = first_point(time, wave, threshold)
    fall, rise = enable_edges(time, wave["en"], threshold)
    stop_start, stop_end = clock_stop(time, wave["clk"], threshold, fall, rise)
    left_start, left_end = reference_left_on(time, wave["reference_current"], stop_start, stop_end)
    figures["idd_off_running_ua"] = mean_current(time, wave["idd"], "en low, clk running", fall + SETTLE, stop_start)
    figures["idd_off_stopped_ua"] = mean_current(time, wave["idd"], "en low, clk stopped", stop_start + SETTLE,
                                                 left_start - EDGE_GUARD)
    window = (left_start + REFERENCE_SETTLE, left_end - EDGE_GUARD)
    figures["iref_left_on_ua"] = mean_current(time, wave["reference_current"], "reference left on, iref", *window)
    figures["iref_left_on_v"] = transient.mean_over(time, wave["reference_pin"], *window)
    figures["idd_iref_left_on_ua"] = mean_current(time, wave["idd"], "reference left on, vdd", *window)
    figures["rail_high_off_v"], figures["rail_low_off_v"] = rail_extremes(
        time, wave["rail_high"], wave["rail_low"], fall + ENTRY_AFTER, rise)
    figures["rail_settle_ns"] = rail_settling(time, wave["rail_high"], wave["rail_low"], rise)
    figures["phi1e_delay_ns"] = first_rise_after(time, wave["phi1e"], threshold, rise, "phi1e")
    windows = {
        "stress_entry_mv": (fall - ENTRY_BEFORE, fall + ENTRY_AFTER),
        "stress_off_mv": (fall + ENTRY_AFTER, rise),
        "stress_exit_mv": (rise, time[-1]),
    }
    figures.update(stress.measure(folder, cell=cell, windows=windows, first="stress_op_mv"))
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else "."
    return waves.report("powerdown", lambda: measure(folder, cell=CELL), (transient.MeasureError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
