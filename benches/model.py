"""Model bench: SNDR at full scale and 4.9 MHz"""

import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import lahsh_model  # noqa: E402

RATE = 10e6
SAMPLES = 4096
# 2003 is prime, so every sample falls on a new phase; 2003/4096 x 10 MHz = 4.890 MHz
PERIODS = 2003
SEED = 1


def figures(stage):
    """Spectrum of a noisy full-scale record, and the figures that went into it"""
    frequency = PERIODS / SAMPLES * RATE
    signal, slope = lahsh_model.sine_record(frequency, RATE, SAMPLES, lahsh_model.FULL_SCALE / 2)
    held = lahsh_model.held_output(stage, signal, slope, numpy.random.default_rng(SEED))
    found = lahsh_model.spectrum(held, PERIODS)
    amplitude = found.pop("amplitude_dbfs")
    found.update({
        "input_mhz": frequency / 1e6,
        "samples": SAMPLES,
        "periods": PERIODS,
        "track_noise_uv": stage.track_noise * 1e6,
        "ktc_uv": math.sqrt(2) * lahsh_model.ktc_noise(stage.sampling_capacitance, stage.temperature) * 1e6,
        "hold_noise_uv": stage.hold_noise * 1e6,
        "output_noise_uv": lahsh_model.output_noise(stage) * 1e6,
        "sampling_pf": stage.sampling_capacitance * 1e12,
        "beta": lahsh_model.feedback_factor(stage),
        "ota_gain_swing_db": 20 * math.log10(0.8 / abs(float(lahsh_model.input_needed(stage, 0.4)
                                                             - lahsh_model.input_needed(stage, -0.4)))),
        "slew_v_per_us": lahsh_model.slew_rate(stage) / 1e6,
        # a hold starts from the reset output, so a full-scale level is a step of half the full scale
        "settle_model_ns": lahsh_model.settling_time(stage, lahsh_model.FULL_SCALE / 2,
                                                     1e-3 * lahsh_model.FULL_SCALE) * 1e9,
        "injection_gain_mv_per_v": (stage.injection[-1] - stage.injection[0])
                                   / (stage.injection_level[-1] - stage.injection_level[0]) * 1e3,
    })
    return found, amplitude


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, blocks in {folder}", file=sys.stderr)
    stage = blocks.collect(blocks.Runner(folder), temperature, RATE / SAMPLES)
    found, amplitude = figures(stage)
    with open(folder / "spectrum.csv", "w") as handle:
        handle.write("frequency_hz,amplitude_dbfs\n")
        for index, value in enumerate(amplitude):
            handle.write(f"{index * RATE / SAMPLES:.1f},{value:.3f}\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, lahsh_model.ModelError, blocks.waves.WaveError, blocks.transient.MeasureError,
            ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
