"""Current of the bootstrapped switches while off, and bottom-plate order"""

import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import transient, waves
else:
    from . import transient, waves

# switch, its phase and the column of its current from vdd
SWITCHES = (("sample", "phi1s"), ("sample_partner", "phi1s"), ("top", "phi1e"), ("top_partner", "phi1e"),
            ("flip", "phi2f"), ("flip_partner", "phi2f"))
SETTLED = 150e-9
LONG_OFF = 150e-9
WINDOW = 10e-9
WINDOW_END = 1e-9
ORDER_EDGES = 5
BOOST_STEP = 0.02


def long_off_phases(time, phase, threshold):
    """(start, end) of each off phase longer than LONG_OFF after SETTLED: the phase low between a fall and a rise."""
    falls = [instant for instant in transient.crossings(time, phase, threshold, "fall") if instant > SETTLED]
    rises = transient.crossings(time, phase, threshold, "rise")
    found = []
    for start in falls:
        end = next((rise for rise in rises if rise > start), None)
        if end is not None and end - start > LONG_OFF:
            found.append((start, end))
    return found


def off_current(time, phase, current, clock, threshold):
    """Largest magnitude of the mean current over the last WINDOW of each long off phase.

    The window ends WINDOW_END before the last clk edge ahead of the phase's rise, since the other
    phases and the phase rails move from that edge on.
    """
    phases = long_off_phases(time, phase, threshold)
    if not phases:
        raise transient.MeasureError(f"no off phase longer than {LONG_OFF * 1e9:.0f} ns after {SETTLED * 1e9:.0f} ns")
    edges = sorted(transient.crossings(time, clock, threshold, "rise") + transient.crossings(time, clock, threshold, "fall"))
    worst = None
    for start, end in phases:
        edge = max((instant for instant in edges if start < instant < end), default=None)
        if edge is None or edge - start < WINDOW + WINDOW_END:
            raise transient.MeasureError(f"off phase from {start * 1e9:.1f} to {end * 1e9:.1f} ns has no clk edge "
                                         f"that ends it, or too short a time before it")
        mean = transient.mean_over(time, current, edge - WINDOW_END - WINDOW, edge - WINDOW_END)
        if worst is None or abs(mean) > abs(worst):
            worst = mean
    return worst


def bottom_plate_margin(time, clock, top_drive, sample_boost, threshold):
    """Least time from the top-plate switch falling below threshold to the sampling gate falling
    BOOST_STEP below its level at the falling clk edge, over the first ORDER_EDGES falling edges after
    SETTLED."""
    edges = [edge for edge in transient.crossings(time, clock, threshold, "fall") if edge > SETTLED][:ORDER_EDGES]
    if len(edges) < ORDER_EDGES:
        raise transient.MeasureError(f"{len(edges)} falling clk edges after {SETTLED * 1e9:.0f} ns, "
                                     f"expected {ORDER_EDGES}")
    rises = transient.crossings(time, clock, threshold, "rise")
    least = None
    for edge in edges:
        # each search ends at the next rising clk edge, or at the end of the record
        stop = next((rise for rise in rises if rise > edge), time[-1])
        boost = transient.value_at(time, sample_boost, edge)
        top_off = [instant for instant in transient.crossings(time, top_drive, 0.0, "fall") if edge < instant < stop]
        sample_falls = [instant for instant in transient.crossings(time, sample_boost, boost - BOOST_STEP, "fall")
                        if edge < instant < stop]
        if not top_off or not sample_falls:
            raise transient.MeasureError(f"edge at {edge * 1e9:.1f} ns: the top-plate switch or the sampling gate "
                                         "does not turn off before the next rising clk edge")
        order = sample_falls[0] - top_off[0]
        print(f"bootstrap_off: edge at {edge * 1e9:.1f} ns, top-plate switch off {top_off[0] * 1e9:.3f} ns, "
              f"sampling gate falls {sample_falls[0] * 1e9:.3f} ns", file=sys.stderr)
        if least is None or order < least:
            least = order
    return least


def measure(folder):
    """Each off switch's current from vdd in uA, the worst of them, and the bottom-plate margin in ns."""
    currents = [f"{switch}_current" for switch, _ in SWITCHES]
    names = ["clk", "vdd", "phi1e", "phi1s", "phi2f", *currents, "top_drive", "sample_boost"]
    time, wave = waves.read(pathlib.Path(folder) / "bootstrap_off.txt", names)
    threshold = wave["vdd"][0] / 2
    figures = {}
    for switch, phase in SWITCHES:
        current = off_current(time, wave[phase], wave[f"{switch}_current"], wave["clk"], threshold)
        print(f"bootstrap_off: {switch} draws {current * 1e6:+.4f} uA from vdd while off", file=sys.stderr)
        figures[f"{switch}_off_current_ua"] = current * 1e6
    figures["off_current_ua"] = max(abs(figures[f"{switch}_off_current_ua"]) for switch, _ in SWITCHES)
    figures["bottom_plate_margin_ns"] = bottom_plate_margin(time, wave["clk"], wave["top_drive"],
                                                            wave["sample_boost"], threshold) * 1e9
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else "."
    return waves.report("bootstrap_off", lambda: measure(folder), (transient.MeasureError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
