"""Start-up hold release against the clk phases"""

import pathlib
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import transient, waves
else:
    from . import transient, waves

NAMES = ["clk", "vdd", "request", "let_go", "phi1s", "phi1e", "phi2f"]
PHASES = ["phi1s", "phi1e", "phi2f"]
LEAST_RUNS = 8
NEAR_EDGE = 1e-9
LOW_SHARE = 0.25
HIGH_SHARE = 0.75


def intervals_after(time, values, level, start):
    """Lengths between consecutive crossings of level after start, either direction."""
    edges = sorted(transient.crossings(time, values, level, "rise") + transient.crossings(time, values, level, "fall"))
    edges = [edge for edge in edges if edge > start]
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def partial_pulses(time, values, low, high, start):
    """Excursions after start that leave one level band and return to it without reaching the other."""
    state, partial, leaving = None, 0, None
    for instant, value in zip(time, values):
        if instant < start:
            continue
        band = "low" if value < low else "high" if value > high else None
        if band is None:
            leaving = state
            continue
        if leaving is not None and band == leaving:
            partial += 1
        state, leaving = band, None
    return partial


def run_figures(path):
    """Request, let-go and shortest phase pulses of one run."""
    time, wave = waves.read(path, NAMES)
    vdd = wave["vdd"][0]
    half = vdd / 2
    rises = transient.crossings(time, wave["clk"], half, "rise")
    falls = transient.crossings(time, wave["clk"], half, "fall")
    requests = transient.crossings(time, wave["request"], half, "fall")
    if len(requests) != 1:
        raise transient.MeasureError(f"{path.name}: cal_start falls {len(requests)} times, not once")
    request = requests[0]
    let_go = [instant for instant in transient.crossings(time, wave["let_go"], half, "rise") if instant >= request]
    if not let_go:
        raise transient.MeasureError(f"{path.name}: the hold never lets go after cal_start falls")
    let_go = let_go[0]

    # request against the clk edge before it
    before = [edge for edge in rises + falls if edge <= request]
    if not before:
        raise transient.MeasureError(f"{path.name}: cal_start falls before the first clk edge")
    last_edge = max(before)
    period_start = max(edge for edge in rises if edge <= request) if any(edge <= request for edge in rises) else 0.0

    # let-go against the track phase around it
    track_start = max((edge for edge in rises if edge <= let_go), default=None)
    track_end = min((edge for edge in falls if track_start is not None and edge > track_start), default=None)
    in_track = track_start is not None and track_end is not None and let_go < track_end
    margin = min(abs(let_go - edge) for edge in rises + falls)

    figures = {
        "request_ns": (request - period_start) * 1e9,
        "request_after_rise": last_edge in rises and request - last_edge <= NEAR_EDGE,
        "request_after_fall": last_edge in falls and request - last_edge <= NEAR_EDGE,
        "let_go_ns": (let_go - track_start) * 1e9 if track_start is not None else float("nan"),
        "in_track": in_track,
        "margin_ns": margin * 1e9,
        "partial": 0,
    }
    for phase in PHASES:
        widths = intervals_after(time, wave[phase], half, request)
        if len(widths) < 2:
            raise transient.MeasureError(f"{path.name}: {phase} has fewer than three edges after the release")
        figures[f"shortest_{phase}_ns"] = min(widths) * 1e9
        figures["partial"] += partial_pulses(time, wave[phase], LOW_SHARE * vdd, HIGH_SHARE * vdd, request)
    return figures


def run_number(path):
    return int(re.fullmatch(r"release_(\d+)", path.name).group(1))


def measure(folder):
    """Figures over every run of the sweep."""
    paths = [path for path in pathlib.Path(folder).glob("release_*") if re.fullmatch(r"release_\d+", path.name)]
    paths.sort(key=run_number)
    if len(paths) < LEAST_RUNS:
        raise transient.MeasureError(f"{folder}: {len(paths)} runs, at least {LEAST_RUNS} needed")
    figures = {"runs": len(paths)}
    runs = []
    for path in paths:
        run = run_figures(path)
        runs.append(run)
        where = "inside" if run["in_track"] else "outside"
        print(f"startup_release: {path.name}: cal_start falls {run['request_ns']:.2f} ns into the period, "
              f"the hold lets go {run['let_go_ns']:.2f} ns after a rising clk edge, {where} a track phase",
              file=sys.stderr)
        number = run_number(path)
        figures[f"run{number}_request_ns"] = run["request_ns"]
        figures[f"run{number}_let_go_ns"] = run["let_go_ns"]
    figures["requests_near_rise"] = sum(run["request_after_rise"] for run in runs)
    figures["requests_near_fall"] = sum(run["request_after_fall"] for run in runs)
    if not figures["requests_near_rise"] or not figures["requests_near_fall"]:
        raise transient.MeasureError("no run lets cal_start fall within 1 ns after each clk edge")
    figures["releases_in_track"] = sum(run["in_track"] for run in runs)
    figures["releases_outside_track"] = len(runs) - figures["releases_in_track"]
    figures["least_edge_margin_ns"] = min(run["margin_ns"] for run in runs)
    for phase in PHASES:
        figures[f"shortest_{phase}_ns"] = min(run[f"shortest_{phase}_ns"] for run in runs)
    figures["partial_pulses"] = sum(run["partial"] for run in runs)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else "."
    return waves.report("startup_release", lambda: measure(folder), (transient.MeasureError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
