"""Datasheet figure tests"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from post import datasheet  # noqa: E402


def log_sweep(start, stop, points_per_decade=40):
    count = int(points_per_decade * math.log10(stop / start)) + 1
    return [start * 10 ** (k / points_per_decade) for k in range(count)]


def one_pole(dc_gain, pole, frequencies):
    return [dc_gain / (1 + 1j * f / pole) for f in frequencies]


def write_complex(path, frequencies, name, values):
    """Write one complex vector as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [f"frequency {name} {name}"]
    for frequency, value in zip(frequencies, values):
        lines.append(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}")
    path.write_text("\n".join(lines) + "\n")


def ota_runs(root, dc_gain=1e4, pole=1e4):
    frequencies = log_sweep(1, 1e10)
    for corner in datasheet.CORNERS:
        folder = root / "ota_ac" / "spec" / "ota_ac" / corner
        folder.mkdir(parents=True)
        write_complex(folder / "ota_ac.txt", frequencies, "gain", one_pole(dc_gain, pole, frequencies))
    return frequencies


def test_one_pole_crossing_and_phase():
    frequencies = log_sweep(1, 1e10)
    print("one-pole gain: 1e4 at DC, pole at 10 kHz, unity near 100 MHz")
    gain = one_pole(1e4, 1e4, frequencies)
    assert datasheet.unity_crossing(frequencies, gain) == pytest.approx(1e8, rel=0.01)
    assert datasheet.decibels(gain)[0] == pytest.approx(80.0, abs=0.01)
    phase = datasheet.phase_degrees(gain)
    assert phase[0] == pytest.approx(0.0, abs=0.1)
    assert phase[-1] == pytest.approx(-90.0, abs=0.1)


def test_doubled_gain_doubles_the_crossing():
    frequencies = log_sweep(1, 1e10)
    single = datasheet.unity_crossing(frequencies, one_pole(1e4, 1e4, frequencies))
    double = datasheet.unity_crossing(frequencies, one_pole(2e4, 1e4, frequencies))
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_phase_keeps_turning_past_half_a_turn():
    frequencies = log_sweep(1, 1e10)
    three_poles = [1e4 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e6) / (1 + 1j * f / 1e7) for f in frequencies]
    assert datasheet.phase_degrees(three_poles)[-1] == pytest.approx(-270.0, abs=1.0)


def test_gain_below_unity_is_refused():
    frequencies = log_sweep(1, 1e10)
    with pytest.raises(datasheet.SheetError):
        datasheet.unity_crossing(frequencies, one_pole(0.5, 1e4, frequencies))


def test_hold_error_is_distance_from_the_final_value():
    step = 0.1e-9
    time = [k * step for k in range(3001)]
    start, end, tau = 10e-9, 290e-9, 5e-9
    print("exponential hold: +0.5 V with a 5 ns time constant from 10 ns")
    wave = [0.5 - 1.0 * math.exp(-(t - start) / tau) if t >= start else -0.5 for t in time]
    since, error, final = datasheet.hold_error(time, wave, start, end)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert since[0] == pytest.approx(0.0, abs=step)
    assert error[0] == pytest.approx(-1.0, abs=0.02)
    k = min(range(len(since)), key=lambda j: abs(since[j] - tau))
    assert error[k] == pytest.approx(-math.exp(-1), abs=0.01)


def test_unit_figures_reads_name_value_lines(tmp_path):
    log = tmp_path / "bootstrap_ron.log"
    log.write_text("Circuit: switch\nron_065_ohm = 3.2e+01\nnoise line = x\nron_115_ohm = 35.0\n")
    figures = datasheet.unit_figures(log)
    assert figures == {"ron_065_ohm": 32.0, "ron_115_ohm": 35.0}


@pytest.mark.parametrize("text", [None, "", "Error: no such vector\n"])
def test_unit_figures_missing_or_empty_fails(tmp_path, text):
    log = tmp_path / "bootstrap_ron.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.unit_figures(log)


@pytest.mark.parametrize("names", [["tt_sample_2", "tt_sample_10"], ["tt_sample_10", "tt_sample_2"]])
def test_samples_in_number_order(tmp_path, names):
    for name in names + ["ss_cold_sample_1", "tt"]:
        (tmp_path / "calib" / "spec" / "calib" / name).mkdir(parents=True)
    folders = datasheet.sample_folders(tmp_path, "calib", "tt")
    assert [folder.name for folder in folders] == ["tt_sample_2", "tt_sample_10"]


def test_no_samples_fails(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.sample_folders(tmp_path, "calib", "tt")


def test_ota_figure_drawn(tmp_path):
    ota_runs(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["datasheet", str(tmp_path), str(out), "--only", "ota_gain"]) == 0
    assert (out / "datasheet_ota_gain.png").stat().st_size > 10000


def test_missing_corner_fails(tmp_path):
    ota_runs(tmp_path)
    for path in (tmp_path / "ota_ac" / "spec" / "ota_ac" / "ss_hot").iterdir():
        path.unlink()
    (tmp_path / "ota_ac" / "spec" / "ota_ac" / "ss_hot").rmdir()
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["datasheet", str(tmp_path), str(out), "--only", "ota_gain"]) == 1
    assert not (out / "datasheet_ota_gain.png").exists()


def test_garbled_file_fails(tmp_path):
    ota_runs(tmp_path)
    path = tmp_path / "ota_ac" / "spec" / "ota_ac" / "ff_cold" / "ota_ac.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["datasheet", str(tmp_path), str(out), "--only", "ota_gain"]) == 1


def test_missing_output_folder_fails(tmp_path):
    ota_runs(tmp_path)
    assert datasheet.main(["datasheet", str(tmp_path), str(tmp_path / "absent"), "--only", "ota_gain"]) == 1


def unit_logs(root, skip=None):
    for corner in datasheet.CORNERS:
        folder = root / "unit" / corner
        folder.mkdir(parents=True)
        lines = [f"ron_{key}_ohm = {30 + k}" for k, key in enumerate(datasheet.RON_POINTS) if key != skip]
        (folder / "bootstrap_ron.log").write_text("\n".join(lines) + "\n")


def test_switch_figure_drawn(tmp_path):
    unit_logs(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["datasheet", str(tmp_path), str(out), "--only", "switch"]) == 0
    assert (out / "datasheet_switch.png").is_file()


def test_switch_point_missing_fails(tmp_path):
    unit_logs(tmp_path, skip="095")
    out = tmp_path / "out"
    out.mkdir()
    assert datasheet.main(["datasheet", str(tmp_path), str(out), "--only", "switch"]) == 1


def draw(root, name):
    """Draw one figure from the runs under root; the exit code and the output folder"""
    out = root / "out"
    out.mkdir()
    return datasheet.main(["datasheet", str(root), str(out), "--only", name]), out


def settle_runs(root):
    import test_transient
    for corner in datasheet.CORNERS:
        folder = root / "settle" / "spec" / "settle" / corner
        folder.mkdir(parents=True)
        test_transient.settle_record(folder, 3e-9, 5e-9)


def test_settling_figure_drawn(tmp_path):
    print("two stretched holds at each corner, 3 ns and 5 ns time constants")
    settle_runs(tmp_path)
    code, out = draw(tmp_path, "settling")
    assert code == 0
    assert (out / "datasheet_settling.png").is_file()


def test_settling_without_its_record_fails(tmp_path):
    settle_runs(tmp_path)
    (tmp_path / "settle" / "spec" / "settle" / "ss_cold" / "settle.txt").unlink()
    code, _ = draw(tmp_path, "settling")
    assert code == 1


def test_limits_come_from_the_locked_file():
    assert datasheet.limit("offset_trimmed") == 1.5
    assert datasheet.limit("hold_corners") == 0.1
    assert datasheet.limit("ota_gain") == 80
    with pytest.raises(datasheet.SheetError):
        datasheet.limit("offset_untrimmed")


def model_runs(root, sndr=(62.8, 63.6, 62.6, 62.9)):
    """Model runs with a spectrum at tt and figures at every corner"""
    for corner, value in zip(datasheet.CORNERS, sndr):
        folder = root / "model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"model: running track\nsndr_db = {value}\nsfdr_db = 87.5\nhd3_db = -98.0\ninput_mhz = 4.89014\n"
            "samples = 4096\n")
        lines = ["frequency_hz,amplitude_dbfs"]
        lines += [f"{k * 2441.4:.1f},{0.0 if k == 2003 else -120.0}" for k in range(2049)]
        (folder / "spectrum.csv").write_text("\n".join(lines) + "\n")


def test_spectrum_read_back(tmp_path):
    print("datasheet: a spectrum with its tone at 4.890 MHz reads back")
    model_runs(tmp_path)
    frequency, amplitude = datasheet.read_spectrum(tmp_path / "model" / "spec" / "model" / "tt")
    assert len(frequency) == 2049
    assert frequency[amplitude.index(max(amplitude))] == pytest.approx(4.89e6, rel=1e-3)


def test_spectrum_figure_drawn(tmp_path):
    print("datasheet: the spectrum figure is drawn")
    model_runs(tmp_path)
    code, out = draw(tmp_path, "spectrum")
    assert code == 0
    assert (out / "datasheet_spectrum.png").stat().st_size > 5000


@pytest.mark.parametrize("text", ["", "frequency_hz,amplitude_dbfs\n0,-80\n", "frequency_hz,amplitude_dbfs\n0,-80\n1,x\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    print("datasheet: an empty, short or garbled spectrum fails")
    model_runs(tmp_path)
    (tmp_path / "model" / "spec" / "model" / "tt" / "spectrum.csv").write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.read_spectrum(tmp_path / "model" / "spec" / "model" / "tt")


def test_sample_feedback_factor_read(tmp_path):
    print("datasheet: each calib sample's own feedback factor, from its command log")
    (tmp_path / "command.log").write_text("calib: feedback factor 0.9209\noffset_trimmed_mv = 0.3328\n"
                                          "feedback_factor = 0.9209\n")
    assert datasheet.sample_feedback_factor(tmp_path) == pytest.approx(0.9209)


@pytest.mark.parametrize("text", [None, "offset_trimmed_mv = 0.3328\n", "feedback_factor = none\n"])
def test_sample_feedback_factor_missing_or_garbled_fails(tmp_path, text):
    print("datasheet: a calib sample without a readable feedback factor fails")
    if text is not None:
        (tmp_path / "command.log").write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.sample_feedback_factor(tmp_path)
