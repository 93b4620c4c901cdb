"""Off-current and bottom-plate order measurement tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from post import bootstrap_off, transient, waves  # noqa: E402
from records import write  # noqa: E402

VDD = 1.8
STEP = 0.1e-9
# clk: six 100 ns cycles from 0 ns, then phases stretched to 250 ns, as in the bench
RISES = [k * 100e-9 for k in range(7)] + [900e-9, 1400e-9]
FALLS = [k * 100e-9 + 50e-9 for k in range(7)] + [1150e-9, 1650e-9]
STOP = 1700e-9
LATE = 1300e-9
# phase delays after the clk edge that starts each phase
DELAY = {"phi1e": 1e-9, "phi1s": 2e-9, "phi2f": 3e-9}
# each off phase begins with a recharge of 50 uA for 5 ns, a 10 MHz off phase draws 10 times its
# figure, and from the clk edge that ends an off phase to the phase's rise the switch gives back
# 30 uA: the measurement must leave all three out
RECHARGE = 50e-6
RECHARGE_TIME = 5e-9
SHORT_FACTOR = 10
KICK = -30e-6
SWITCHES = ("sample", "sample_partner", "top", "top_partner", "flip", "flip_partner")


def grid(stop):
    return [k * STEP for k in range(int(round(stop / STEP)) + 1)]


def clock_high(instant):
    """clk high from each rise to the next fall."""
    rise = max((edge for edge in RISES if edge <= instant), default=None)
    fall = max((edge for edge in FALLS if edge <= instant), default=None)
    return rise is not None and (fall is None or rise > fall)


def phase_high(instant, name):
    """Track phases are high while clk is high, phi2f while it is low, each DELAY late."""
    delayed = clock_high(instant - DELAY[name]) if instant >= DELAY[name] else False
    return delayed if name != "phi2f" else not delayed


def last_edge(instant, edges):
    return max((edge for edge in edges if edge <= instant), default=-1.0)


def off_record(path, currents, late=None, top_delays=(0.3e-9,) * 9, sample_delays=(1e-9,) * 9, on_current=-20e-6,
               stop=STOP):
    """Each switch draws currents[switch] from vdd at the end of a long off phase, late[switch] in
    those after LATE, and on_current while on. After falling clk edge k (0 to 8) the top-plate
    drive crosses 0 at top_delays[k] + 50 ps and the sampling boost starts a 1 ns fall from 1.3 V
    at sample_delays[k]."""
    time = grid(stop)
    late = late or {}
    columns = {"clk": [], "vdd": [VDD] * len(time), "phi1e": [], "phi1s": [], "phi2f": []}
    columns.update({f"{switch}_current": [] for switch in SWITCHES})
    columns["top_drive"], columns["sample_boost"] = [], []
    for instant in time:
        high = clock_high(instant)
        columns["clk"].append(VDD if high else 0.0)
        for name in DELAY:
            columns[name].append(0.94 * VDD if phase_high(instant, name) else 0.06 * VDD)
        for switch in SWITCHES:
            phase = "phi2f" if switch.startswith("flip") else "phi1s" if switch.startswith("sample") else "phi1e"
            if phase_high(instant, phase):
                columns[f"{switch}_current"].append(on_current)
                continue
            # off since the clk edge that started it, plus the phase delay
            starts, ends = (RISES, FALLS) if phase == "phi2f" else (FALLS, RISES)
            start = last_edge(instant - DELAY[phase], starts) + DELAY[phase]
            end = min((edge for edge in ends if edge > start), default=stop + 1e-6)
            level = late.get(switch, currents[switch]) if instant > LATE else currents[switch]
            if end - start < 100e-9:
                level *= SHORT_FACTOR
            if instant - start < RECHARGE_TIME:
                level += RECHARGE
            if instant >= end:
                level = KICK
            columns[f"{switch}_current"].append(level)
        # top-plate drive: 0.5 V while clk is high, -0.5 V after a 0.1 ns fall after the falling edge
        if high:
            columns["top_drive"].append(0.5)
            columns["sample_boost"].append(1.3)
        else:
            edge = last_edge(instant, FALLS)
            index = FALLS.index(edge)
            top_fall = edge + top_delays[index]
            columns["top_drive"].append(max(-0.5, min(0.5, 0.5 - (instant - top_fall) / 0.1e-9)))
            sample_fall = edge + sample_delays[index]
            columns["sample_boost"].append(max(0.0, min(1.3, 1.3 - 1.3 * (instant - sample_fall) / 1e-9)))
    write(path / "bootstrap_off.txt", time, columns)


def expected_order(top_delay, sample_delay):
    """Sampling gate 20 mV down less the top-plate drive through 0, in ns."""
    return (sample_delay + 1e-9 * 0.02 / 1.3 - top_delay - 0.05e-9) * 1e9


CURRENTS = {"sample": 2e-6, "sample_partner": 1e-6, "top": 3e-6, "top_partner": 0.5e-6, "flip": 4e-6,
            "flip_partner": 0.25e-6}


def test_off_current_of_each_switch(tmp_path):
    off_record(tmp_path, CURRENTS)
    figures = bootstrap_off.measure(tmp_path)
    print(figures)
    for switch, current in CURRENTS.items():
        assert figures[f"{switch}_off_current_ua"] == pytest.approx(current * 1e6, rel=1e-3), switch
    assert figures["off_current_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["bottom_plate_margin_ns"] == pytest.approx(expected_order(0.3e-9, 1e-9), abs=2e-3)


@pytest.mark.parametrize("worst", ["sample", "flip_partner"])
def test_off_current_takes_the_worst_switch_in_either_order(tmp_path, worst):
    currents = dict.fromkeys(SWITCHES, 0.01e-6)
    currents[worst] = 0.2e-6
    off_record(tmp_path, currents)
    assert bootstrap_off.measure(tmp_path)["off_current_ua"] == pytest.approx(0.2, rel=1e-3)


def test_off_current_takes_the_largest_magnitude(tmp_path):
    currents = dict.fromkeys(SWITCHES, 0.05e-6)
    currents["top"] = -0.3e-6
    off_record(tmp_path, currents)
    figures = bootstrap_off.measure(tmp_path)
    assert figures["top_off_current_ua"] == pytest.approx(-0.3, rel=1e-3)
    assert figures["off_current_ua"] == pytest.approx(0.3, rel=1e-3)


def test_off_current_takes_the_worst_phase(tmp_path):
    print("the second long off phase of each switch draws 1.5 uA more than the first, then 1.5 uA less")
    off_record(tmp_path, CURRENTS, late={switch: current + 1.5e-6 for switch, current in CURRENTS.items()})
    assert bootstrap_off.measure(tmp_path)["flip_off_current_ua"] == pytest.approx(5.5, rel=1e-3)
    off_record(tmp_path, CURRENTS, late={switch: current - 1.5e-6 for switch, current in CURRENTS.items()})
    assert bootstrap_off.measure(tmp_path)["flip_off_current_ua"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("top_delays, sample_delays, least", [
    ((0.9e-9, 0.9e-9, 0.6e-9, 0.2e-9, 0.4e-9, 0.5e-9, 0.3e-9, 0.9e-9, 0.9e-9), (1e-9,) * 9, 2),
    ((0.6e-9, 0.6e-9, 0.2e-9, 0.4e-9, 0.3e-9, 0.2e-9, 0.5e-9, 0.8e-9, 0.8e-9),
     (1e-9, 1e-9, 1.2e-9, 1.2e-9, 1.2e-9, 1.2e-9, 0.9e-9, 0.8e-9, 0.8e-9), 6),
], ids=["late_top", "early_sample"])
def test_bottom_plate_margin_takes_the_least_edge(tmp_path, top_delays, sample_delays, least):
    off_record(tmp_path, CURRENTS, top_delays=top_delays, sample_delays=sample_delays)
    expected = expected_order(top_delays[least], sample_delays[least])
    assert bootstrap_off.measure(tmp_path)["bottom_plate_margin_ns"] == pytest.approx(expected, abs=2e-3)


def test_bottom_plate_margin_is_negative_when_the_order_is_swapped(tmp_path):
    off_record(tmp_path, CURRENTS, top_delays=(1.2e-9,) * 9, sample_delays=(0.5e-9,) * 9)
    assert bootstrap_off.measure(tmp_path)["bottom_plate_margin_ns"] == pytest.approx(
        expected_order(1.2e-9, 0.5e-9), abs=2e-3)


def test_off_current_fails_on_missing_or_garbled_record(tmp_path):
    with pytest.raises(waves.WaveError):
        bootstrap_off.measure(tmp_path)
    off_record(tmp_path, CURRENTS)
    lines = (tmp_path / "bootstrap_off.txt").read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 1)
    (tmp_path / "bootstrap_off.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        bootstrap_off.measure(tmp_path)


def test_off_current_fails_without_a_current_column(tmp_path):
    off_record(tmp_path, CURRENTS)
    lines = (tmp_path / "bootstrap_off.txt").read_text().splitlines()
    lines[0] = lines[0].replace("flip_partner_current", "flip_partner_level")
    (tmp_path / "bootstrap_off.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        bootstrap_off.measure(tmp_path)


def test_off_current_fails_on_a_short_record(tmp_path):
    off_record(tmp_path, CURRENTS, stop=1000e-9)
    with pytest.raises(transient.MeasureError):
        bootstrap_off.measure(tmp_path)


def test_bottom_plate_margin_fails_when_the_top_plate_switch_stays_on(tmp_path):
    off_record(tmp_path, CURRENTS, top_delays=(0.3e-9, 0.3e-9, 0.3e-9, 0.3e-9, 60e-9, 0.3e-9, 0.3e-9, 0.3e-9, 0.3e-9))
    with pytest.raises(transient.MeasureError):
        bootstrap_off.measure(tmp_path)
