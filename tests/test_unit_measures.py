"""Unit bench measurement tests"""

import dataclasses
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "unit" / "measure"
FIGURE = re.compile(r"^([a-z0-9_]+) = ([-+0-9.eE]+)$")
RELATIVE_MEASURE = ".include ../../benches/unit/measure/"


@dataclasses.dataclass
class Outcome:
    """Exit code, output and printed figures of one case"""

    code: int
    output: str
    figures: dict
    log: str

    def failed(self):
        return self.code != 0 and re.search(r"^unit: \S+ (has errors|failed|printed)", self.output, re.M)


def case_deck(case, params=None, drop=(), replace=None):
    """The text of a case with parameters set, element lines dropped and text replaced."""
    text = (CASES / f"{case}.sp").read_text()
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(^\.param .*?\b){name}=\S+", re.M)
        text, count = pattern.subn(lambda found: f"{found.group(1)}{name}={value}", text)
        assert count == 1, f"{case} has no parameter {name}"
    for element in drop:
        text, count = re.subn(rf"^{re.escape(element)} .*\n(\+.*\n)*", "", text, flags=re.M)
        assert count == 1, f"{case} has no element {element}"
    for old, new in (replace or {}).items():
        assert old in text, f"{case} has no text {old!r}"
        text = text.replace(old, new)
    assert ".include" not in text or RELATIVE_MEASURE in text, f"{case} includes no unit measurement"
    return text.replace(RELATIVE_MEASURE, f".include {MEASURE}/")


def run_case(tmp_path, case, params=None, drop=(), replace=None):
    """Run a case through the checks of a unit bench (make unit_case)."""
    deck = tmp_path / f"{case}.sp"
    deck.write_text(case_deck(case, params, drop, replace))
    changes = [f"{name}={value}" for name, value in (params or {}).items()]
    changes += [f"without {element}" for element in drop]
    changes += [f"{old!r} as {new!r}" for old, new in (replace or {}).items()]
    print(f"running {case}" + (f" with {', '.join(changes)}" if changes else ""))
    command = ["make", "-s", "--no-print-directory", "-C", str(ROOT), "-f", "mk/unit.mk", "unit_case",
               f"UNIT_CASE={deck}", f"UNIT_BUILD={tmp_path / 'build'}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    log = tmp_path / "build" / f"{case}.log"
    return Outcome(result.returncode, output, figures, log.read_text(errors="replace") if log.is_file() else "")


def passed(outcome):
    assert outcome.code == 0, outcome.output
    return outcome.figures


def assert_fails(outcome):
    assert outcome.failed(), f"exit {outcome.code}\n{outcome.output}"
    reasons = [line for line in outcome.log.splitlines()
               if re.search(r"[Ee]rror:|failed", line) and line != "Warning: Dynamic gmin stepping failed"]
    print(f"failed as it must: {reasons[0] if reasons else outcome.output.splitlines()[-1]}")


# bootstrap_ron

def test_ron_rising_with_input(tmp_path):
    figures = passed(run_case(tmp_path, "unit_bootstrap_ron"))
    expected = {"ron_065_ohm": 30, "ron_075_ohm": 32, "ron_085_ohm": 34, "ron_095_ohm": 36, "ron_105_ohm": 38,
                "ron_115_ohm": 39.99, "ron_max_ohm": 39.99, "ron_after_8us_ohm": 42}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    assert figures["ron_change_ohm"] == pytest.approx(9.99, rel=5e-3)


def test_ron_falling_with_input(tmp_path):
    figures = passed(run_case(tmp_path, "unit_bootstrap_ron", {"ron0": 50, "slope": -20, "late": -5}))
    assert figures["ron_065_ohm"] == pytest.approx(50, rel=1e-3)
    assert figures["ron_115_ohm"] == pytest.approx(40.01, rel=1e-3)
    assert figures["ron_max_ohm"] == pytest.approx(50, rel=1e-3)
    assert figures["ron_change_ohm"] == pytest.approx(9.99, rel=5e-3)
    assert figures["ron_after_8us_ohm"] == pytest.approx(38, rel=1e-3)


@pytest.mark.parametrize("params, drop, replace", [
    ({"load": 0}, (), None),
    ({"load": "-100u"}, (), None),
    ({}, ("iload",), None),
    ({}, (), {"in out i": "in output i", "v(out)": "v(output)", "iload out": "iload output"}),
], ids=["no_current", "reversed_current", "no_load", "no_out_node"])
def test_ron_garbled_input_fails(tmp_path, params, drop, replace):
    assert_fails(run_case(tmp_path, "unit_bootstrap_ron", params, drop, replace))


# bootstrap_restore

def restore_figures(tau, step=0.5, edge=0.1e-9):
    """kick, area over kick and residual at 45 ns of an RC whose far plate ramps by step in edge."""
    kick = step * tau / edge * (1 - math.exp(-edge / tau))
    ramp_area = step / edge * (edge * tau - tau * tau * (1 - math.exp(-edge / tau)))
    decay_area = kick * tau * (1 - math.exp(-(45e-9 - edge) / tau))
    residual = kick * math.exp(-(45e-9 - edge) / tau)
    return kick * 1e3, (ramp_area + decay_area) / kick * 1e9, residual * 1e3


@pytest.mark.parametrize("tau", [1e-9, 2e-9, 10e-9])
def test_restore_time_constant(tmp_path, tau):
    figures = passed(run_case(tmp_path, "unit_bootstrap_restore", {"tau": tau}))
    kick, restore, residual = restore_figures(tau)
    assert figures["kick_mv"] == pytest.approx(kick, rel=2e-3)
    assert figures["restore_tau_ns"] == pytest.approx(restore, rel=2e-3)
    if tau > 5e-9:
        assert figures["residual_45ns_mv"] == pytest.approx(residual, rel=1e-2)


@pytest.mark.parametrize("params, replace", [
    ({"high": 0.4}, None),
    ({"high": 0.9}, None),
    ({}, {"in top": "in plate", "top bottom": "plate bottom"}),
], ids=["falling_step", "no_step", "no_top_node"])
def test_restore_garbled_input_fails(tmp_path, params, replace):
    assert_fails(run_case(tmp_path, "unit_bootstrap_restore", params, replace=replace))


# hold_reset

@pytest.mark.parametrize("slope, low_end", [(1000, 250), (-1000, 750)])
def test_reset_resistance_worst_at_either_end(tmp_path, slope, low_end):
    figures = passed(run_case(tmp_path, "unit_hold_reset", {"slope": slope}))
    assert figures["reset_ron_090_ohm"] == pytest.approx(500, rel=1e-4)
    assert figures["reset_ron_worst_ohm"] == pytest.approx(750, rel=1e-4)
    print(f"worst of 250 and 750 ohm, {low_end} ohm at 0.65 V")


@pytest.mark.parametrize("params, replace", [
    ({"current": 0}, None),
    ({"current": "-10u"}, None),
    ({}, {"0 outp": "0 outq", "breset outp": "breset outq", "(v(outp)": "(v(outq)"}),
], ids=["no_current", "reversed_current", "no_outp_node"])
def test_reset_garbled_input_fails(tmp_path, params, replace):
    assert_fails(run_case(tmp_path, "unit_hold_reset", params, replace=replace))


# trimdac_step

@pytest.mark.parametrize("unit", [0.25e-6, 0.5e-6])
def test_trim_codes_and_step(tmp_path, unit):
    figures = passed(run_case(tmp_path, "unit_trimdac_step", {"unit": unit}))
    units = unit * 1e6
    expected = {"total_ua": 63 * units, "diff_000000_ua": -63 * units, "diff_100000_ua": units,
                "diff_011111_ua": -units, "diff_111111_ua": 63 * units, "total_111111_ua": 63 * units,
                "step_ua": 2 * units}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("params, drop", [
    ({"polarity": -1}, ()),
    ({"flat": 1}, ()),
    ({}, ("vtrimn",)),
], ids=["swapped_sides", "code_ignored", "no_trimn_source"])
def test_trim_garbled_input_fails(tmp_path, params, drop):
    assert_fails(run_case(tmp_path, "unit_trimdac_step", params, drop))


# bias_startup

BIAS_FINAL = {"vbp": 1.1, "vbn": 0.7, "vtail": 0.6, "vcasn": 0.9, "vcasp": 0.8, "refn": 0.35, "refp": 1.5,
              "vcmx": 1.0, "cmfb_ref": 0.65, "trim_bias": 1.2}
BIAS_TIMES = {"vbp": 300, "vbn": 350, "vtail": 400, "vcasn": 450, "vcasp": 500, "refn": 550, "refp": 600,
              "vcmx": 1200, "cmfb_ref": 700, "trim_bias": 250}
HIGH_SIDE = ("vbp", "vcasp", "refp", "trim_bias")


def bias_expected(times, off_low, off_high, vdd=1.8):
    """Settling time after enable of each linear ramp, the last 2 mV crossing before its end."""
    found = {}
    for node, end in times.items():
        start = vdd if node in HIGH_SIDE else 0.0
        if node == "vbn":
            start = off_low
        if node == "trim_bias":
            start = vdd - off_high
        found[node] = (end - 200) * (1 - 2e-3 / abs(BIAS_FINAL[node] - start))
    return found


@pytest.mark.parametrize("slowest, off_low, off_high", [("vcmx", 5e-3, 12e-3), ("trim_bias", 15e-3, 3e-3)])
def test_bias_settling_and_idle(tmp_path, slowest, off_low, off_high):
    times = dict(BIAS_TIMES)
    if slowest == "trim_bias":
        times.update(vcmx=500, trim_bias=1300)
    params = {f"t_{node}": f"{end}n" for node, end in times.items()}
    params.update(off_low=off_low, off_high=off_high)
    figures = passed(run_case(tmp_path, "unit_bias_startup", params))
    expected = bias_expected(times, off_low, off_high)
    for node, value in expected.items():
        assert figures[f"t_{node}"] == pytest.approx(value, abs=0.05), node
    assert figures["t_start_ns"] == pytest.approx(expected[slowest], abs=0.05)
    assert figures["off_worst_mv"] == pytest.approx(max(off_low, off_high) * 1e3, rel=1e-3)
    assert figures["idd_off_ua"] == pytest.approx(1, rel=1e-3)
    assert figures["idd_on_ua"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("drop, replace", [
    ((), {"vvcmx vcmx 0 pwl(0 0 200n 0 {t_vcmx} 1.0)": "vvcmx vcmx 0 1.0"}),
    ((), {"vvtail vtail 0 pwl(0 0 200n 0 {t_vtail} 0.6)": "vvtail vtail 0 pwl(0 0 50n 0 100n 0.6)"}),
    (("vrefp",), None),
], ids=["flat_node", "settled_before_enable", "no_node"])
def test_bias_garbled_input_fails(tmp_path, drop, replace):
    assert_fails(run_case(tmp_path, "unit_bias_startup", drop=drop, replace=replace))


# cmfb_settle and cmfb_ota

def common_mode(time, offset, first, decay, second):
    value = offset
    if time >= 2020e-9:
        value += first * math.exp(-(time - 2020e-9) / decay)
    value += second * max(0.0, 1 - abs(time - 2600e-9) / 10e-9)
    return value * 1e3


@pytest.mark.parametrize("offset, first, second", [(5e-3, 10e-3, 4e-3), (-7e-3, 4e-3, 10e-3)])
def test_common_mode_error(tmp_path, offset, first, second):
    decay = 200e-9
    figures = passed(run_case(tmp_path, "unit_cmfb_error", {"offset": offset, "first": first, "second": second}))
    shape = (offset, first, decay, second)
    assert figures["cm_error_before_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    for cycle in (1, 2, 3, 5, 9):
        assert figures[f"cm_error_cycle{cycle}_mv"] == pytest.approx(common_mode(2000e-9 + cycle * 100e-9, *shape),
                                                                     abs=1e-3), cycle
    peak = max(common_mode(2020e-9, *shape), common_mode(2600e-9, *shape))
    assert figures["cm_error_peak_mv"] == pytest.approx(peak, abs=0.01)


def test_flat_common_mode_reads_its_offset(tmp_path):
    figures = passed(run_case(tmp_path, "unit_cmfb_error", {"first": 0, "second": 0}))
    for name in ("before", "peak", "cycle1", "cycle9"):
        assert figures[f"cm_error_{name}_mv"] == pytest.approx(5, abs=1e-3)


@pytest.mark.parametrize("drop", [("boutn",), ("vvcm",)], ids=["no_outn", "no_vcm"])
def test_common_mode_garbled_input_fails(tmp_path, drop):
    assert_fails(run_case(tmp_path, "unit_cmfb_error", drop=drop))


# latch_offset

@pytest.mark.parametrize("offset", [10e-3, -15e-3])
def test_latch_offset_at_first_flip(tmp_path, offset):
    # the difference ramps from -40 mV by 80 mV over 4010 ns; the flip comes 1 ns after the decision
    flip = (offset + 40e-3) / 80e-3 * 4010e-9 + 1e-9
    figures = passed(run_case(tmp_path, "unit_latch_offset", {"flip": f"{flip * 1e9:.4f}n"}))
    assert figures["latch_offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)


@pytest.mark.parametrize("params, replace, drop", [
    ({"flip": "5000n"}, None, ()),
    ({}, {"vout out 0 pwl(0 0 {flip - 50p} 0 {flip + 50p} {vdd})": "vout out 0 {vdd}"}, ()),
    ({"flip": "20n"}, None, ()),
    ({}, None, ("vinn",)),
], ids=["never_flips", "high_throughout", "flips_before_the_ramp", "no_inn_source"])
def test_latch_offset_garbled_input_fails(tmp_path, params, replace, drop):
    assert_fails(run_case(tmp_path, "unit_latch_offset", params, drop, replace))


def offset_statistics(values):
    print(f"running offset_stats.awk on {values}")
    return subprocess.run(["awk", "-f", str(MEASURE / "offset_stats.awk")], input=" ".join(values) + "\n",
                          capture_output=True, text=True, timeout=30)


@pytest.mark.parametrize("values, worst", [(["4.0", "-5.0", "1.0"], 5.0), (["-4.0", "5.0", "-1.0"], 5.0),
                                           (["1", "-3", "2"], 3.0)])
def test_offset_statistics(values, worst):
    result = offset_statistics(values)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    numbers = [float(value) for value in values]
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / len(numbers))
    assert float(figures["latch_offset_mean_mv"]) == pytest.approx(mean, abs=1e-3)
    assert float(figures["latch_offset_sigma_mv"]) == pytest.approx(sigma, abs=1e-3)
    assert float(figures["latch_offset_worst_mv"]) == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("values", [[], ["2.5"], ["2.5", "2.5", "2.5"], ["1.0", "nan"], ["1.0", ""]],
                         ids=["none", "one_seed", "no_mismatch", "not_a_number", "empty"])
def test_offset_statistics_garbled_input_fails(values):
    result = offset_statistics(values)
    assert result.returncode != 0
    assert "latch_offset_mean_mv" not in result.stdout
    assert result.stdout.startswith("unit: ")


# latch_decision

@pytest.mark.parametrize("params", [{}, {"fall0": "1.0n", "fall1": "-0.4n", "rise0": "0.2n", "rise1": "0.5n"}],
                         ids=["falling_edges_slower_at_high_cm", "rising_edges_slower_at_high_cm"])
def test_latch_decision_time(tmp_path, params):
    figures = passed(run_case(tmp_path, "unit_latch_decision", params))
    fall0, fall1, rise0, rise1 = (float(params.get(name, default).rstrip("n"))
                                  for name, default in (("fall0", "0.2n"), ("fall1", "0.5n"), ("rise0", "1.0n"),
                                                        ("rise1", "-0.4n")))
    for case, cm in (("cm09", 0.9), ("cm03", 0.3), ("cm15", 1.5)):
        expected = max(fall0 + fall1 * cm, rise0 + rise1 * cm)
        assert figures[f"decision_{case}_ns"] == pytest.approx(expected, abs=2e-3), case
        assert figures[f"wrong_sign_{case}"] == 0


@pytest.mark.parametrize("params, replace, drop", [
    ({"polarity": -1}, None, ()),
    ({}, {"bout out 0 v = {polarity} > 0 ? v(decision) : {vdd} - v(decision)": "bout out 0 v = 0"}, ()),
    ({}, None, ("vclk",)),
], ids=["inverted_output", "flat_output", "no_clock"])
def test_latch_decision_garbled_input_fails(tmp_path, params, replace, drop):
    assert_fails(run_case(tmp_path, "unit_latch_decision", params, drop, replace))


# clkgen_phases

CLOCK_EDGES = {"phi1e_fall": 0.3, "phi1_fall": 1.0, "phi1s_fall": 1.1, "phi2_rise": 3.4, "phi2f_rise": 3.3,
               "phi2_fall": 0.4, "phi2f_fall": 0.5, "phi1_rise": 2.6, "phi1e_rise": 2.5, "phi1s_rise": 2.7}


@pytest.mark.parametrize("changes", [
    {},
    {"phi1_fall": 1.2, "phi1s_fall": 1.0, "phi1s_rise": 2.2, "phi2_fall": 0.6},
    {"phi1e_fall": 1.5, "phi1_rise": 2.1, "phi2f_rise": 3.6},
], ids=["phi1s_last_phi1e_first", "phi1_last_phi1s_first", "phi1e_last_phi1_first"])
def test_clock_phase_delays(tmp_path, changes):
    edges = dict(CLOCK_EDGES, **changes)
    params = {name: f"{value}n" for name, value in changes.items()}
    params["latch"] = "0.35n"
    figures = passed(run_case(tmp_path, "unit_clkgen_phases", params))
    last_track = max(edges["phi1e_fall"], edges["phi1_fall"], edges["phi1s_fall"])
    first_track = min(edges["phi1_rise"], edges["phi1e_rise"], edges["phi1s_rise"])
    expected = {"phi2_delay_ns": edges["phi2_rise"],
                "phi1e_to_phi1s_ns": edges["phi1s_fall"] - edges["phi1e_fall"],
                "nonoverlap_fall_ns": edges["phi2_rise"] - last_track,
                "nonoverlap_flip_ns": edges["phi2f_rise"] - edges["phi1s_fall"],
                "nonoverlap_rise_ns": first_track - max(edges["phi2_fall"], edges["phi2f_fall"]),
                "latch_clk_delay_ns": 0.35, "cal_errors": 0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name


@pytest.mark.parametrize("params, replace, drop", [
    ({"glitch": 1.8}, None, ()),
    ({}, {"bphi1s phi1s 0 v = v(cal) > {vdd / 2} ? 0 : v(run1s)": "bphi1s phi1s 0 v = v(run1s)"}, ()),
    ({}, {"bphi2f phi2f 0 v = v(cal) > {vdd / 2} ? 0 : v(run2f)": "bphi2f phi2f 0 v = v(run2f)"}, ()),
    ({}, {"bphi1 phi1 0 v = v(run1)": "bphi1 phi1 0 v = v(cal) > {vdd / 2} ? 0 : v(run1)"}, ()),
    ({}, {"vphir phir 0 pwl(0 0 1001n 0 1001.1n {vdd} 1301n {vdd} 1301.1n 0)": "vphir phir 0 0"}, ()),
    ({}, {"vlatch latch_clk 0 pwl(0 0": "vlatch latch_clk 0 pwl(0 0 1200n 0 1200.1n {vdd} 1201n {vdd} 1201.1n 0"},
     ()),
    ({}, {"bphi2 phi2 0 v = v(run2)": "bphi2 phi2 0 v = 0"}, ()),
    ({}, None, ("vlatch",)),
], ids=["phi1e_low_in_calibration", "phi1s_running_in_calibration", "phi2f_running_in_calibration",
        "phi1_stopped_in_calibration", "phir_not_following_rst", "latch_clock_outside_strobe", "phi2_flat",
        "no_latch_clock"])
def test_clock_garbled_input_fails(tmp_path, params, replace, drop):
    assert_fails(run_case(tmp_path, "unit_clkgen_phases", params, drop, replace))


# bootstrap_stress

STRESS_VDD = 1.8
# vth of the BSIM4 probe near vds = 0.3 V is 0.44 to 0.49 V, so the gate falling from 1 V in 0.1 ns
# crosses it 51 to 56 ps after the fall starts
TOP_CROSSING = 0.054e-9
STRESS_DEVICES = ("xs", "xin", "xground", "xpgate_keep", "xoff", "xcascode", "xpgate_pass", "xpull_keep", "xcharge",
                  "xtop", "xpgate_down", "xpgate_up", "xpgate_top")


def stress_expected(params):
    """Margins, boosts and order of the stand-ins as set by params."""
    value = {"sample_xs_rise": 1.5, "sample_xpgate_top_rise": 1.4, "sample_xin_fall": 1.25,
             "sample_xcharge_fall": 1.2, "top_xground_rise": 1.1, "top_xpgate_down_fall": 1.2,
             "top_xpgate_up_fall": 1.15, "flip_xoff_fall": 1.3, "flip_xoff_rise": 1.1, "sample_xpgate_keep_mid": 0.9,
             "flip_xcharge_mid": -0.75, "sample_boost": 0.73, "top_boost": 0.70, "flip_boost": 0.72,
             "sample_delay": 1e-9, "droop": 20e-3, "top1": 0.3e-9, "top2": 0.5e-9, "top3": 0.2e-9, "top4": 0.6e-9,
             "top5": 0.4e-9}
    value.update(params)
    # every probe peaks at 0.9 V in each window by default; xtop.xs has 1 V on its gate in both
    # windows, and xflip.xcharge has 1 V on its gate throughout
    sample_on = {"xs": value["sample_xs_rise"], "xpgate_top": value["sample_xpgate_top_rise"]}
    sample_off = {"xin": value["sample_xin_fall"], "xcharge": value["sample_xcharge_fall"]}
    top_on = {"xs": 1.0, "xground": value["top_xground_rise"]}
    top_off = {"xs": 1.0, "xpgate_down": value["top_xpgate_down_fall"], "xpgate_up": value["top_xpgate_up_fall"]}
    flip_on = {"xoff": value["flip_xoff_fall"], "xcharge": 1.0}
    flip_off = {"xoff": value["flip_xoff_rise"], "xcharge": 1.0}
    settled = [0.9, 1.0, *sample_on.values(), *sample_off.values(), *top_on.values(), *top_off.values(),
               *flip_on.values(), *flip_off.values(), value["sample_xpgate_keep_mid"], 1.0 - value["flip_xcharge_mid"]]
    figures, worst = {}, {}
    for switch, on, off in (("xsample", sample_on, sample_off), ("xtop", top_on, top_off),
                            ("xflip", flip_on, flip_off)):
        for edge, stresses in (("on", on), ("off", off)):
            for device in STRESS_DEVICES:
                figures[f"{switch}_{device}_{edge}_mv"] = (STRESS_VDD - max(0.9, stresses.get(device, 0))) * 1e3
            device = max(stresses, key=stresses.get)
            figures[f"{switch}_turn_{edge}_margin_mv"] = (STRESS_VDD - max(0.9, stresses[device])) * 1e3
            worst[(switch, edge)] = device
    figures["stress_margin_mv"] = (STRESS_VDD - max(settled)) * 1e3
    figures["boost_fraction"] = value["sample_boost"]
    figures["top_boost_fraction"] = value["top_boost"]
    figures["flip_boost_fraction"] = value["flip_boost"]
    sample_falls = value["sample_delay"] + 1e-9 * 0.02 / (value["sample_boost"] * STRESS_VDD)
    latest_top = max(value[f"top{edge}"] for edge in range(1, 6))
    figures["bottom_plate_margin_ns"] = (sample_falls - latest_top - TOP_CROSSING) * 1e9
    figures["vcmx_droop_mv"] = value["droop"] * 1e3
    return figures, worst


def worst_devices(output):
    found = {}
    for switch, on, off in re.findall(r"^bootstrap_stress: (\w+) worst at turn-on (\w+), at turn-off (\w+)$",
                                      output, re.M):
        found[(switch, "on")], found[(switch, "off")] = on, off
    return found


@pytest.mark.parametrize("params", [
    {},
    {"sample_xs_rise": 1.4, "sample_xpgate_top_rise": 1.5, "sample_xin_fall": 1.2, "sample_xcharge_fall": 1.25,
     "top_xpgate_down_fall": 1.15, "top_xpgate_up_fall": 1.2, "flip_xoff_fall": 1.1, "flip_xoff_rise": 1.3,
     "sample_xpgate_keep_mid": 1.78, "flip_xcharge_mid": -0.5, "sample_boost": 0.70, "top_boost": 0.73,
     "flip_boost": 0.69, "sample_delay": 1.5e-9, "level": 1.18, "droop": 35e-3,
     "top1": 0.6e-9, "top2": 0.4e-9, "top3": 0.2e-9, "top4": 0.5e-9, "top5": 0.3e-9},
], ids=["first_order", "second_order"])
def test_stress_margins_boosts_and_order(tmp_path, params):
    outcome = run_case(tmp_path, "unit_bootstrap_stress", params)
    figures = passed(outcome)
    expected, worst = stress_expected(params)
    assert len(expected) == 12 + 78
    for name, value in expected.items():
        tolerance = 0.02 if name == "bottom_plate_margin_ns" else 1e-3 if "fraction" in name else 0.05
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert worst_devices(outcome.log) == worst


@pytest.mark.parametrize("params, replace, drop", [
    ({}, {"vgate gate_node 0 pwl(0 1 {1070n + top1}": "vgate gate_node 0 1\nvunused unused 0 pwl(0 1 {1070n + top1}"},
     ()),
    ({}, None, ("xoff 0 0 0 0 probe_n fall={flip_xoff_fall}",)),
    ({"flip_xs_rest": 0, "flip_xs_gate": 0, "flip_xs_peak": 0}, None, ()),
], ids=["top_switch_never_off", "no_device", "device_without_voltage"])
def test_stress_garbled_input_fails(tmp_path, params, replace, drop):
    assert_fails(run_case(tmp_path, "unit_bootstrap_stress", params, drop, replace))


# checks of the unit harness itself

@pytest.mark.parametrize("figure, fails", [("1.5", False), ("nan", True), ("", True), ("inf", True)])
def test_harness_refuses_a_figure_without_value(tmp_path, figure, fails):
    outcome = run_case(tmp_path, "unit_harness", replace={"harness_figure = 1.5": f"harness_figure = {figure}"})
    if fails:
        assert_fails(outcome)
    else:
        assert passed(outcome) == {"harness_figure": 1.5}


def test_harness_refuses_a_run_without_figures(tmp_path):
    assert_fails(run_case(tmp_path, "unit_harness", replace={"harness_figure = 1.5": "no figure"}))
