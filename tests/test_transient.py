"""Transient measurement tests"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from post import calib, settle, stress, th_run, transient, waves  # noqa: E402
from records import write  # noqa: E402

VDD = 1.8
PERIOD = 100e-9
STEP = 0.1e-9




def grid(stop):
    return [k * STEP for k in range(int(round(stop / STEP)) + 1)]


def clock(time, holds=()):
    """10 MHz clock, high in the first half of each cycle; holds lists (cycle, stretched length)."""
    values, edge, cycle = [], 0.0, 0
    starts = []
    while edge < time[-1] + PERIOD:
        low = dict(holds).get(cycle, PERIOD / 2)
        starts.append((edge, edge + PERIOD / 2, edge + PERIOD / 2 + low))
        edge += PERIOD / 2 + low
        cycle += 1
    k = 0
    for instant in time:
        while instant >= starts[k][2]:
            k += 1
        values.append(VDD if instant < starts[k][1] else 0.0)
    return values, starts


# basic measurements

def test_crossings_find_each_direction():
    time = grid(400e-9)
    values, _ = clock(time)
    rises = transient.crossings(time, values, VDD / 2, "rise")
    falls = transient.crossings(time, values, VDD / 2, "fall")
    print(f"rises {rises[:2]}, falls {falls[:2]}")
    assert falls[0] == pytest.approx(50e-9, abs=0.2e-9)
    assert rises[0] == pytest.approx(100e-9, abs=0.2e-9)
    with pytest.raises(ValueError):
        transient.crossings(time, values, VDD / 2, "up")


def test_settling_time_of_an_exponential():
    time = grid(200e-9)
    tau = 4e-9
    values = [0.5 * (1 - math.exp(-t / tau)) for t in time]
    expected = tau * math.log(0.5 / 1e-3)
    measured = transient.settling_time(time, values, 0.0, 200e-9, 0.5, 1e-3)
    print(f"exponential settles in {measured * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert measured == pytest.approx(expected, rel=0.01)


def test_settling_time_fails_when_never_settled():
    time = grid(50e-9)
    values = [t * 1e7 for t in time]
    with pytest.raises(transient.MeasureError):
        transient.settling_time(time, values, 0.0, 50e-9, 0.0, 1e-3)


def test_mean_over_a_ramp():
    time = grid(10e-9)
    values = [t * 1e9 for t in time]
    assert transient.mean_over(time, values, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-6)


def test_settled_from_takes_the_last_excursion():
    instants = [1, 2, 3, 4, 5, 6]
    assert transient.settled_from(instants, [0.0, 0.5, 0.9, 0.999, 1.0, 1.0], 2e-3) == 4
    assert transient.settled_from(instants, [1.0, 1.0, 0.9, 1.0, 1.0, 1.0], 2e-3) == 4
    assert transient.settled_from(instants, [1.0] * 6, 2e-3) == 1


# settle bench

def dipped(time, dips):
    """1 V with a 2 ns wide triangular dip at each (instant, depth)."""
    return [1.0 - sum(max(0.0, depth * (1 - abs(instant - at) / 1e-9)) for at, depth in dips) for instant in time]


def rail(time, cycles, level, droop, phase, kicks=()):
    """A rail at level that moves by droop in one phase of each cycle (0 high, 1 low) and by each
    (instant, step) of kicks for 1 ns."""
    values = []
    for instant in time:
        cycle = max(k for k, (start, _, _) in enumerate(cycles) if start <= instant)
        low_phase = instant >= cycles[cycle][1]
        values.append(level + (droop if low_phase == bool(phase) else 0.0)
                      + sum(step for at, step in kicks if at <= instant < at + 1e-9))
    return values


def settle_record(path, tau_rise, tau_fall, dips=((30e-9, 1.2), (320e-9, 0.9), (610e-9, 0.95)),
                  high_droop=0.03, low_droop=-0.01, kicks=((60e-9, 0.2), (300e-9, -0.2))):
    """Two stretched holds, in cycles 2 and 5: +0.5 V with tau_rise, then -0.5 V with tau_fall; en at
    50 ns, vcmx dips. The high rail moves by high_droop while clk is low, the low rail by low_droop
    while it is high, each with kicks outside the settled cycle (100 to 200 ns)."""
    time = grid(1000e-9)
    clk, cycles = clock(time, holds=[(2, 200e-9), (5, 200e-9)])
    targets = {2: (0.5, tau_rise), 5: (-0.5, tau_fall)}
    voutd, top = [], []
    for instant in time:
        cycle = max(k for k, (start, _, _) in enumerate(cycles) if start <= instant)
        start, fall, end = cycles[cycle]
        level, tau = targets.get(cycle, (0.0, 1e-9))
        voutd.append(0.0 if instant < fall else level * (1 - math.exp(-(instant - fall) / tau)))
        top.append(1.0 + (0.003 * math.exp(-(instant - start) / 2e-9) + 0.2e-3 if instant < fall + 2e-9 else 0.0))
    write(path / "settle.txt", time, {"clk": clk, "en": [VDD * (instant > 50e-9) for instant in time],
                                      "vdd": [VDD] * len(time), "voutd": voutd, "top_p": top,
                                      "top_n": [1.0] * len(time), "vcmx": dipped(time, dips),
                                      "rail_high": rail(time, cycles, 1.66, high_droop, 1, kicks),
                                      "rail_low": rail(time, cycles, 0.14, low_droop, 0, kicks)})


def test_settle_reports_each_polarity(tmp_path):
    settle_record(tmp_path, 3e-9, 5e-9)
    figures = settle.measure(tmp_path)
    print(figures)
    assert figures["t_settle_rise_ns"] == pytest.approx(3 * math.log(500), rel=0.02)
    assert figures["t_settle_fall_ns"] == pytest.approx(5 * math.log(500), rel=0.02)
    assert figures["t_settle_ns"] == pytest.approx(5 * math.log(500), rel=0.02)
    assert figures["top_residual_mv"] == pytest.approx(0.2, rel=0.01)
    assert figures["vcmx_min_mv"] == pytest.approx(50, abs=0.5)
    assert figures["rail_high_droop_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["rail_low_droop_mv"] == pytest.approx(10, rel=1e-3)
    assert figures["rail_high_mean_v"] == pytest.approx(1.675, abs=1e-4)
    assert figures["rail_low_mean_v"] == pytest.approx(0.135, abs=1e-4)


def test_settle_rail_droop_of_each_rail_in_either_order(tmp_path):
    print("the high rail moves 5 mV and the low rail 40 mV, then the other way round")
    settle_record(tmp_path, 3e-9, 5e-9, high_droop=-0.005, low_droop=0.04)
    figures = settle.measure(tmp_path)
    assert figures["rail_high_droop_mv"] == pytest.approx(5, rel=1e-3)
    assert figures["rail_low_droop_mv"] == pytest.approx(40, rel=1e-3)
    settle_record(tmp_path, 3e-9, 5e-9, high_droop=0.04, low_droop=0.005)
    figures = settle.measure(tmp_path)
    assert figures["rail_high_droop_mv"] == pytest.approx(40, rel=1e-3)
    assert figures["rail_low_droop_mv"] == pytest.approx(5, rel=1e-3)


def test_settle_rail_droop_takes_a_kick_inside_the_settled_cycle(tmp_path):
    settle_record(tmp_path, 3e-9, 5e-9, kicks=((120e-9, 0.05), (170e-9, -0.02)))
    figures = settle.measure(tmp_path)
    assert figures["rail_high_droop_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["rail_low_droop_mv"] == pytest.approx(60, rel=1e-3)


def test_settle_takes_the_lower_vcmx_dip_in_either_order(tmp_path):
    print("vcmx dips to 50 mV, then to -26 mV after enable, then the other way round")
    settle_record(tmp_path, 3e-9, 5e-9, dips=((30e-9, 1.5), (320e-9, 0.95), (610e-9, 1.026)))
    assert settle.measure(tmp_path)["vcmx_min_mv"] == pytest.approx(-26, abs=0.5)
    settle_record(tmp_path, 3e-9, 5e-9, dips=((30e-9, 1.5), (320e-9, 1.026), (610e-9, 0.95)))
    assert settle.measure(tmp_path)["vcmx_min_mv"] == pytest.approx(-26, abs=0.5)


def test_settle_takes_the_worse_polarity_in_either_order(tmp_path):
    settle_record(tmp_path, 5e-9, 3e-9)
    figures = settle.measure(tmp_path)
    assert figures["t_settle_rise_ns"] == pytest.approx(5 * math.log(500), rel=0.02)
    assert figures["t_settle_ns"] == pytest.approx(5 * math.log(500), rel=0.02)


def test_settle_fails_on_missing_or_garbled_record(tmp_path):
    with pytest.raises(waves.WaveError):
        settle.measure(tmp_path)
    settle_record(tmp_path, 3e-9, 5e-9)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        settle.measure(tmp_path)


def test_settle_fails_without_both_polarities(tmp_path):
    time = grid(500e-9)
    clk, _ = clock(time, holds=[(1, 200e-9)])
    voutd = [0.5] * len(time)
    write(tmp_path / "settle.txt", time, {"clk": clk, "en": [VDD] * len(time), "vdd": [VDD] * len(time),
                                          "voutd": voutd, "top_p": [1.0] * len(time), "top_n": [1.0] * len(time),
                                          "vcmx": [1.0] * len(time), "rail_high": [1.66] * len(time),
                                          "rail_low": [0.14] * len(time)})
    with pytest.raises(transient.MeasureError):
        settle.measure(tmp_path)


def test_settle_fails_without_a_rail_or_a_whole_cycle(tmp_path):
    settle_record(tmp_path, 3e-9, 5e-9)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[0] = lines[0].replace("rail_low", "rail_mid")
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        settle.measure(tmp_path)
    print("a record that starts 20 ns before the first stretched hold holds no whole cycle")
    settle_record(tmp_path, 3e-9, 5e-9)
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    (tmp_path / "settle.txt").write_text("\n".join(lines[:1] + lines[2301:]) + "\n")
    with pytest.raises(transient.MeasureError):
        settle.measure(tmp_path)


# whole run

def th_run_record(path, first_bias=0.5e-6, second_bias=1.6e-6, error=0.5e-3, alternate=True,
                  dips=((0.15e-6, 1.05), (0.33e-6, 0.99), (0.63e-6, 1.026))):
    """en at 0.2 us, done at 1.05 us, two biases settling at given times, one held sample in error.

    bias_a leaves the band last at first_bias and settles 30 ns later; bias_b steps at second_bias."""
    time = grid(2.0e-6)
    clk, cycles = clock(time)
    columns = {name: [] for name in ("en", "done", "vind", "voutd", "idd", "bias_a", "bias_b")}
    for instant in time:
        cycle = int(instant // PERIOD)
        level = 0.5 if cycle % 2 == 0 or not alternate else -0.5
        previous = 0.5 if (cycle - 1) % 2 == 0 or not alternate else -0.5
        # input moves 10 ns after the falling edge, output holds the level sampled at it
        moved = instant % PERIOD > 60e-9
        columns["en"].append(VDD if instant > 0.2e-6 else 0.0)
        columns["done"].append(VDD if instant > 1.05e-6 else 0.0)
        columns["vind"].append(-level if moved else level)
        sampled = level if instant % PERIOD >= 50e-9 else previous
        extra = error if cycle == 15 else 0.0
        columns["voutd"].append(sampled + extra if instant % PERIOD >= 50e-9 else 0.0)
        columns["idd"].append(1e-3 + 0.5e-3 * math.sin(2 * math.pi * instant / PERIOD))
        columns["bias_a"].append(0.8 - 0.01 * math.exp(-max(0.0, instant - first_bias) / 5e-9))
        columns["bias_b"].append(1.0 - 0.01 * (instant < second_bias))
    columns["clk"] = clk
    columns["vdd"] = [VDD] * len(time)
    columns["bias_vcmx"] = dipped(time, dips)
    write(path / "th_run.txt", time, columns)


def test_th_run_figures(tmp_path):
    th_run_record(tmp_path)
    figures = th_run.measure(tmp_path)
    print(figures)
    assert figures["hold_error_pct"] == pytest.approx(0.05, rel=0.01)
    assert figures["t_ready_us"] == pytest.approx(1.6 - 0.2, abs=0.11)
    assert figures["t_done_us"] == pytest.approx(0.85, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(1.0, rel=0.01)
    assert figures["vcmx_min_mv"] == pytest.approx(-26, abs=0.5)


def test_th_run_takes_the_lower_vcmx_dip_in_either_order(tmp_path):
    print("vcmx dips below ground before enable, then to 10 mV and 974 mV after it, in both orders")
    th_run_record(tmp_path, dips=((0.15e-6, 1.05), (0.33e-6, 0.99), (0.63e-6, 0.026)))
    assert th_run.measure(tmp_path)["vcmx_min_mv"] == pytest.approx(10, abs=0.5)
    th_run_record(tmp_path, dips=((0.15e-6, 1.05), (0.33e-6, 0.026), (0.63e-6, 0.99)))
    assert th_run.measure(tmp_path)["vcmx_min_mv"] == pytest.approx(10, abs=0.5)


def test_th_run_takes_the_later_bias_in_either_order(tmp_path):
    th_run_record(tmp_path, first_bias=1.7e-6, second_bias=0.3e-6)
    assert th_run.measure(tmp_path)["t_ready_us"] == pytest.approx(1.7 - 0.2, abs=0.11)


def test_th_run_ready_is_done_when_biases_are_early(tmp_path):
    th_run_record(tmp_path, first_bias=0.3e-6, second_bias=0.4e-6)
    assert th_run.measure(tmp_path)["t_ready_us"] == pytest.approx(0.85, abs=0.01)


def test_th_run_fails_without_alternating_levels(tmp_path):
    th_run_record(tmp_path, alternate=False)
    with pytest.raises(transient.MeasureError):
        th_run.measure(tmp_path)


def test_th_run_fails_on_missing_record(tmp_path):
    with pytest.raises(waves.WaveError):
        th_run.measure(tmp_path)


# calibration

def calib_record(path, strobe_values, trimmed=2e-3, raw=-5e-3, strobes=6):
    """en at 0.1 us; search from cycle 2, eight cycles a bit; done at cycle 50, force at cycle 56."""
    time = grid(6.2e-6)
    clk, _ = clock(time)
    columns = {name: [] for name in ("en", "done", "force", "strobe", "rst", "voutd", "voutc")}
    for instant in time:
        cycle = int(instant // PERIOD)
        bit, position = divmod(cycle - 2, 8)
        searching = 2 <= cycle < 50 and bit < strobes
        columns["en"].append(VDD if instant > 0.1e-6 else 0.0)
        columns["done"].append(VDD if cycle >= 50 else 0.0)
        columns["force"].append(VDD if cycle >= 56 else 0.0)
        columns["strobe"].append(VDD if searching and position == 7 else 0.0)
        columns["rst"].append(VDD if cycle < 2 or searching and position < 2 else 0.0)
        if searching:
            value = strobe_values[bit] if position == 7 else 0.0
        else:
            value = (trimmed if cycle < 56 else raw) if instant % PERIOD >= 50e-9 else 0.0
        columns["voutd"].append(value)
        columns["voutc"].append(0.003 if searching and position < 2 else 0.0)
    columns["clk"] = clk
    columns["vdd"] = [VDD] * len(time)
    write(path / "calib.txt", time, columns)


def test_calib_figures(tmp_path):
    calib_record(tmp_path, [0.4, -0.3, 0.2, -0.15, 0.12, 0.09])
    figures = calib.measure(tmp_path, 0.9)
    print(figures)
    assert figures["offset_trimmed_mv"] == pytest.approx(1.8, rel=1e-3)
    assert figures["offset_raw_mv"] == pytest.approx(-4.5, rel=1e-3)
    assert figures["strobe_b5_mv"] == pytest.approx(400, rel=1e-3)
    assert figures["strobe_b0_mv"] == pytest.approx(90, rel=1e-3)
    assert figures["min_strobe_mv"] == pytest.approx(90, rel=1e-3)
    assert figures["recovered_mv"] == pytest.approx(3, rel=1e-3)


def test_calib_trimmed_offset_is_absolute(tmp_path):
    calib_record(tmp_path, [0.4, -0.3, 0.2, -0.15, 0.12, 0.09], trimmed=-1e-3, raw=5e-3)
    figures = calib.measure(tmp_path, 0.9)
    assert figures["offset_trimmed_mv"] == pytest.approx(0.9, rel=1e-3)
    assert figures["offset_raw_mv"] == pytest.approx(4.5, rel=1e-3)


def test_calib_minimum_strobe_in_either_order(tmp_path):
    calib_record(tmp_path, [0.05, 0.3, 0.2, 0.15, 0.12, 0.5])
    assert calib.measure(tmp_path, 0.9)["min_strobe_mv"] == pytest.approx(50, rel=1e-3)


def test_calib_fails_on_missing_decisions(tmp_path):
    calib_record(tmp_path, [0.4] * 6, strobes=5)
    with pytest.raises(transient.MeasureError):
        calib.measure(tmp_path, 0.9)


def test_calib_fails_on_missing_record(tmp_path):
    with pytest.raises(waves.WaveError):
        calib.measure(tmp_path, 0.9)


# switch stress

def stress_record(path, first, second, pair_second=True):
    """Two devices with constant (vgs, vds); vdd 1.8 V."""
    time = grid(10e-9)
    columns = {"vdd": [VDD] * len(time),
               "@m.x1.xm1.msky130_fd_pr__nfet_01v8[vgs]": [first[0]] * len(time), "@m.x1.xm1.msky130_fd_pr__nfet_01v8[vds]": [first[1]] * len(time),
               "@m.x1.xm2.msky130_fd_pr__nfet_01v8[vgs]": [second[0]] * len(time)}
    if pair_second:
        columns["@m.x1.xm2.msky130_fd_pr__nfet_01v8[vds]"] = [second[1]] * len(time)
    write(path / "stress.txt", time, columns)


def test_stress_takes_the_worst_terminal_pair(tmp_path):
    # m1: |vgd| = 1.7 is its worst; m2: |vds| = 1.2
    stress_record(tmp_path, (1.0, -0.7), (0.2, 1.2))
    assert stress.measure(tmp_path)["stress_margin_mv"] == pytest.approx(100, rel=1e-6)


def test_stress_takes_the_worst_device_in_either_order(tmp_path):
    stress_record(tmp_path, (0.2, 1.2), (1.0, -0.7))
    assert stress.measure(tmp_path)["stress_margin_mv"] == pytest.approx(100, rel=1e-6)
    stress_record(tmp_path, (-1.9, 0.0), (0.5, 0.5))
    assert stress.measure(tmp_path)["stress_margin_mv"] == pytest.approx(-100, rel=1e-6)


def test_stress_fails_on_unpaired_or_missing_columns(tmp_path):
    with pytest.raises(waves.WaveError):
        stress.measure(tmp_path)
    stress_record(tmp_path, (1.0, 0.0), (1.0, 0.0), pair_second=False)
    with pytest.raises(transient.MeasureError):
        stress.measure(tmp_path)


def test_stress_fails_when_a_device_is_not_recorded(tmp_path):
    stress_record(tmp_path, (1.0, 0.0), (1.0, 0.0))
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt lahsh_bootstrap in out\nxm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "xm2 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\nxm3 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(transient.MeasureError):
        stress.measure(tmp_path, cell=cell)
    cell.write_text(".subckt lahsh_bootstrap in out\nxm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "xm2 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert stress.measure(tmp_path, cell=cell)["stress_margin_mv"] == pytest.approx(800, rel=1e-6)
