"""LAHSH track-and-hold model: errors and noise

Each function is one error of the flip-around track-and-hold, with its
equation. The parameters come from block simulations (model/blocks.py) at one
corner; the model then predicts the held differential output for a record of
input samples, which gives both the settled hold error and a spectrum.
"""

import math
from dataclasses import dataclass, field

import numpy

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0  # differential, peak to peak, V
SAMPLE_BEFORE_EDGE = 1e-9  # the next stage reads the held output 1 ns before the rising clk edge


class ModelError(Exception):
    """Parameters or inputs that the model cannot use"""


@dataclass
class Stage:
    """Parameters of the track-and-hold at one corner, each from a block simulation"""

    temperature: float  # K
    sampling_capacitance: float  # Cs, one side, F
    top_capacitance: float  # everything on a top plate, Cs included, F
    output_coupling: float  # top plate to its own output less to the other, F
    transfer_output: list  # OTA differential output, V
    transfer_input: list  # differential input that holds it, V
    transconductance: float  # differential output current over differential input, A/V
    slewing_current: float  # differential output current at full drive, A
    crossover_hz: float  # hold loop
    phase_margin_deg: float
    flip_delay: float  # falling clk edge to flip switches on, s
    hold_phase: float  # falling to rising clk edge, s
    delay_level: list  # level of one side about its common mode, V
    delay: list  # track delay of the differential sample at that level, s
    injection_level: list  # sampled differential level, V
    injection: list  # charge that the top-plate switches leave, over Cs, differential, V
    track_noise: float  # sampled charge noise over Cs, differential rms, V
    hold_noise: float  # hold-phase output noise, differential rms, V
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        if not 0 < self.sampling_capacitance < self.top_capacitance:
            raise ModelError("the top plate's capacitance must exceed Cs, and Cs must be positive")
        for name in ("transconductance", "slewing_current", "crossover_hz", "hold_phase", "temperature"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        if not 0 < self.phase_margin_deg < 180:
            raise ModelError(f"phase margin {self.phase_margin_deg} deg lies outside 0 to 180 deg")
        for output, inputs in (("transfer_output", "transfer_input"), ("delay_level", "delay"),
                               ("injection_level", "injection")):
            scale, values = getattr(self, output), getattr(self, inputs)
            if len(scale) != len(values) or len(scale) < 2:
                raise ModelError(f"{output} and {inputs} need two or more points of equal count")
            if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
                raise ModelError(f"{output} must increase")


def ktc_noise(capacitance, temperature):
    """Sampled noise of one capacitor, sqrt(kT/C), V rms.

    Any resistance in the sampling loop gives the same total, as long as the
    switch opens after the loop has settled."""
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def feedback_factor(stage):
    """beta = (Cs + Cc) / Ctop: the share of the output that the flip-around stage puts back on its top plate."""
    return (stage.sampling_capacitance + stage.output_coupling) / stage.top_capacitance


def flip_gain(stage):
    """g = Cs / (Cs + Cc): the reset sets the outputs to their common mode while the input is sampled,
    so a coupling Cc from a top plate to the outputs adds to the feedback capacitor only."""
    return stage.sampling_capacitance / (stage.sampling_capacitance + stage.output_coupling)


def input_needed(stage, output):
    """OTA differential input that holds a differential output, from its static transfer (offset included)."""
    output = numpy.asarray(output, dtype=float)
    low, high = stage.transfer_output[0], stage.transfer_output[-1]
    if numpy.any(output < low) or numpy.any(output > high):
        raise ModelError(f"output {output.min():.3f} to {output.max():.3f} V lies beyond the transfer's"
                         f" {low:.3f} to {high:.3f} V")
    return numpy.interp(output, stage.transfer_output, stage.transfer_input)


def injected(stage, sampled):
    """Charge that the opening top-plate switches leave on the top plates, over Cs, against the sampled level.

    Linear between the levels simulated, and along the end segments beyond them."""
    sampled = numpy.asarray(sampled, dtype=float)
    level, value = stage.injection_level, stage.injection
    inside = numpy.interp(sampled, level, value)
    below = value[0] + (sampled - level[0]) * (value[1] - value[0]) / (level[1] - level[0])
    above = value[-1] + (sampled - level[-1]) * (value[-1] - value[-2]) / (level[-1] - level[-2])
    return numpy.where(sampled < level[0], below, numpy.where(sampled > level[-1], above, inside))


def track_delay(stage, level):
    """Delay of the differential sample behind the input, at the level of each side about the common mode.

    The table comes from a differential drive, so it holds the even part of each side's delay, which is
    all that reaches the differential sample. Beyond the table the end values hold."""
    return numpy.interp(level, stage.delay_level, stage.delay)


def sampled_level(stage, signal, slope):
    """U_s = U - dU/dt x tau(U/2): the sample lags the input by the track delay at its own level.

    signal and slope are the differential input and its time derivative at the sampling instants; the
    delay is small beside the signal's period, so the first-order term is all."""
    signal = numpy.asarray(signal, dtype=float)
    return signal - numpy.asarray(slope, dtype=float) * track_delay(stage, signal / 2)


def static_output(stage, sampled):
    """Settled held output: V = g (U_s - q/Cs) - V_id(V) / beta, solved by iteration.

    Charge conservation on each top plate between the end of track (top at vcmx, outputs reset) and
    the settled hold (bottom plate on the output, top at vcmx plus the OTA's input) gives this."""
    gain, beta = flip_gain(stage), feedback_factor(stage)
    target = gain * (numpy.asarray(sampled, dtype=float) - injected(stage, sampled))
    output = target.copy()
    for _ in range(50):
        updated = target - input_needed(stage, output) / beta
        if numpy.max(numpy.abs(updated - output)) < 1e-12:
            return updated
        output = updated
    raise ModelError("the static hold did not converge: the OTA's gain is too low for the stage")


def loop_poles(stage):
    """Two-pole hold loop T(s) = wu / (s (1 + s/p2)) through the crossover wc and the margin PM:
    p2 = wc tan(PM), wu = wc sqrt(1 + (wc/p2)^2).

    A margin of 89 deg or more, which a loop with a zero below its crossover can show, is taken as
    one pole at the crossover (p2 a thousand times above it)."""
    crossover = 2 * math.pi * stage.crossover_hz
    if stage.phase_margin_deg >= 89.0:
        return crossover, 1e3 * crossover
    second = crossover * math.tan(math.radians(stage.phase_margin_deg))
    unity = crossover * math.sqrt(1 + (crossover / second) ** 2)
    return unity, second


def slew_rate(stage):
    """SR = I_slew / C_eff, with the load that the loop sees, C_eff = beta G / wu, V/s differential."""
    unity, _ = loop_poles(stage)
    load = feedback_factor(stage) * stage.transconductance / unity
    return stage.slewing_current / load


def settling_window(stage):
    """Time from the flip switches' closing to the next stage's reading of the held output."""
    window = stage.hold_phase - SAMPLE_BEFORE_EDGE - stage.flip_delay
    if window <= 0:
        raise ModelError(f"the flip switches close {stage.flip_delay * 1e9:.2f} ns into a"
                         f" {stage.hold_phase * 1e9:.2f} ns hold")
    return window


def settling_error(stage, step, time):
    """Error left after a step from the reset output, at a time after the flip switches close, V.

    Slewing at SR while the error exceeds SR/wu, beyond which the OTA's input stays inside its linear range;
    then the closed loop's two poles, x'' + p2 x' + wu p2 x = 0, from that error with the slew's slope."""
    step = numpy.asarray(step, dtype=float)
    unity, second = loop_poles(stage)
    rate = slew_rate(stage)
    linear = rate / unity
    size = numpy.abs(step)
    slewing = numpy.maximum(size - linear, 0.0) / rate
    start = numpy.minimum(size, linear)
    slope = numpy.where(size > linear, -rate, 0.0)
    roots = numpy.roots([1.0, second, unity * second]).astype(complex)
    if abs(roots[0] - roots[1]) < 1e-9 * abs(roots[0]):
        roots[1] *= 1 + 1e-6
    first = (slope - roots[1] * start) / (roots[0] - roots[1])
    left = numpy.clip(time - slewing, 0.0, None)
    error = (first * numpy.exp(roots[0] * left) + (start - first) * numpy.exp(roots[1] * left)).real
    error = numpy.where(time < slewing, size - rate * time, error)
    return numpy.sign(step) * error


def settling_time(stage, step, band):
    """Time from the falling clk edge until the error stays within band, by the settling model, s.

    The search runs to 20 hold phases, so a stage that misses its window still gives its figure."""
    times = numpy.linspace(0.0, 20 * stage.hold_phase, 200001)
    errors = numpy.abs(settling_error(stage, numpy.full_like(times, step), times))
    outside = numpy.nonzero(errors > band)[0]
    if len(outside) and outside[-1] == len(times) - 1:
        raise ModelError(f"the settling model does not settle within {20 * stage.hold_phase * 1e9:.0f} ns")
    return stage.flip_delay + (times[outside[-1] + 1] if len(outside) else 0.0)


def output_noise(stage):
    """sigma^2 = (g sigma_track)^2 + sigma_hold^2: the sampled charge noise reaches the output through the
    flip gain, and the hold phase adds its own; both from .noise, since ngspice has no periodic noise analysis."""
    return math.hypot(flip_gain(stage) * stage.track_noise, stage.hold_noise)


def held_output(stage, signal, slope, random=None):
    """Held differential output for input samples (values and slopes at the sampling instants).

    random, a numpy Generator, adds the noise; without it the output is noiseless."""
    sampled = sampled_level(stage, signal, slope)
    settled = static_output(stage, sampled)
    output = settled - settling_error(stage, settled, settling_window(stage))
    if random is not None:
        output = output + random.normal(0.0, output_noise(stage), size=output.shape)
    return output


def hold_error(stage, levels):
    """Settled hold error at DC input levels, held output less input, V."""
    levels = numpy.asarray(levels, dtype=float)
    return held_output(stage, levels, numpy.zeros_like(levels)) - levels


def sine_record(frequency, rate, samples, amplitude, phase=0.0):
    """Coherent sine sampled at rate: (values, slopes)."""
    times = numpy.arange(samples) / rate
    angle = 2 * math.pi * frequency * times + phase
    return amplitude * numpy.sin(angle), amplitude * 2 * math.pi * frequency * numpy.cos(angle)


def spectrum(output, cycles, harmonics=5):
    """SNDR, SNR, SFDR and HD2, HD3 (dB) of a coherent record holding cycles periods, with no window.

    Bins: DC out; the signal at bin cycles; harmonic k at k cycles folded into the first Nyquist zone."""
    output = numpy.asarray(output, dtype=float)
    count = len(output)
    if count < 16 or not 0 < cycles < count / 2:
        raise ModelError(f"{count} samples cannot hold {cycles} coherent periods")
    if not numpy.all(numpy.isfinite(output)):
        raise ModelError("the record holds values that are not finite")
    if math.gcd(int(cycles), count) != 1:
        raise ModelError(f"{cycles} periods in {count} samples repeat the same codes; use a count prime to it")
    # amplitude of each bin, and its mean-square power
    amplitude = 2 * numpy.abs(numpy.fft.rfft(output)) / count
    amplitude[0] /= 2
    if count % 2 == 0:
        amplitude[-1] /= 2
    power = amplitude ** 2 / 2
    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0

    def folded(order):
        place = (order * cycles) % count
        return min(place, count - place)

    distortion = {order: power[folded(order)] for order in range(2, harmonics + 1)}
    noise = rest.copy()
    for order in distortion:
        noise[folded(order)] = 0.0
    figures = {
        "sndr_db": 10 * math.log10(signal / rest.sum()),
        "snr_db": 10 * math.log10(signal / noise.sum()),
        "sfdr_db": 10 * math.log10(signal / rest.max()),
        "hd2_db": 10 * math.log10(distortion[2] / signal) if distortion[2] > 0 else -math.inf,
        "hd3_db": 10 * math.log10(distortion[3] / signal) if distortion[3] > 0 else -math.inf,
    }
    figures["amplitude_dbfs"] = 20 * numpy.log10(numpy.maximum(amplitude, 1e-15) / (FULL_SCALE / 2))
    return figures
