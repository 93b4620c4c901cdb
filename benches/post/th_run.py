"""Whole track-and-hold run: start-up, held samples and supply current"""

import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import transient, waves
else:
    from . import transient, waves

FULL_SCALE = 1.0
BIAS_BAND = 2e-3
HOLD_END = 1e-9
FIRST_SAMPLE = 3
LEAST_SAMPLES = 4
LEAST_LEVEL = 0.45


def held_samples(time, clock, sampled, held, threshold, after):
    """(input at each hold start, output at that hold's end) for holds starting after a time."""
    falls = [t for t in transient.crossings(time, clock, threshold, "fall") if t > after]
    rises = transient.crossings(time, clock, threshold, "rise")
    pairs = []
    for start in falls:
        end = next((rise for rise in rises if rise > start), None)
        if end is None:
            break
        pairs.append((start, transient.value_at(time, sampled, start),
                      transient.value_at(time, held, end - HOLD_END)))
    return pairs


def measure(folder):
    path = pathlib.Path(folder) / "th_run.txt"
    biases = [name for name in waves.names(path) if name.startswith("bias_")]
    if not biases:
        raise transient.MeasureError(f"{path}: no bias_ columns")
    time, wave = waves.read(path, ["clk", "en", "done", "vdd", "vind", "voutd", "idd"] + biases)
    threshold = wave["vdd"][0] / 2

    # enable and done
    enable = transient.crossings(time, wave["en"], threshold, "rise")
    done = transient.crossings(time, wave["done"], threshold, "rise")
    if not enable:
        raise transient.MeasureError("en never rises")
    if not done or done[0] < enable[0]:
        raise transient.MeasureError("done never rises after en")
    enable, done = enable[0], done[0]
    print(f"th_run: en at {enable * 1e6:.3f} us, done at {done * 1e6:.3f} us", file=sys.stderr)

    # last bias to settle, sampled at rising clk edges
    edges = [t for t in transient.crossings(time, wave["clk"], threshold, "rise") if t > enable]
    ready = done
    for name in biases:
        samples = [transient.value_at(time, wave[name], t) for t in edges]
        settled = transient.settled_from(edges, samples, BIAS_BAND)
        print(f"th_run: {name} settles at {settled * 1e6:.3f} us to {samples[-1]:.4f} V", file=sys.stderr)
        ready = max(ready, settled)

    # held samples from the third after done
    pairs = held_samples(time, wave["clk"], wave["vind"], wave["voutd"], threshold, done)[FIRST_SAMPLE - 1:]
    if len(pairs) < LEAST_SAMPLES:
        raise transient.MeasureError(f"only {len(pairs)} held samples after done")
    worst = 0.0
    for (start, level, output), (_, next_level, _) in zip(pairs, pairs[1:] + [(0, -pairs[-1][1], 0)]):
        if abs(level) < LEAST_LEVEL or level * next_level > 0:
            raise transient.MeasureError(f"sample at {start * 1e6:.3f} us is not a full-scale level of alternating sign")
        error = abs(output - level) / FULL_SCALE * 100
        print(f"th_run: sample at {start * 1e6:.3f} us in {level:+.4f} V held {output:+.4f} V error {error:.4f} %FS",
              file=sys.stderr)
        worst = max(worst, error)

    # supply current over whole clock cycles after the first sample
    window = [t for t in edges if t > pairs[0][0]]
    if len(window) < 2:
        raise transient.MeasureError("fewer than one whole clock cycle after the first sample")
    current = transient.mean_over(time, wave["idd"], window[0], window[-1])
    if current <= 0:
        raise transient.MeasureError(f"supply current {current:.3g} A is not drawn from vdd")

    # lowest vcmx after enable
    if "bias_vcmx" not in wave:
        raise transient.MeasureError(f"{path}: no bias_vcmx column")
    vcmx = transient.least_after(time, wave["bias_vcmx"], enable)

    return {"t_ready_us": (ready - enable) * 1e6, "t_done_us": (done - enable) * 1e6,
            "hold_error_pct": worst, "idd_ma": current * 1e3, "vcmx_min_mv": vcmx * 1e3}


def main(argv):
    folder = argv[1] if len(argv) > 1 else "."
    return waves.report("th_run", lambda: measure(folder), (transient.MeasureError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
