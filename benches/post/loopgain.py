"""Loop gain and phase margin by Tian's method"""

import cmath
import math
import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import waves
else:
    from . import waves


def tian(voltage_run, current_run):
    """Loop gain from a probe run with voltage and one with current injection.

    Each run gives (v, i): the voltage at the probe's injected node and the
    current through the probe source, for unit injection. The probe source
    runs from the injected node b to the loop's driving node a, and the
    current source injects into b.
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    gains = []
    for a, b, c, d in zip(v1, i1, v2, i2):
        denominator = 2 * (b * c - a * d) + a + d
        gains.append(-1 / (1 - 1 / denominator))
    return gains


def crossings(frequency, gain):
    """Unity-gain crossings of |T| going down, with the phase margin at each."""
    phase = [cmath.phase(value) for value in gain]
    unwrapped = [phase[0]]
    for value in phase[1:]:
        step = value - unwrapped[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        unwrapped.append(unwrapped[-1] + step)
    if abs(unwrapped[0]) > math.pi / 2:
        raise ValueError("loop gain is not positive at the lowest frequency: the probe or sign is wrong")

    found = []
    for k in range(len(gain) - 1):
        low, high = abs(gain[k]), abs(gain[k + 1])
        if low >= 1 > high:
            # interpolate in log frequency and log magnitude
            share = math.log(low) / (math.log(low) - math.log(high))
            at = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
            angle = unwrapped[k] + share * (unwrapped[k + 1] - unwrapped[k])
            found.append((at, 180 + math.degrees(angle)))
    return found


def phase_margin(frequency, gain):
    """Worst phase margin over every unity-gain crossing, and its frequency."""
    found = crossings(frequency, gain)
    if not found:
        raise ValueError("|T| never crosses unity")
    if abs(gain[0]) < 10:
        raise ValueError(f"|T| is only {abs(gain[0]):.3g} at the lowest frequency")
    frequency_at, margin = min(found, key=lambda item: item[1])
    return margin, frequency_at


def loop_gain(folder, tag):
    """Frequencies and loop gain from the two runs of one probe."""
    names = ["probe_v", "probe_i"]
    folder = pathlib.Path(folder)
    frequency, first = waves.read(folder / f"loop_{tag}_v.txt", names, complex_values=True)
    other, second = waves.read(folder / f"loop_{tag}_i.txt", names, complex_values=True)
    if len(other) != len(frequency) or any(abs(x - y) > 1e-6 * x for x, y in zip(frequency, other)):
        raise waves.WaveError(f"loop_{tag}: the two runs have different frequencies")
    return frequency, tian((first[names[0]], first[names[1]]), (second[names[0]], second[names[1]]))


def measure(folder, tag):
    """Read the two runs of one probe and return (margin, crossover)."""
    return phase_margin(*loop_gain(folder, tag))


def main(argv):
    """Print pm_deg (tag loop) or pm_<tag>_deg for each tag given."""
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(".")
    tags = argv[2:] or ["loop"]
    for tag in tags:
        print(f"loopgain: reading probe {tag} in {folder}", file=sys.stderr)
        margin, crossover = measure(folder, tag)
        name = "" if tag == "loop" else f"{tag}_"
        print(f"pm_{name}deg = {margin:.2f}")
        print(f"ugf_{name}mhz = {crossover / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (waves.WaveError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
