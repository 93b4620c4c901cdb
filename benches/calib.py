"""Offset calibration bench"""

import os
import pathlib
import sys
import types

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import lahsh_model  # noqa: E402
from post import calib, transient, waves  # noqa: E402

DECK = ROOT / "benches" / "calib.sp"
COSIM = ROOT / "benches" / "cal_cosim.inc"
LOGIC = ROOT / "build" / "rtl" / "lahsh_cal_cosim.vvp"
COSIM_PATH = "$ROOT/build/rtl/lahsh_cal_cosim.vvp"
# where the logic is linked in the run folder
LOCAL_LOGIC = "./cosim.vvp"


def feedback_factor(runner):
    """beta of the flip-around stage at this corner and sample, from its own top-plate capacitances."""
    stage = types.SimpleNamespace(**blocks.capacitances(runner))
    beta = lahsh_model.feedback_factor(stage)
    if not 0.5 < beta <= 1:
        raise transient.MeasureError(f"feedback factor {beta:.4f} is out of range")
    return beta


def prepare(folder):
    """Run folder of the search: the logic linked in and the co-simulation include pointed at it.

    ngspice lowers the case of d_cosim's sim_args, so the logic is named by a short relative path.
    """
    if not LOGIC.is_file():
        raise transient.MeasureError(f"{LOGIC}: no such file, run make rtl")
    text = COSIM.read_text()
    if COSIM_PATH not in text:
        raise transient.MeasureError(f"{COSIM}: no {COSIM_PATH} to replace")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cal_cosim.inc").write_text(text.replace(COSIM_PATH, LOCAL_LOGIC))
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)
    body = DECK.read_text()
    include = ".include $ROOT/benches/cal_cosim.inc"
    if include not in body:
        raise transient.MeasureError(f"{DECK}: no {include}")
    return body.replace(include, ".include cal_cosim.inc")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    runner = blocks.Runner(folder)
    print("calib: feedback factor from the hold stage's capacitances", file=sys.stderr)
    beta = feedback_factor(runner)
    print(f"calib: feedback factor {beta:.4f}", file=sys.stderr)
    print("calib: search from enable in co-simulation", file=sys.stderr)
    search = runner.run("search", prepare(folder / "search"))
    figures = calib.measure(search, beta)
    figures["feedback_factor"] = beta
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, transient.MeasureError, waves.WaveError) as error:
        print(f"calib: {error}", file=sys.stderr)
        sys.exit(1)
