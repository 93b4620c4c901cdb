"""Model agreement bench: settled hold error, model against transistors"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import lahsh_model  # noqa: E402
from model import RATE, SAMPLES  # noqa: E402
from post import th_run, transient, waves  # noqa: E402

DECK = ROOT / "benches" / "model_agree.sp"
# the measured samples: holds that start after the alternating run
FIRST_SAMPLE = 1.1e-6
LEVELS = [0.5, -0.5, 0.25, -0.25, 0.5, -0.5]
LEVEL_TOLERANCE = 1e-3


def transistor_errors(folder):
    """(level, hold error) of each measured sample of the macro's run, V."""
    time, wave = waves.read(folder / "hold.txt", ["clk", "vdd", "vind", "voutd"])
    threshold = wave["vdd"][0] / 2
    pairs = th_run.held_samples(time, wave["clk"], wave["vind"], wave["voutd"], threshold, FIRST_SAMPLE)
    if len(pairs) != len(LEVELS):
        raise transient.MeasureError(f"{len(pairs)} held samples after {FIRST_SAMPLE * 1e6:.1f} us,"
                                     f" expected {len(LEVELS)}")
    found = []
    for (start, level, output), expected in zip(pairs, LEVELS):
        if abs(level - expected) > LEVEL_TOLERANCE:
            raise transient.MeasureError(f"sample at {start * 1e9:.1f} ns holds {level:+.4f} V,"
                                         f" expected {expected:+.4f} V")
        found.append((level, output - level))
    return found


def agreement(measured, modelled):
    """Worst difference of the two hold errors over the samples, %FS."""
    if len(measured) != len(modelled) or not measured:
        raise ValueError("the model and the transistors need the same samples")
    return max(abs(a - b) for a, b in zip(measured, modelled)) / lahsh_model.FULL_SCALE * 100


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    runner = blocks.Runner(folder)
    print("model_agree: transistor hold of the whole track-and-hold", file=sys.stderr)
    measured = transistor_errors(runner.run("transistors", DECK))
    print("model_agree: the model's blocks at the same corner", file=sys.stderr)
    stage = blocks.collect(runner, temperature, RATE / SAMPLES, held_levels_only=True)
    levels = [level for level, _ in measured]
    modelled = list(lahsh_model.hold_error(stage, levels))
    for (level, error), model_error in zip(measured, modelled):
        print(f"model_agree: {level:+.4f} V held with {error * 1e3:+.4f} mV on transistors, {model_error * 1e3:+.4f} mV"
              " by the model", file=sys.stderr)
    print(f"transistor_error_pct = {max(abs(error) for _, error in measured) * 100:.6g}")
    print(f"model_error_pct = {max(abs(error) for error in modelled) * 100:.6g}")
    print(f"error_diff_pct = {agreement([error for _, error in measured], modelled):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, lahsh_model.ModelError, waves.WaveError, transient.MeasureError,
            ValueError, KeyError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        sys.exit(1)
