"""Crossing corners for the unit benches"""

import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "lahsh.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"high": ("high", "high"), "low": ("low", "low"), "typ": ("nom", "typical")}
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class CornerError(Exception):
    """A corner that is missing or incomplete"""


def crossings(config=CONFIG):
    """The corners that the crossings file adds to its includes, by name."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    found = {}
    for corner in data.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CornerError(f"{config}: a corner has no {key}")
        if corner["process"] not in PROCESSES:
            raise CornerError(f"{corner['name']}: unknown process {corner['process']}")
        for part in ("res", "cap"):
            if corner.get(part, "typ") not in PASSIVES:
                raise CornerError(f"{corner['name']}: {part} must be high, low or typ")
        found[corner["name"]] = corner
    if not found:
        raise CornerError(f"{config}: no corner")
    return found


def corner(name, config=CONFIG):
    known = crossings(config)
    if name not in known:
        raise CornerError(f"no crossing {name}; there are {', '.join(known)}")
    return known[name]


def setting(entry):
    """process, supply, temperature, resistors and capacitors, as one line"""
    return f"{entry['process']} {entry['vdd']} {entry['temp']} {entry.get('res', 'typ')} {entry.get('cap', 'typ')}"


def models(entry, library, mismatch=False):
    """Model lines for one corner, as the kit's sections write them, with the corner's passives."""
    process = entry["process"]
    resistor, resistor_set = PASSIVES[entry.get("res", "typ")]
    capacitor, capacitor_set = PASSIVES[entry.get("cap", "typ")]
    library = pathlib.Path(library)
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {library}/continuous/parameters_fet_{process}.spice",
        f".include {library}/continuous/parameters_res_{resistor}.spice",
        f".include {library}/continuous/parameters_cap_{capacitor}.spice",
    ]
    lines += [f".include {library}/continuous/models_{part}.spice" for part in MODEL_FILES]
    lines += [
        f".include {library}/corners/{process}.spice",
        f".include {library}/corners/{process}/specialized_cells.spice",
        f".include {library}/rescap/res_{resistor_set}__cap_{capacitor_set}.spice",
        f".include {library}/rescap/res_{resistor_set}__cap_{capacitor_set}__lin.spice",
    ]
    return lines


def main(argv):
    """names | setting NAME | models NAME [--mismatch]"""
    if len(argv) < 2 or argv[1] not in ("names", "setting", "models"):
        print(f"usage: {argv[0]} names | setting NAME | models NAME [--mismatch]", file=sys.stderr)
        return 2
    try:
        if argv[1] == "names":
            print(" ".join(crossings()))
            return 0
        if len(argv) < 3:
            raise CornerError(f"{argv[1]} needs a corner name")
        entry = corner(argv[2])
        if argv[1] == "setting":
            print(setting(entry))
            return 0
        library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
        missing = [line.split()[1] for line in models(entry, library) if line.startswith(".include") and not pathlib.Path(line.split()[1]).is_file()]
        if missing:
            raise CornerError(f"model file {missing[0]} not found")
        print("\n".join(models(entry, library, "--mismatch" in argv[3:])))
        return 0
    except (CornerError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
