"""Voltage stress of the bootstrapped switches"""

import pathlib
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from post import transient, waves
else:
    from . import transient, waves

CELL = pathlib.Path(__file__).resolve().parents[2] / "cells" / "lahsh_bootstrap.spice"


def devices(names):
    """Device names that have both a [vgs] and a [vds] column, as ngspice names saved device voltages."""
    gates = {name[:-5] for name in names if name.endswith("[vgs]")}
    drains = {name[:-5] for name in names if name.endswith("[vds]")}
    if gates != drains:
        raise transient.MeasureError(f"unpaired columns for {', '.join(sorted(gates ^ drains))}")
    if not gates:
        raise transient.MeasureError("no device columns")
    return sorted(gates)


def transistors(cell, subcircuit):
    """Names of the MOS devices of one subcircuit in a netlist file."""
    found, inside = set(), False
    for line in pathlib.Path(cell).read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", subcircuit]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].startswith("x") and any("fet" in field for field in fields):
            found.add(fields[0])
    if not found:
        raise transient.MeasureError(f"{cell}: no transistors in {subcircuit}")
    return found


def check_coverage(names, expected):
    """Every switch instance in the record carries every transistor of the cell."""
    instances = {}
    for name in names:
        parts = name.split(".")
        instances.setdefault(".".join(parts[:-2]), set()).add(parts[-2])
    for instance, present in instances.items():
        if present != expected:
            raise transient.MeasureError(f"{instance}: devices {sorted(expected - present)} are not recorded")


def least_margin(names, time, wave, start=None, stop=None):
    """Least of vdd less the largest |Vgs|, |Vgd| or |Vds| of any device from start to stop, and where."""
    margin, worst = None, None
    for name in names:
        for k, supply in enumerate(wave["vdd"]):
            if start is not None and time[k] < start or stop is not None and time[k] > stop:
                continue
            vgs, vds = wave[f"{name}[vgs]"][k], wave[f"{name}[vds]"][k]
            room = supply - max(abs(vgs), abs(vds), abs(vgs - vds))
            if margin is None or room < margin:
                margin, worst = room, (name, time[k])
    if margin is None:
        raise transient.MeasureError(f"no samples from {start} to {stop} s")
    return margin, worst


def measure(folder, cell=None, subcircuit="lahsh_bootstrap", windows=None, first=None):
    """Least margin over the record, or over each named window (start, stop) in seconds; with first,
    also the margin at the record's first point, the transient's operating point, under that name."""
    path = pathlib.Path(folder) / "stress.txt"
    names = devices(waves.names(path))
    if cell is not None:
        check_coverage(names, transistors(cell, subcircuit))
    columns = ["vdd"] + [f"{name}[{kind}]" for name in names for kind in ("vgs", "vds")]
    time, wave = waves.read(path, columns)
    if windows is None:
        margin, worst = least_margin(names, time, wave)
        print(f"stress: least margin on {worst[0]} at {worst[1] * 1e9:.1f} ns", file=sys.stderr)
        figures = {"stress_margin_mv": margin * 1e3}
    else:
        figures = {}
        for label, (start, stop) in windows.items():
            if not time[0] <= start < stop <= time[-1]:
                raise transient.MeasureError(f"window {label} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns "
                                             f"lies outside the record")
            margin, worst = least_margin(names, time, wave, start, stop)
            print(f"stress: {label} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, least margin on {worst[0]} "
                  f"at {worst[1] * 1e9:.1f} ns", file=sys.stderr)
            figures[label] = margin * 1e3
    if first is not None:
        margin, worst = least_margin(names, time[:1], {name: values[:1] for name, values in wave.items()})
        print(f"stress: operating point at {time[0] * 1e9:.1f} ns, least margin on {worst[0]}", file=sys.stderr)
        figures[first] = margin * 1e3
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else "."
    return waves.report("stress", lambda: measure(folder, cell=CELL), (transient.MeasureError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
