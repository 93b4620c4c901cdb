"""Start-up release measurement tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from post import transient, unit_startup_release as release, waves  # noqa: E402
from records import write  # noqa: E402

VDD = 1.8
LOW = 0.14
HIGH = VDD - 0.14
STEP = 0.05e-9
STOP = 700e-9




def level(time, windows, high=HIGH, low=LOW):
    """High inside any (start, stop) window, low elsewhere, with 0.1 ns edges centred on each instant."""
    values = []
    for instant in time:
        share = 0.0
        for start, stop in windows:
            share = max(share, min(1.0, (instant - start) / 0.1e-9 + 0.5, (stop - instant) / 0.1e-9 + 0.5))
        values.append(low + (high - low) * share)
    return values


def run(path, request, let_go, runt=None):
    """One run: 10 MHz clk, cal_start falls at request, the hold lets go at let_go.

    phi1s tracks from 4 ns after each rising clk edge to 0.5 ns after the falling edge while the
    hold is off; phi1e from 3 ns to 0.2 ns after. runt adds a (start, stop) pulse to phi1s.
    """
    time = [k * STEP for k in range(int(round(STOP / STEP)) + 1)]
    rises = [k * 100e-9 for k in range(8)]
    tracks = [(rise, rise + 50e-9) for rise in rises]
    phi1s = [(max(start + 4e-9, let_go), stop + 0.5e-9) for start, stop in tracks if stop + 0.5e-9 > let_go]
    held = [stop + 0.2e-9 for start, stop in tracks if start <= let_go < stop]
    phi1e = [(0.0, held[0] if held else let_go)] + [(start + 3e-9, stop + 0.2e-9) for start, stop in tracks if start > let_go]
    phi2f = [(stop + 2e-9, stop + 52e-9) for _, stop in tracks if stop + 2e-9 > let_go]
    if runt:
        phi1s.append(runt)
    write(path, time, {
        "clk": level(time, tracks, VDD, 0.0),
        "vdd": [VDD] * len(time),
        "request": level(time, [(0.0, request)], VDD, 0.0),
        "let_go": level(time, [(let_go, STOP + 1e-9)], VDD, 0.0),
        "phi1s": level(time, phi1s),
        "phi1e": level(time, phi1e),
        "phi2f": level(time, phi2f),
    })


def sweep(folder, cases):
    for number, case in enumerate(cases):
        run(folder / f"release_{number}", *case)


GOOD = [(300.3e-9, 410e-9), (300.7e-9, 410e-9), (305e-9, 410e-9), (325e-9, 410e-9), (349.5e-9, 410e-9),
        (350.3e-9, 410e-9), (350.7e-9, 410e-9), (375e-9, 410e-9), (399.5e-9, 410e-9)]


def test_release_inside_track(tmp_path):
    sweep(tmp_path, GOOD)
    figures = release.measure(tmp_path)
    print(figures)
    assert figures["runs"] == 9
    assert figures["releases_in_track"] == 9
    assert figures["releases_outside_track"] == 0
    assert figures["requests_near_rise"] == 2
    assert figures["requests_near_fall"] == 2
    assert figures["run0_request_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["run5_request_ns"] == pytest.approx(50.3, abs=0.02)
    assert figures["run0_let_go_ns"] == pytest.approx(10.0, abs=0.02)
    assert figures["least_edge_margin_ns"] == pytest.approx(10.0, abs=0.02)
    assert figures["shortest_phi1s_ns"] == pytest.approx(40.5, abs=0.05)
    assert figures["shortest_phi1e_ns"] == pytest.approx(47.2, abs=0.05)
    assert figures["partial_pulses"] == 0


def test_runt_after_falling_edge(tmp_path):
    # the hold lets go 0.8 ns after a falling clk edge, and phi1s gives a runt of 0.5 ns
    cases = GOOD[:8] + [(350.5e-9, 350.8e-9, (350.8e-9, 351.3e-9))]
    sweep(tmp_path, cases)
    figures = release.measure(tmp_path)
    print(figures)
    assert figures["releases_in_track"] == 8
    assert figures["releases_outside_track"] == 1
    assert figures["least_edge_margin_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["shortest_phi1s_ns"] == pytest.approx(0.5, abs=0.05)


def test_partial_pulse_is_counted():
    time = [k * 0.1e-9 for k in range(200)]
    values = [LOW] * 200
    for k in range(50, 60):
        values[k] = 0.8
    for k in range(120, 160):
        values[k] = HIGH
    print("one excursion to 0.8 V, then one full pulse")
    assert release.partial_pulses(time, values, 0.25 * VDD, 0.75 * VDD, 0.0) == 1
    assert release.partial_pulses(time, values, 0.25 * VDD, 0.75 * VDD, 7e-9) == 0


def test_too_few_runs_fail(tmp_path):
    sweep(tmp_path, GOOD[:7])
    print("seven runs")
    with pytest.raises(transient.MeasureError):
        release.measure(tmp_path)


def test_no_run_near_an_edge_fails(tmp_path):
    sweep(tmp_path, [(305e-9 + k * 5e-9, 410e-9) for k in range(9)])
    print("no request within 1 ns after a clk edge")
    with pytest.raises(transient.MeasureError):
        release.measure(tmp_path)


def test_garbled_or_missing_input_fails(tmp_path):
    sweep(tmp_path, GOOD)
    lines = (tmp_path / "release_3").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "release_3").write_text("\n".join(lines) + "\n")
    print("a garbled row, then a missing column")
    with pytest.raises(waves.WaveError):
        release.measure(tmp_path)
    sweep(tmp_path, GOOD)
    text = (tmp_path / "release_2").read_text().replace("phi1e", "phi9e", 1)
    (tmp_path / "release_2").write_text(text)
    with pytest.raises(waves.WaveError):
        release.measure(tmp_path)


def test_hold_that_never_lets_go_fails(tmp_path):
    sweep(tmp_path, GOOD)
    run(tmp_path / "release_4", 349.5e-9, STOP + 1e-9)
    print("the hold never lets go in one run")
    with pytest.raises(transient.MeasureError):
        release.measure(tmp_path)
