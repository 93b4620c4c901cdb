"""Model equations and the block readers that feed them"""

import cmath
import dataclasses
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import calib as calib_bench  # noqa: E402
import lahsh_model as model  # noqa: E402
import model_agree  # noqa: E402
from post import transient, waves  # noqa: E402

CS = 1e-12


def ideal(**changes):
    """A stage with no error: huge gain, no coupling, no charge, no delay, no noise, a fast loop."""
    stage = dict(
        temperature=300.0, sampling_capacitance=CS, top_capacitance=1.1 * CS, output_coupling=0.0,
        transfer_output=[-1.0, 1.0], transfer_input=[-1e-12, 1e-12], transconductance=1e-3,
        slewing_current=1.0, crossover_hz=1e9, phase_margin_deg=89.0, flip_delay=1e-9, hold_phase=50e-9,
        delay_level=[-0.3, 0.3], delay=[0.0, 0.0], injection_level=[-0.5, 0.5], injection=[0.0, 0.0],
        track_noise=0.0, hold_noise=0.0)
    stage.update(changes)
    return model.Stage(**stage)


# known answers of each error term

def test_ideal_sampler_returns_input():
    print("model: an ideal stage holds its input")
    levels = numpy.linspace(-0.5, 0.5, 11)
    assert numpy.max(numpy.abs(model.hold_error(ideal(), levels))) < 1e-9


def test_ktc_of_one_picofarad():
    print("model: kT/C of 1 pF at 300 K")
    assert model.ktc_noise(1e-12, 300.0) == pytest.approx(64.36e-6, rel=2e-3)
    assert model.ktc_noise(0.5e-12, 300.0) == pytest.approx(64.36e-6 * math.sqrt(2), rel=2e-3)


def test_finite_gain():
    print("model: gain 1000 and beta 1/1.1 leave U / (1 + 1.1/1000)")
    stage = ideal(transfer_output=[-1.0, 1.0], transfer_input=[-1e-3, 1e-3])
    expected = 0.5 / (1 + 1 / (1000 / 1.1))
    assert model.static_output(stage, [0.5])[0] == pytest.approx(expected, rel=1e-9)
    assert model.feedback_factor(stage) == pytest.approx(1 / 1.1)


def test_offset_in_transfer():
    print("model: an OTA offset of 1 mV moves the output by -1.1 mV")
    stage = ideal(transfer_output=[-1.0, 1.0], transfer_input=[1e-3 - 1e-12, 1e-3 + 1e-12])
    assert model.hold_error(stage, [0.0])[0] == pytest.approx(-1.1e-3, rel=1e-6)


def test_output_coupling_lowers_gain():
    print("model: 10 fF from a top plate to its output on 1 pF gives a gain of 1/1.01")
    stage = ideal(output_coupling=0.01 * CS)
    assert model.flip_gain(stage) == pytest.approx(1 / 1.01)
    assert model.hold_error(stage, [0.5])[0] == pytest.approx(0.5 / 1.01 - 0.5, rel=1e-6)


def test_injection_subtracts():
    print("model: charge of +0.2 mV at +0.5 V and -0.1 mV at -0.5 V comes off the output")
    stage = ideal(injection=[-0.1e-3, 0.2e-3])
    errors = model.hold_error(stage, [-0.5, 0.0, 0.5])
    assert errors == pytest.approx([0.1e-3, -0.05e-3, -0.2e-3], abs=1e-9)
    # beyond the table, the end segments extend
    assert model.injected(stage, [1.5])[0] == pytest.approx(0.5e-3)


def test_track_delay_is_a_time_shift():
    print("model: a 100 ps delay at 4.9 MHz lags the sine by 100 ps")
    stage = ideal(delay=[100e-12, 100e-12])
    frequency = 4.9e6
    values, slopes = model.sine_record(frequency, 10e6, 64, 0.5)
    lagged, _ = model.sine_record(frequency, 10e6, 64, 0.5, phase=-2 * math.pi * frequency * 100e-12)
    assert numpy.max(numpy.abs(model.sampled_level(stage, values, slopes) - lagged)) < 1e-5


def test_loop_poles_hold_crossover_and_margin():
    print("model: the two-pole loop crosses at 100 MHz with 70 deg")
    stage = ideal(crossover_hz=100e6, phase_margin_deg=70.0)
    unity, second = model.loop_poles(stage)
    omega = 2 * math.pi * 100e6
    loop = unity / (1j * omega * (1 + 1j * omega / second))
    assert abs(loop) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(loop)) == pytest.approx(70.0, abs=1e-6)


def test_linear_settling_and_slewing():
    print("model: linear settling at wu below SR/wu, a ramp at SR above it")
    stage = ideal(crossover_hz=100e6, phase_margin_deg=89.9, transconductance=1e-3, slewing_current=100e-6,
                  top_capacitance=1.000001 * CS)
    unity, _ = model.loop_poles(stage)
    rate = model.slew_rate(stage)
    # beta 1, so the load is G / wu and SR = I wu / G
    assert rate == pytest.approx(100e-6 * unity / 1e-3, rel=1e-5)
    small = 0.5 * rate / unity
    time = 3 / unity
    # the second pole, 570 times the crossover, moves the answer by under 1%
    assert model.settling_error(stage, small, time) == pytest.approx(small * math.exp(-3), rel=1e-2)
    assert model.settling_error(stage, -small, time) == pytest.approx(-small * math.exp(-3), rel=1e-2)
    large = 10 * rate / unity
    early = 2 / unity
    assert model.settling_error(stage, large, early) == pytest.approx(large - rate * early, rel=1e-9)


def test_settling_time_grows_with_slower_loop():
    print("model: half the crossover takes about twice as long to settle")
    fast = model.settling_time(ideal(crossover_hz=200e6, phase_margin_deg=80.0), 0.01, 1e-5)
    slow = model.settling_time(ideal(crossover_hz=100e6, phase_margin_deg=80.0), 0.01, 1e-5)
    assert (slow - 1e-9) / (fast - 1e-9) == pytest.approx(2.0, rel=0.02)


def test_noise_adds_in_power():
    print("model: 90 uV sampled and 240 uV held give 256 uV")
    stage = ideal(track_noise=90e-6, hold_noise=240e-6)
    assert model.output_noise(stage) == pytest.approx(math.hypot(90e-6, 240e-6), rel=1e-9)
    random = numpy.random.default_rng(1)
    held = model.held_output(stage, numpy.zeros(20000), numpy.zeros(20000), random)
    assert numpy.std(held) == pytest.approx(math.hypot(90e-6, 240e-6), rel=0.02)


# spectrum

def test_spectrum_of_noise_and_harmonics():
    print("model: a sine with -60 dBc HD3, -70 dBc HD2 and 100 uV of noise")
    count, cycles = 4096, 2003
    values, _ = model.sine_record(cycles / count * 10e6, 10e6, count, 0.5)
    phase = 2 * math.pi * cycles * numpy.arange(count) / count
    record = values + 0.5e-3 * numpy.sin(3 * phase) + 0.5e-3 / math.sqrt(10) * numpy.sin(2 * phase)
    found = model.spectrum(record, cycles)
    assert found["hd3_db"] == pytest.approx(-60.0, abs=0.01)
    assert found["hd2_db"] == pytest.approx(-70.0, abs=0.01)
    assert found["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    noisy = values + numpy.random.default_rng(1).normal(0.0, 100e-6, count)
    found = model.spectrum(noisy, cycles)
    assert found["snr_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 100e-6), abs=0.3)
    assert found["amplitude_dbfs"][cycles] == pytest.approx(0.0, abs=0.01)


def test_spectrum_refuses_bad_records():
    print("model: repeated codes, too few samples and non-finite values fail")
    with pytest.raises(model.ModelError):
        model.spectrum(numpy.zeros(4096), 2048 - 2)
    with pytest.raises(model.ModelError):
        model.spectrum(numpy.zeros(8), 3)
    record = numpy.ones(4096)
    record[5] = math.nan
    with pytest.raises(model.ModelError):
        model.spectrum(record, 2003)


# garbled parameters

@pytest.mark.parametrize("change", [
    {"sampling_capacitance": -1e-12},
    {"top_capacitance": 0.5e-12},
    {"transfer_output": [1.0, -1.0]},
    {"injection": [0.0]},
    {"phase_margin_deg": 185.0},
    {"slewing_current": 0.0},
])
def test_garbled_stage_fails(change):
    print(f"model: a stage with {change} fails")
    with pytest.raises(model.ModelError):
        ideal(**change)


def test_output_beyond_transfer_fails():
    print("model: an output beyond the OTA's simulated transfer fails")
    with pytest.raises(model.ModelError):
        model.static_output(ideal(transfer_output=[-0.4, 0.4]), [0.5])


def test_hold_window_too_short_fails():
    print("model: flip switches that close after the hold ends fail")
    with pytest.raises(model.ModelError):
        model.settling_window(ideal(flip_delay=60e-9))


# block readers, on files with known answers

class Files:
    """Stands for the ngspice runner: each run returns a folder of prepared files."""

    def __init__(self, root, files):
        self.root, self.files = pathlib.Path(root), files

    def run(self, name, body, params=None):
        folder = self.root / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in self.files.get(name, {}).items():
            (folder / file_name).write_text(text)
        return folder


def complex_file(name, rows):
    # one scale column, then the real and imaginary parts
    lines = [f"frequency {name} {name}"]
    lines += [f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for f, v in rows]
    return "\n".join(lines) + "\n"


def capacitance_files(sampling, coupling, total):
    omega = lambda f: 2 * math.pi * f  # noqa: E731
    frequencies = [1e6, 2e6, 3e6]
    return {"capacitance": {
        "capacitance_bottom.txt": complex_file("current_d", [(f, 1j * omega(f) * sampling) for f in frequencies]),
        "capacitance_output.txt": complex_file("current_d", [(f, 1j * omega(f) * coupling) for f in frequencies]),
        "capacitance_top.txt": complex_file("current_d", [(f, -1j * omega(f) * total) for f in frequencies]),
    }}


def test_capacitances_known(tmp_path):
    print("blocks: 1.00 pF, 0.2 fF and 1.09 pF read back from their currents")
    found = blocks.capacitances(Files(tmp_path, capacitance_files(1e-12, 0.2e-15, 1.09e-12)))
    assert found["sampling_capacitance"] == pytest.approx(1e-12, rel=1e-6)
    assert found["output_coupling"] == pytest.approx(0.2e-15, rel=1e-6)
    assert found["top_capacitance"] == pytest.approx(1.09e-12, rel=1e-6)


def test_capacitances_swapped_sign_fails(tmp_path):
    print("blocks: a top run with the bottom run's sign fails")
    files = capacitance_files(1e-12, 0.0, -1.09e-12)
    with pytest.raises(blocks.BlockError):
        blocks.capacitances(Files(tmp_path, files))


def test_capacitances_missing_file_fails(tmp_path):
    print("blocks: a missing capacitance run fails")
    files = capacitance_files(1e-12, 0.0, 1.09e-12)
    del files["capacitance"]["capacitance_top.txt"]
    with pytest.raises(waves.WaveError):
        blocks.capacitances(Files(tmp_path, files))


def noise_file(columns, frequencies):
    lines = ["frequency " + " ".join(columns)]
    for f in frequencies:
        lines.append(f"{f:.6e} " + " ".join(f"{columns[name](f):.9e}" for name in columns))
    return "\n".join(lines) + "\n"


def test_noise_less_stand_ins(tmp_path):
    print("blocks: 10 nV/rtHz with 6 nV/rtHz of stand-ins over 1 GHz leaves 253 uV")
    frequencies = numpy.linspace(0.0, 1e9, 101)
    text = noise_file({"onoise_spectrum": lambda f: 10e-9, "onoise_rtop": lambda f: 6e-9}, frequencies)
    (tmp_path / "hold_noise.txt").write_text(text)
    own, whole = blocks.noise_rms(tmp_path, "hold_noise", ["rtop"], 0.0)
    assert whole == pytest.approx(10e-9 * math.sqrt(1e9), rel=1e-9)
    assert own == pytest.approx(8e-9 * math.sqrt(1e9), rel=1e-9)
    # from half way up, half the power
    own, _ = blocks.noise_rms(tmp_path, "hold_noise", ["rtop"], 0.5e9)
    assert own == pytest.approx(8e-9 * math.sqrt(0.5e9), rel=1e-9)


def test_noise_missing_stand_in_fails(tmp_path):
    print("blocks: a stand-in absent from the noise record fails")
    text = noise_file({"onoise_spectrum": lambda f: 10e-9}, [1e3, 1e6])
    (tmp_path / "hold_noise.txt").write_text(text)
    with pytest.raises(waves.WaveError):
        blocks.noise_rms(tmp_path, "hold_noise", ["rtop"], 0.0)


def test_track_delay_read(tmp_path):
    print("blocks: a 170 ps lag at +-0.1 V and 172 ps at 0 read back")
    delays = {-0.1: 170e-12, 0: 172e-12, 0.1: 170e-12, 0.2: 171e-12, -0.2: 171e-12}
    files = {}
    for level, delay in delays.items():
        rows = [(f, -cmath.exp(-2j * math.pi * f * delay)) for f in (4.9e6, 5.0e6, 5.1e6)]
        files[f"track_level_{level:g}"] = complex_file("sampled_d", rows)
    files["track_noise.txt"] = noise_file({name: (lambda f: 1e-9) for name in
                                           ["onoise_spectrum", "onoise_rcmfb"] + [f"onoise_rboost_{s}" for s in
                                           ("sample_p", "sample_n", "top_p", "top_n")]}, [1e3, 1e6])
    found = blocks.track(Files(tmp_path, {"track": files}), 0.09, 1e3)
    assert found["delay_level"] == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert found["delay"] == pytest.approx([171e-12, 170e-12, 172e-12, 170e-12, 171e-12], rel=1e-6)


def test_track_too_few_levels_fails(tmp_path):
    print("blocks: a track run with two levels fails")
    files = {f"track_level_{level}": complex_file("sampled_d", [(4.9e6, -1.0), (5e6, -1.0)]) for level in (0, 0.1)}
    with pytest.raises(blocks.BlockError):
        blocks.track(Files(tmp_path, {"track": files}), 0.09, 1e3)


def sampler_file(levels, charges, top_share, period=100e-9):
    """clk, phi1s and plates for samples of known level and injected charge"""
    lines = ["time clk vdd vind phi1s top_p top_n bottom_p bottom_n"]
    step = 0.1e-9
    count = int((len(levels) + 10) * period / step)
    for k in range(count + 1):
        t = k * step
        cycle = int(t // period)
        phase = t - cycle * period
        clk = 1.8 if phase < period / 2 else 0.0
        phi1s = 1.8 if phase < period / 2 + 1.2e-9 else 0.0
        index = cycle - 10
        level = levels[index] if 0 <= index < len(levels) else 0.5
        charge = charges[index] if 0 <= index < len(levels) and phase >= period / 2 + 0.5e-9 else 0.0
        # before the edge top at vcmx (1.1 V), bottom at the input; then the charge lands on the top plates
        top = charge / (1 + top_share) / 2
        lines.append(f"{t:.6e} {clk} 1.8 {level} {phi1s} {1.1 + top} {1.1 - top} {0.9 + level / 2} {0.9 - level / 2}")
    return "\n".join(lines) + "\n"


def test_sampler_injection_known(tmp_path):
    print("blocks: +0.2 mV at +0.5 V and -0.1 mV at -0.5 V read back, in level order")
    levels, charges = [0.5, -0.5, 0.0, 0.25], [0.2e-3, -0.1e-3, 0.05e-3, 0.125e-3]
    files = {"sampler": {"sampler.txt": sampler_file(levels, charges, 0.09)}}
    found = blocks.sampler(Files(tmp_path, files), 0.09, 100e-9)
    assert found["injection_level"] == [-0.5, 0.0, 0.25, 0.5]
    assert found["injection"] == pytest.approx([-0.1e-3, 0.05e-3, 0.125e-3, 0.2e-3], abs=1e-9)


def test_sampler_without_phi1s_edge_fails(tmp_path):
    print("blocks: a sampler run whose phi1s never falls fails")
    text = sampler_file([0.5, -0.5, 0.25, -0.25], [0.0] * 4, 0.09).splitlines()
    header, rows = text[0], [row.split() for row in text[1:]]
    for row in rows:
        row[4] = "1.8"
    (tmp_path / "sampler").mkdir()
    (tmp_path / "sampler" / "sampler.txt").write_text(header + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.sampler(Files(tmp_path, {}), 0.09, 100e-9)


def ota_files(drive_current, slew_current):
    """A linear OTA transfer, a drive run 2 mV either side of zero and a slewing run at 0.2 V either side;
    the currents are the OTA's, and the files hold the holders', of opposite sign."""
    output = [k * 0.02 for k in range(-40, 41)]
    needed = [value * 1e-4 for value in output]
    drive = [-0.002, 0.0, 0.002]
    full = [-0.2, 0.2]

    def both(scale, currents):
        lines = ["v-sweep input_d current_d"] + [f"{x:.9e} {x:.9e} {-y:.9e}" for x, y in zip(scale, currents)]
        return "\n".join(lines) + "\n"

    transfer = ["v-sweep output_d input_d"] + [f"{x:.9e} {x:.9e} {y:.9e}" for x, y in zip(output, needed)]
    return {"ota_dc": {
        "ota_transfer.txt": "\n".join(transfer) + "\n",
        "ota_drive.txt": both(drive, [drive_current(x) for x in drive]),
        "ota_slew.txt": both(full, slew_current),
    }}


def test_ota_drive_known(tmp_path):
    print("blocks: 1 mS about zero and the lesser slewing current, 20 uA, in either order")
    for slew in ([-20e-6, 25e-6], [-25e-6, 20e-6]):
        found = blocks.ota_transfer(Files(tmp_path, ota_files(lambda x: 1e-3 * x, slew)))
        assert found["transconductance"] == pytest.approx(1e-3, rel=1e-6)
        assert found["slewing_current"] == pytest.approx(20e-6, rel=1e-6)


def test_ota_drive_without_slewing_run_fails(tmp_path):
    print("blocks: an OTA run without its slewing record fails")
    files = ota_files(lambda x: 1e-3 * x, [-20e-6, 20e-6])
    del files["ota_dc"]["ota_slew.txt"]
    with pytest.raises(waves.WaveError):
        blocks.ota_transfer(Files(tmp_path, files))


def test_ota_drive_one_sign_fails(tmp_path):
    print("blocks: a slewing run that drives one sign only fails")
    files = ota_files(lambda x: 1e-3 * x, [-20e-6, 20e-6])
    lines = ["v-sweep input_d current_d", "1.0e-01 1.0e-01 -1.0e-05", "2.0e-01 2.0e-01 -2.0e-05"]
    files["ota_dc"]["ota_slew.txt"] = "\n".join(lines) + "\n"
    with pytest.raises(blocks.BlockError):
        blocks.ota_transfer(Files(tmp_path, files))


def test_held_levels_need_no_track_or_noise():
    print("model: a held DC level is the same without the track delay and the noise")
    levels = [0.5, -0.5, 0.25, -0.25]
    plain = ideal(transfer_input=[-2e-4, 2e-4], injection=[1e-4, -3e-4])
    dynamic = ideal(transfer_input=[-2e-4, 2e-4], injection=[1e-4, -3e-4], delay=[20e-12, 35e-12],
                    track_noise=90e-6, hold_noise=240e-6)
    assert list(model.hold_error(dynamic, levels)) == pytest.approx(list(model.hold_error(plain, levels)), abs=1e-15)


def test_held_levels_collect_skips_track_and_noise(monkeypatch):
    print("blocks: a collect for held levels runs no track or noise block")
    stage = ideal()
    found = {name: getattr(stage, name) for name in model.Stage.__dataclass_fields__ if name != "notes"}

    def block(*names):
        return lambda *args: {name: found[name] for name in names}

    def refused(*args):
        raise AssertionError("a block that held levels do not need was run")

    monkeypatch.setattr(blocks, "capacitances", block("sampling_capacitance", "top_capacitance", "output_coupling"))
    monkeypatch.setattr(blocks, "ota_transfer", block("transfer_output", "transfer_input", "transconductance",
                                                      "slewing_current"))
    monkeypatch.setattr(blocks, "hold_loop", block("crossover_hz", "phase_margin_deg"))
    monkeypatch.setattr(blocks, "clock", block("flip_delay", "hold_phase"))
    monkeypatch.setattr(blocks, "sampler", block("injection_level", "injection"))
    monkeypatch.setattr(blocks, "track", refused)
    monkeypatch.setattr(blocks, "hold_noise", refused)
    held = blocks.collect(None, 300.0, 2.4e3, held_levels_only=True)
    assert held.track_noise == 0.0 and held.hold_noise == 0.0
    with pytest.raises(AssertionError):
        blocks.collect(None, 300.0, 2.4e3)


def test_runner_needs_header(monkeypatch, tmp_path):
    print("blocks: no header or netlist fails")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.Runner(tmp_path)


def test_runner_needs_every_cell(tmp_path):
    print("blocks: a netlist without the bias cell fails")
    (tmp_path / "header.spice").write_text("* header\n")
    cells = "".join(f".subckt {cell} a b\n.ends\n" for cell in blocks.CELLS if cell != "lahsh_bias")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(blocks.BlockError):
        blocks.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# agreement bench

def test_agreement_picks_worst_in_either_order():
    print("model_agree: the worst of 0.1 and 0.3 mV differences, either order")
    assert model_agree.agreement([0.1e-3, 0.3e-3], [0.0, 0.0]) == pytest.approx(0.03)
    assert model_agree.agreement([0.3e-3, 0.1e-3], [0.0, 0.0]) == pytest.approx(0.03)
    assert model_agree.agreement([0.0], [-0.2e-3]) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        model_agree.agreement([0.0, 0.0], [0.0])


def hold_file(errors, levels=model_agree.LEVELS):
    """Held output at the end of each hold: level plus error, after 1.1 us"""
    lines = ["time clk vdd vind voutd"]
    step = 0.5e-9
    first = 11
    for k in range(int(1.75e-6 / step)):
        t = k * step
        cycle = int(t // 100e-9)
        clk = 1.8 if t - cycle * 100e-9 < 50e-9 else 0.0
        # the level sampled at the fall of cycle c is held to the next rise
        index = cycle - first
        inside = 0 <= index < len(levels)
        level = levels[index] if inside else 0.5
        output = level + errors[index] if inside else level
        lines.append(f"{t:.6e} {clk} 1.8 {level} {output}")
    return "\n".join(lines) + "\n"


def test_transistor_errors_known(tmp_path):
    print("model_agree: six known hold errors read back")
    errors = [-0.18e-3, 0.14e-3, -0.1e-3, 0.06e-3, -0.19e-3, 0.13e-3]
    (tmp_path / "hold.txt").write_text(hold_file(errors))
    found = model_agree.transistor_errors(tmp_path)
    assert [level for level, _ in found] == pytest.approx(model_agree.LEVELS)
    assert [error for _, error in found] == pytest.approx(errors, abs=1e-9)


def test_transistor_errors_wrong_levels_fail(tmp_path):
    print("model_agree: a run whose levels are not the bench's fails")
    (tmp_path / "hold.txt").write_text(hold_file([0.0] * 6, [0.5, 0.5, 0.25, -0.25, 0.5, -0.5]))
    with pytest.raises(transient.MeasureError):
        model_agree.transistor_errors(tmp_path)


def test_transistor_errors_missing_file_fails(tmp_path):
    print("model_agree: no hold record fails")
    with pytest.raises(waves.WaveError):
        model_agree.transistor_errors(tmp_path)


def test_stage_fields_cover_collect():
    print("blocks: every stage field but temperature and notes is a block figure")
    fields = {field.name for field in dataclasses.fields(model.Stage)} - {"temperature", "notes"}
    source = (ROOT / "model" / "blocks.py").read_text()
    missing = [name for name in fields if f'"{name}"' not in source]
    assert not missing


def test_track_with_switches_open_fails(tmp_path):
    print("blocks: a track level whose switches pass nothing fails")
    files = {f"track_level_{level}": complex_file("sampled_d", [(4.9e6, -1.0), (5e6, -1.0)])
             for level in (-0.2, -0.1, 0, 0.1)}
    files["track_level_0.2"] = complex_file("sampled_d", [(4.9e6, -1e-6), (5e6, -1e-6)])
    with pytest.raises(blocks.BlockError):
        blocks.track(Files(tmp_path, {"track": files}), 0.09, 1e3)


def test_margin_above_ninety_is_one_pole():
    print("model: a 103 deg margin settles as one pole at the crossover")
    stage = ideal(crossover_hz=100e6, phase_margin_deg=103.0)
    unity, second = model.loop_poles(stage)
    assert unity == pytest.approx(2 * math.pi * 100e6)
    assert second == pytest.approx(1e3 * unity)
    small = 1e-3
    assert model.settling_error(stage, small, 3 / unity) == pytest.approx(small * math.exp(-3), rel=1e-2)


# calibration bench: feedback factor and the search's run folder

def test_calib_feedback_factor_known(tmp_path):
    print("calib: Cs 1 pF, coupling 10 fF, top plate 1.1 pF give beta 0.918")
    files = capacitance_files(1e-12, 10e-15, 1.1e-12)
    assert calib_bench.feedback_factor(Files(tmp_path, files)) == pytest.approx(1.01 / 1.1, rel=1e-4)


def test_calib_feedback_factor_out_of_range_fails(tmp_path):
    print("calib: a top plate five times Cs gives beta 0.2, which fails")
    with pytest.raises(transient.MeasureError):
        calib_bench.feedback_factor(Files(tmp_path, capacitance_files(1e-12, 0.0, 5e-12)))


def test_calib_feedback_factor_missing_run_fails(tmp_path):
    print("calib: no capacitance records fails")
    with pytest.raises(waves.WaveError):
        calib_bench.feedback_factor(Files(tmp_path, {}))


def test_calib_search_folder(tmp_path, monkeypatch):
    print("calib: the search deck includes a local co-simulation file that names the linked logic")
    logic = tmp_path / "logic.vvp"
    logic.write_text("logic")
    monkeypatch.setattr(calib_bench, "LOGIC", logic)
    body = calib_bench.prepare(tmp_path / "search")
    assert ".include cal_cosim.inc" in body and "$ROOT/benches/cal_cosim.inc" not in body
    include = (tmp_path / "search" / "cal_cosim.inc").read_text()
    assert 'sim_args=["./cosim.vvp"]' in include and calib_bench.COSIM_PATH not in include
    assert (tmp_path / "search" / "cosim.vvp").resolve() == logic


def test_calib_search_without_logic_fails(tmp_path, monkeypatch):
    print("calib: a missing co-simulation build fails")
    monkeypatch.setattr(calib_bench, "LOGIC", tmp_path / "missing.vvp")
    with pytest.raises(transient.MeasureError):
        calib_bench.prepare(tmp_path / "search")


def test_calib_search_deck_without_include_fails(tmp_path, monkeypatch):
    print("calib: a search deck that does not include the co-simulation fails")
    logic = tmp_path / "logic.vvp"
    logic.write_text("logic")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    monkeypatch.setattr(calib_bench, "LOGIC", logic)
    monkeypatch.setattr(calib_bench, "DECK", deck)
    with pytest.raises(transient.MeasureError):
        calib_bench.prepare(tmp_path / "search")
