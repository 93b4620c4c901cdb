"""Hold-phase settling of the track-and-hold"""

import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import stress, transient, waves
else:
    from . import stress, transient, waves

CELL = pathlib.Path(__file__).resolve().parents[2] / "cells" / "lahsh_bootstrap.spice"
BAND = 1e-3
FINAL_WINDOW = 5e-9
LONG_HOLD = 150e-9
HOLD_END = 1e-9
FULL_SCALE_STEP = 0.4


def long_holds(time, clock, threshold):
    """(start, end) of every hold phase longer than LONG_HOLD: clk low between a fall and a rise."""
    falls = transient.crossings(time, clock, threshold, "fall")
    rises = transient.crossings(time, clock, threshold, "rise")
    holds = []
    for start in falls:
        end = next((rise for rise in rises if rise > start), None)
        if end is not None and end - start > LONG_HOLD:
            holds.append((start, end))
    return holds


def measure(folder):
    """Settling time of each stretched hold phase, by the sign of its held value."""
    names = ["clk", "en", "vdd", "voutd", "top_p", "top_n", "vcmx", "rail_high", "rail_low"]
    time, wave = waves.read(pathlib.Path(folder) / "settle.txt", names)
    threshold = wave["vdd"][0] / 2
    figures = {}
    for start, end in long_holds(time, wave["clk"], threshold):
        # stop short of the rising edge, before the next track phase begins
        end -= HOLD_END
        final = transient.mean_over(time, wave["voutd"], end - FINAL_WINDOW, end)
        if abs(final) < FULL_SCALE_STEP:
            raise transient.MeasureError(f"hold at {start * 1e9:.1f} ns holds {final:.3f} V, not a full-scale level")
        name = "t_settle_rise_ns" if final > 0 else "t_settle_fall_ns"
        settle = transient.settling_time(time, wave["voutd"], start, end, final, BAND)
        print(f"settle: hold at {start * 1e9:.1f} ns, final {final:+.4f} V, settled in {settle * 1e9:.2f} ns",
              file=sys.stderr)
        figures[name] = max(figures.get(name, 0.0), settle * 1e9)
    for name in ("t_settle_rise_ns", "t_settle_fall_ns"):
        if name not in figures:
            raise transient.MeasureError(f"no stretched hold gives {name}")
    figures["t_settle_ns"] = max(figures["t_settle_rise_ns"], figures["t_settle_fall_ns"])

    # top-plate residual at the end of the track phase before each stretched hold
    residual = 0.0
    for start, _ in long_holds(time, wave["clk"], threshold):
        reference = transient.value_at(time, wave["vcmx"], start)
        for plate in ("top_p", "top_n"):
            residual = max(residual, abs(transient.value_at(time, wave[plate], start) - reference))
    figures["top_residual_mv"] = residual * 1e3

    # lowest vcmx after enable
    enable = transient.crossings(time, wave["en"], threshold, "rise")
    if not enable:
        raise transient.MeasureError("en never rises")
    figures["vcmx_min_mv"] = transient.least_after(time, wave["vcmx"], enable[0]) * 1e3

    # phase rails: mean and peak-to-peak droop over the last whole clk cycle before the first stretched hold
    start, end = settled_cycle(time, wave["clk"], threshold)
    for rail in ("rail_high", "rail_low"):
        low, high, mean = rail_span(time, wave[rail], start, end)
        print(f"settle: {rail} from {low:.4f} V to {high:.4f} V over {start * 1e9:.1f} to {end * 1e9:.1f} ns",
              file=sys.stderr)
        figures[f"{rail}_mean_v"] = mean
        figures[f"{rail}_droop_mv"] = (high - low) * 1e3
    return figures


def settled_cycle(time, clock, threshold):
    """(start, end) of the last clk cycle, rise to rise, that ends before the first stretched hold begins."""
    holds = long_holds(time, clock, threshold)
    if not holds:
        raise transient.MeasureError("no stretched hold")
    rises = [rise for rise in transient.crossings(time, clock, threshold, "rise") if rise < holds[0][0]]
    if len(rises) < 2:
        raise transient.MeasureError("no whole clk cycle before the first stretched hold")
    return rises[-2], rises[-1]


def rail_span(time, values, start, end):
    """Lowest, highest and mean value from start to end."""
    inside = [value for instant, value in zip(time, values) if start <= instant <= end]
    inside += [transient.value_at(time, values, start), transient.value_at(time, values, end)]
    return min(inside), max(inside), transient.mean_over(time, values, start, end)


def main(argv):
    folder = argv[1] if len(argv) > 1 else "."
    return waves.report("settle", lambda: {**measure(folder), **stress.measure(folder, cell=CELL)},
                        (transient.MeasureError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
