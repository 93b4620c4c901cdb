"""Booster loops of the drawn OTA"""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from post import loopgain, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "booster_loop.sp"

# cascode gate net, probe name, total cascode width in the schematic (um)
CUTS = [("ngate_p", "n", 24.0), ("pgate_p", "p", 74.0)]
CORE = "lahsh_ota_core"


class CutError(Exception):
    """A netlist in which the booster loops cannot be broken as drawn"""


def subcircuit(text, name):
    """Lines of one subcircuit, continuations joined"""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise CutError(f"no subcircuit {name}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise CutError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


def mos_width(line):
    """Total width of a MOS line, copies counted"""
    width = re.search(r"\bw=([0-9.eE+-]+)", line, re.I)
    if width is None:
        raise CutError(f"no width on {line.split()[0]}")
    copies = re.search(r"\bm=([0-9]+)", line, re.I)
    return float(width.group(1)) * (int(copies.group(1)) if copies else 1)


def is_mos(words):
    return len(words) > 5 and words[0][0] in "Xx" and "fet" in words[5]


def cut(lines, name, core=None):
    """The subcircuit renamed to name, each cascode gate moved onto a probe; widths of the cut devices

    A flat (extracted) OTA is cut at the gate of every cascode finger. A schematic OTA is cut at the
    cascode-gate ports of its core instance; core gives the core's lines, for the widths."""
    header = lines[0].split()
    out = [" ".join([header[0], name] + header[2:])]
    widths = {tag: 0.0 for _, tag, _ in CUTS}
    for line in lines[1:-1]:
        words = line.split()
        for net, tag, _ in CUTS:
            if is_mos(words) and words[2] == net:
                widths[tag] += mos_width(line)
                words[2] = f"gate_cut_{tag}"
            elif core is not None and words and words[0][0] in "Xx" and words[-1] == CORE and net in words:
                words = [f"gate_cut_{tag}" if word == net else word for word in words]
                widths[tag] += sum(mos_width(inner) for inner in core[1:-1]
                                   if is_mos(inner.split()) and inner.split()[2] == net)
        out.append(" ".join(words))
    for net, tag, _ in CUTS:
        # the probe runs from the cascode gate (b) to the booster output (a)
        out.append(f"vprobe_{tag} gate_cut_{tag} {net} dc 0 ac {{vac_{tag}}}")
        out.append(f"iprobe_{tag} 0 gate_cut_{tag} dc 0 ac {{iac_{tag}}}")
    out.append(lines[-1])
    for net, tag, expected in CUTS:
        if abs(widths[tag] - expected) > 0.01 * expected:
            raise CutError(f"gates on {net} total {widths[tag]:.3f} um, the cascode is {expected} um")
    return out, widths


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print("booster_loop: breaking the booster loops at the cascode gates of the drawn OTA", file=sys.stderr)
    core = subcircuit(netlist, CORE) if f".subckt {CORE} " in netlist.lower() else None
    print(f"booster_loop: the OTA is {'a schematic' if core else 'flat, as extracted'}", file=sys.stderr)
    probed, widths = cut(subcircuit(netlist, "lahsh_ota"), "lahsh_ota_probed", core)
    print(f"booster_loop: cut {widths['n']:.2f} um of N and {widths['p']:.2f} um of P cascode", file=sys.stderr)
    (folder / "probed.spice").write_text("\n".join(probed) + "\n")

    deck = DECK.read_text().splitlines()
    body = [deck[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            ".include probed.spice"]
    body += [line.replace("$ROOT", str(ROOT)) for line in deck[1:]]
    (folder / "run.sp").write_text("\n".join(body) + "\n")

    print("booster_loop: running ngspice", file=sys.stderr)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"[Ee]rror", text):
        raise CutError(f"ngspice failed, see {folder / 'run.log'}")
    return loopgain.main(["loopgain", str(folder), "n", "p"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CutError, waves.WaveError, ValueError, KeyError) as error:
        print(f"booster_loop: {error}", file=sys.stderr)
        sys.exit(1)
