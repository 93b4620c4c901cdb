"""Crossing header and table tests"""

import argparse
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import corners  # noqa: E402
import report  # noqa: E402

SIGNOFF_LOG = """settle ss_cold_passives_low: t_settle_ns=23.5, stress_margin_mv=-160.2
row settling, met on the schematic: 23.5 ns (at most 40) at ss_cold_passives_low
row switch_stress, missed on the schematic: -160.2 mV (at least 0) at ss_cold_passives_low
Not a sign-off. Schematic of lahsh_ota; runs in build/x/spec
"""


def write_run(folder, corner, bench, log, code):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    if log is not None:
        (folder / corner / f"{bench}.log").write_text(log)
    if code is not None:
        (folder / corner / f"{bench}.rc").write_text(code)


# corner header
def test_setting_and_models_follow_the_corner(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.7\ntemp = -10\nres = "low"\ncap = "high"\n')
    entry = corners.corner("slow", config)
    assert corners.setting(entry) == "ss 1.7 -10 low high"
    lines = corners.models(entry, "/kit", mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".include /kit/continuous/parameters_fet_ss.spice" in lines
    assert ".include /kit/continuous/parameters_res_low.spice" in lines
    assert ".include /kit/continuous/parameters_cap_high.spice" in lines
    assert ".include /kit/rescap/res_low__cap_high.spice" in lines
    assert ".param MC_MM_SWITCH=0" in corners.models(entry, "/kit")


def test_project_crossings_span_the_ranges():
    found = corners.crossings()
    assert corners.setting(found["ss_cold_high_supply"]) == "ss 1.9 -10 high high"
    assert corners.setting(found["ff_hot_low_supply"]) == "ff 1.7 70 low low"
    assert corners.setting(found["ff_hot_high_supply"]) == "ff 1.9 70 low low"
    assert {entry["process"] for entry in found.values()} == {"ss", "ff"}


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.7\n',
    '[[corner]]\nname = "x"\nprocess = "qq"\nvdd = 1.7\ntemp = 0\n',
    '[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.7\ntemp = 0\ncap = "huge"\n',
    "",
])
def test_incomplete_corner_fails(tmp_path, text):
    config = tmp_path / "c.toml"
    config.write_text(text)
    with pytest.raises(corners.CornerError):
        corners.crossings(config)


def test_unknown_corner_fails():
    assert corners.main(["corners.py", "setting", "tt"]) == 1
    assert corners.main(["corners.py", "models"]) == 1


# run outcomes
def test_signoff_figures_and_verdicts(tmp_path):
    write_run(tmp_path, "ss_cold_passives_low", "settle", SIGNOFF_LOG, "1")
    run = report.read(tmp_path, "ss_cold_passives_low", "settle")
    assert run.figures == {"t_settle_ns": 23.5, "stress_margin_mv": -160.2}
    assert not run.failures
    lines = report.lines_of(run, report.rows_of())
    status = {line[0]: line[3] for line in lines}
    assert status["t_settle_ns"] == "met on the schematic"
    assert status["stress_margin_mv"] == "missed on the schematic"
    assert not report.bad(status["t_settle_ns"]) and report.bad(status["stress_margin_mv"])


def test_stretch_miss_gates_nothing():
    assert not report.bad("missed on the schematic (stretch)")
    assert report.bad("missed on the schematic")
    assert report.bad("not judged")


@pytest.mark.parametrize("log, code", [
    (None, None),
    ("settle ss_cold_passives_low: ngspice exited with 1; see run.log\n", "1"),
    ("settle ss_cold_passives_low: no line 'name = number' was printed\n", "1"),
    ("settle ss_cold_passives_low: t_settle_ns=none\n", "1"),
    ("Traceback (most recent call last):\n", "2"),
    (SIGNOFF_LOG, "x"),
    (SIGNOFF_LOG.replace("row switch_stress, missed", "row switch_stress, met"), "3"),
])
def test_broken_signoff_run_fails(tmp_path, log, code):
    write_run(tmp_path, "c", "settle", log and log.replace("ss_cold_passives_low", "c"), code)
    run = report.read(tmp_path, "c", "settle")
    assert run.failures
    assert any(report.bad(line[3]) for line in report.lines_of(run, {}))


def test_unit_figures(tmp_path):
    write_run(tmp_path, "c", "unit_hold_reset", "unit: running hold_reset at c\nreset_ron_090_ohm = 361.5\n", "0")
    run = report.read(tmp_path, "c", "unit_hold_reset")
    assert run.figures == {"reset_ron_090_ohm": 361.5}
    assert report.lines_of(run, {}) == [("reset_ron_090_ohm", "361.5", "", "measured on the schematic")]


@pytest.mark.parametrize("log, code", [
    ("unit: running hold_reset at c\nunit: hold_reset printed no figures\n", "1"),
    ("unit: running hold_reset at c\nreset_ron_090_ohm = nan\n", "0"),
    ("unit: running hold_reset at c\n", "0"),
    ("unit: running hold_reset at c\nreset_ron_090_ohm = 361.5\n", "2"),
])
def test_broken_unit_run_fails(tmp_path, log, code):
    write_run(tmp_path, "c", "unit_hold_reset", log, code)
    run = report.read(tmp_path, "c", "unit_hold_reset")
    assert run.failures


def test_summary_lists_a_missing_run(tmp_path, capsys):
    write_run(tmp_path, "c", "unit_hold_reset", "reset_ron_090_ohm = 361.5\n", "0")
    arguments = argparse.Namespace(build=tmp_path, corners="c", signoff="settle", unit="hold_reset")
    assert report.summary(arguments) == 1
    assert "c settle FAILED: not run" in capsys.readouterr().out
