"""Power-down measurement tests"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from post import powerdown, stress, transient, waves  # noqa: E402
from records import write  # noqa: E402

VDD = 1.8
STEP = 1e-9
END = 5200e-9
EN_RISE, EN_FALL, EN_RETURN = 10e-9, 1425e-9, 4125e-9
CLK_STOP, CLK_START = 2500e-9, 4100e-9
LEFT_ON, LEFT_OFF = 3450e-9, 4050e-9
FIRST = "@m.xth.xsample_p.xs.msky130_fd_pr__nfet_01v8"
SECOND = "@m.xth.xtop_p.xcharge.msky130_fd_pr__pfet_01v8"
CONVERGED = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]


def grid():
    return [k * STEP for k in range(int(round(END / STEP)) + 1)]


def enabled(instant):
    return EN_RISE <= instant < EN_FALL or instant >= EN_RETURN


def clock(instant):
    """10 MHz, high in the first half of each cycle, stopped low from CLK_STOP to CLK_START."""
    if CLK_STOP <= instant < CLK_START:
        return 0.0
    return VDD if (instant % 100e-9) < 50e-9 else 0.0


def left_on(instant, start=LEFT_ON, end=LEFT_OFF):
    return start <= instant < end


def current(instant, running, stopped, left, window=(LEFT_ON, LEFT_OFF)):
    """20 nA in the operating point, 500 uA enabled; with en low a 40 uA tail for 300 ns, then
    running, stopped or with the reference left on, and a -50 uA kick in the 2 ns around the clk
    edge that ends the stop."""
    if instant < EN_RISE:
        return 20e-9
    if enabled(instant):
        return 500e-6
    if instant < EN_FALL + 300e-9:
        return 40e-6
    if abs(instant - CLK_START) <= 1e-9:
        return -50e-6
    if left_on(instant, *window):
        return left
    return stopped if CLK_STOP <= instant < CLK_START else running


def reference(instant, left, window=(LEFT_ON, LEFT_OFF)):
    """(current, pin volts): 10 uA at 0.6 V enabled, left amperes at 0.75 V while left on, else none."""
    if enabled(instant):
        return 10e-6, 0.6
    if left_on(instant, *window):
        return left, 0.75
    return 0.0, 0.0


def rails(instant, high_tau, low_tau, high_spike, low_spike):
    """Rails at 1.65 and 0.15 V enabled, at 1.70 and 0.35 V with en low, each with a 4 ns spike
    (instant, volts) while en is low, and back from the keeper levels with time constants after en
    returns."""
    if EN_RISE <= instant < EN_FALL:
        return 1.65, 0.15
    if instant >= EN_RETURN:
        since = instant - EN_RETURN
        return 1.65 + 0.05 * math.exp(-since / high_tau), 0.15 + 0.2 * math.exp(-since / low_tau)
    return 1.70 + dip(instant, *high_spike), 0.35 - dip(instant, *low_spike)


def phase(instant, delay):
    """phi1e high in the enabled track phases before en falls, and from delay after en returns."""
    if EN_RISE <= instant < EN_FALL:
        return VDD if (instant % 100e-9) < 50e-9 else 0.0
    return VDD if instant >= EN_RETURN + delay else 0.0


def main_record(path, running=3e-6, stopped=0.2e-6, left=0.3e-6, reference_left=9e-6, en=enabled, clk=clock,
                high_tau=10e-9, low_tau=20e-9, high_spike=(2000e-9, 0.02), low_spike=(3000e-9, 0.05), delay=25e-9,
                latch=(0.0, VDD), window=(LEFT_ON, LEFT_OFF)):
    time = grid()
    levels = [rails(t, high_tau, low_tau, high_spike, low_spike) for t in time]
    references = [reference(t, reference_left, window) for t in time]
    write(path / "powerdown.txt", time, {
        "clk": [clk(t) for t in time], "en": [VDD if en(t) else 0.0 for t in time],
        "vdd": [VDD] * len(time), "idd": [current(t, running, stopped, left, window) for t in time],
        "reference_current": [amperes for amperes, _ in references],
        "reference_pin": [volts for _, volts in references],
        "rail_high": [high for high, _ in levels], "rail_low": [low for _, low in levels],
        "keeper": [3e-9] * len(time),
        "latch_q": [latch[0]] * len(time), "latch_q_b": [latch[1]] * len(time),
        "phi1e": [phase(t, delay) for t in time]})


def dip(instant, at, depth):
    """A 4 ns wide triangle of depth volts at one instant."""
    return max(0.0, depth * (1 - abs(instant - at) / 2e-9))


def stress_record(path, first_dips, second_dips):
    """Two devices whose |Vds| is 1.2 V with triangular rises at (instant, volts)."""
    time = grid()
    columns = {"vdd": [VDD] * len(time)}
    for name, dips in ((FIRST, first_dips), (SECOND, second_dips)):
        columns[f"{name}[vgs]"] = [0.3] * len(time)
        columns[f"{name}[vds]"] = [1.2 + sum(dip(t, at, depth) for at, depth in dips) for t in time]
    write(path / "stress.txt", time, columns)


def log_record(path, sections):
    lines = ["Circuit: power-down"]
    for section in sections:
        lines += ["powerdown: operating point with en low"] + section + ["powerdown: operating point done"]
    path.joinpath("run.log").write_text("\n".join(lines) + "\n")


def full_record(path, first_dips=((0.0, 0.3), (700e-9, 0.65), (1430e-9, 0.5), (4200e-9, 0.55)),
                second_dips=((3000e-9, 0.4),)):
    """Every file of a run: margins 300 mV in the operating point, 100 mV at entry, 200 mV off and
    50 mV at exit."""
    main_record(path)
    stress_record(path, first_dips, second_dips)
    log_record(path, [CONVERGED])


def test_currents_in_each_window(tmp_path):
    print("3 uA with clk running, 0.2 uA stopped, 0.3 uA with the reference left on, a 40 uA tail after en falls")
    full_record(tmp_path)
    figures = powerdown.measure(tmp_path)
    print(figures)
    assert figures["idd_off_running_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["idd_off_stopped_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["idd_iref_left_on_ua"] == pytest.approx(0.3, rel=1e-3)
    main_record(tmp_path, running=0.2e-6, stopped=3e-6, left=0.1e-6)
    figures = powerdown.measure(tmp_path)
    assert figures["idd_off_running_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["idd_off_stopped_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["idd_iref_left_on_ua"] == pytest.approx(0.1, rel=1e-3)


def test_reference_left_on(tmp_path):
    print("9 uA into iref at 0.75 V while left on")
    full_record(tmp_path)
    figures = powerdown.measure(tmp_path)
    assert figures["iref_left_on_ua"] == pytest.approx(9, rel=1e-3)
    assert figures["iref_left_on_v"] == pytest.approx(0.75, rel=1e-3)


def test_reference_left_on_outside_the_clock_stop_fails(tmp_path):
    full_record(tmp_path)
    for window in ((3450e-9, 4300e-9), (2700e-9, 3300e-9), (0.0, 0.0)):
        print(f"reference left on from {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns")
        main_record(tmp_path, window=window)
        with pytest.raises(transient.MeasureError):
            powerdown.measure(tmp_path)


def test_stress_in_each_window(tmp_path):
    print("dips of 300 mV in the operating point, 100 mV at entry, 200 mV off, 50 mV at exit, -50 mV before en falls")
    full_record(tmp_path)
    figures = powerdown.measure(tmp_path)
    assert figures["stress_op_mv"] == pytest.approx(300, abs=0.1)
    assert figures["stress_entry_mv"] == pytest.approx(100, abs=0.1)
    assert figures["stress_off_mv"] == pytest.approx(200, abs=0.1)
    assert figures["stress_exit_mv"] == pytest.approx(50, abs=0.1)


def test_operating_point_figures(tmp_path):
    print("20 nA from vdd, 3 nA in the keeper, rails at 1.70 and 0.35 V")
    full_record(tmp_path)
    figures = powerdown.measure(tmp_path)
    assert figures["idd_op_ua"] == pytest.approx(0.02, rel=1e-6)
    assert figures["keeper_op_na"] == pytest.approx(3, rel=1e-6)
    assert (figures["rail_high_op_v"], figures["rail_low_op_v"]) == pytest.approx((1.70, 0.35), rel=1e-6)


def test_rails_while_en_is_low(tmp_path):
    print("rail spikes of 20 and 50 mV towards the supply while en is low, then 50 and 10 mV")
    full_record(tmp_path)
    figures = powerdown.measure(tmp_path)
    assert figures["rail_high_off_v"] == pytest.approx(1.72, abs=1e-6)
    assert figures["rail_low_off_v"] == pytest.approx(0.30, abs=1e-6)
    main_record(tmp_path, high_spike=(3000e-9, 0.05), low_spike=(2000e-9, 0.01))
    figures = powerdown.measure(tmp_path)
    assert figures["rail_high_off_v"] == pytest.approx(1.75, abs=1e-6)
    assert figures["rail_low_off_v"] == pytest.approx(0.34, abs=1e-6)


def test_rails_settle_and_phi1e_waits(tmp_path):
    print("rails back with 10 and 20 ns time constants, in either order, phi1e 25 ns after en")
    full_record(tmp_path)
    figures = powerdown.measure(tmp_path)
    # en crosses half the supply half a grid step before EN_RETURN
    slow = 20 * math.log(0.2 / 5e-3) + 0.5
    assert figures["rail_settle_ns"] == pytest.approx(slow, abs=0.3)
    assert figures["phi1e_delay_ns"] == pytest.approx(25, abs=0.5)
    main_record(tmp_path, high_tau=40e-9, low_tau=10e-9, delay=60e-9)
    figures = powerdown.measure(tmp_path)
    assert figures["rail_settle_ns"] == pytest.approx(40 * math.log(0.05 / 5e-3) + 0.5, abs=0.3)
    assert figures["phi1e_delay_ns"] == pytest.approx(60, abs=0.5)


def test_rails_that_never_settle_or_phi1e_that_never_rises_fail(tmp_path):
    full_record(tmp_path)
    print("a rail time constant of 1 us, then phi1e held low after en returns")
    main_record(tmp_path, low_tau=1e-6)
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)
    main_record(tmp_path, delay=2e-6)
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)


def test_stress_takes_the_worst_device_in_either_order(tmp_path):
    print("the deeper dip of each window on either device")
    full_record(tmp_path, first_dips=((1430e-9, 0.5), (3000e-9, 0.2)), second_dips=((1440e-9, 0.3), (3000e-9, 0.4)))
    figures = powerdown.measure(tmp_path)
    assert (figures["stress_entry_mv"], figures["stress_off_mv"]) == pytest.approx((100, 200), abs=0.1)
    full_record(tmp_path, first_dips=((1440e-9, 0.3), (3000e-9, 0.4)), second_dips=((1430e-9, 0.5), (3000e-9, 0.2)))
    figures = powerdown.measure(tmp_path)
    assert (figures["stress_entry_mv"], figures["stress_off_mv"]) == pytest.approx((100, 200), abs=0.1)
    assert figures["stress_exit_mv"] == pytest.approx(600, abs=0.1)


def test_operating_point_that_fell_back_fails(tmp_path):
    full_record(tmp_path)
    for failed in (["Warning: source stepping failed", "Note: Transient op started",
                    "Note: Transient op finished successfully"],
                   ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                    "Warning: source stepping failed"]):
        print(f"operating point log: {failed[-1]}")
        log_record(tmp_path, [failed])
        with pytest.raises(transient.MeasureError):
            powerdown.measure(tmp_path)
    print("two operating points, then none, then one that never ends")
    log_record(tmp_path, [CONVERGED, CONVERGED])
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)
    log_record(tmp_path, [])
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)
    tmp_path.joinpath("run.log").write_text("powerdown: operating point with en low\nNote: Starting source stepping\n")
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)


def test_operating_point_with_a_balanced_latch_fails(tmp_path):
    full_record(tmp_path)
    print("latch at 0.86 V on both sides, then with en high at the start")
    main_record(tmp_path, latch=(0.86, 0.86))
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)
    main_record(tmp_path, en=lambda t: t < EN_FALL or t >= EN_RETURN)
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)


def test_record_without_power_down_fails(tmp_path):
    full_record(tmp_path)
    print("en never falls, then never rises again")
    main_record(tmp_path, en=lambda t: t >= EN_RISE)
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)
    main_record(tmp_path, en=lambda t: EN_RISE <= t < EN_FALL)
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)


def test_clock_that_never_stops_fails(tmp_path):
    full_record(tmp_path)
    print("clk runs all through power-down, then stops for 0.5 us only")
    main_record(tmp_path, clk=lambda t: VDD if (t % 100e-9) < 50e-9 else 0.0)
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)
    main_record(tmp_path, clk=lambda t: 0.0 if 2500e-9 <= t < 3000e-9 else (VDD if (t % 100e-9) < 50e-9 else 0.0))
    with pytest.raises(transient.MeasureError):
        powerdown.measure(tmp_path)


def test_missing_or_garbled_files_fail(tmp_path):
    full_record(tmp_path)
    for name in ("stress.txt", "run.log", "powerdown.txt"):
        print(f"without {name}")
        saved = tmp_path.joinpath(name).read_text()
        tmp_path.joinpath(name).unlink()
        with pytest.raises((waves.WaveError, transient.MeasureError)):
            powerdown.measure(tmp_path)
        tmp_path.joinpath(name).write_text(saved)
    print("a garbled value in each record")
    for name in ("stress.txt", "powerdown.txt"):
        saved = tmp_path.joinpath(name).read_text()
        tmp_path.joinpath(name).write_text(saved.replace("e+00", "e+0x", 1))
        with pytest.raises(waves.WaveError):
            powerdown.measure(tmp_path)
        tmp_path.joinpath(name).write_text(saved)


def test_stress_window_outside_the_record_fails(tmp_path):
    stress_record(tmp_path, ((1430e-9, 0.5),), ())
    print("a window inside the record, then one past its end")
    figures = stress.measure(tmp_path, windows={"entry": (1400e-9, 1500e-9), "late": (2000e-9, 2100e-9)})
    assert figures == pytest.approx({"entry": 100, "late": 600}, abs=0.1)
    assert stress.measure(tmp_path)["stress_margin_mv"] == pytest.approx(100, abs=0.1)
    with pytest.raises(transient.MeasureError):
        stress.measure(tmp_path, windows={"late": (5000e-9, 6000e-9)})


def test_stress_at_the_first_point(tmp_path):
    print("a 300 mV rise at 0 and a deeper one later: the first point alone counts")
    stress_record(tmp_path, ((0.0, 0.3), (1430e-9, 0.5)), ())
    assert stress.measure(tmp_path, first="op")["op"] == pytest.approx(300, abs=0.1)
