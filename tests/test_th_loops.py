"""Loop-broken copy of the track-and-hold"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ports that the copy brings out, and the macro net that each stands for
BROKEN = {"ota_p": "voutp", "ota_n": "voutn", "cmfb_gate": "cmfb"}
EXTRA_PORTS = ["ota_p", "ota_n", "cmfb", "cmfb_gate"]


def subcircuit(path, name):
    """Ports and element lines of one subcircuit, comments and continuations removed"""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with no line before it")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    ports, elements, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            return ports, elements
        elif inside:
            elements.append(words)
    raise ValueError(f"{path}: no complete subcircuit {name}")


def loop_mismatches(macro_path, loops_path):
    """Lines that differ between the macro and its loop-broken copy, once the broken nets are joined"""
    macro_ports, macro_elements = subcircuit(macro_path, "lahsh_th")
    loops_ports, loops_elements = subcircuit(loops_path, "lahsh_th_loops")
    differences = []
    if [port for port in loops_ports if port not in EXTRA_PORTS] != macro_ports:
        differences.append(f"ports: {macro_ports} against {loops_ports}")
    joined = [" ".join(BROKEN.get(word, word) for word in words) for words in loops_elements]
    macro = [" ".join(words) for words in macro_elements]
    differences += [f"only in lahsh_th: {line}" for line in macro if line not in joined]
    differences += [f"only in the copy: {line}" for line in joined if line not in macro]
    return differences


def test_copy_matches_macro():
    print("comparing benches/th_loops.inc with cells/lahsh_th.spice")
    differences = loop_mismatches(ROOT / "cells/lahsh_th.spice", ROOT / "benches/th_loops.inc")
    assert differences == [], "\n".join(differences)


def test_changed_size_is_found(tmp_path):
    copy = tmp_path / "th_loops.inc"
    copy.write_text((ROOT / "benches/th_loops.inc").read_text().replace("cwire_voutp voutp vss 20f", "cwire_voutp voutp vss 2f"))
    print("a wire load changed in the copy")
    differences = loop_mismatches(ROOT / "cells/lahsh_th.spice", copy)
    assert len(differences) == 2


def test_changed_net_is_found(tmp_path):
    copy = tmp_path / "lahsh_th.spice"
    copy.write_text((ROOT / "cells/lahsh_th.spice").read_text().replace("xtop_p vcmx top_p phi1e", "xtop_p vcmx top_p phi1s"))
    print("a switch phase changed in the macro")
    assert len(loop_mismatches(copy, ROOT / "benches/th_loops.inc")) == 2


def test_missing_or_garbled_input_fails(tmp_path):
    print("missing copy, then a copy cut before .ends")
    with pytest.raises(FileNotFoundError):
        loop_mismatches(ROOT / "cells/lahsh_th.spice", tmp_path / "none.inc")
    cut = tmp_path / "cut.inc"
    cut.write_text((ROOT / "benches/th_loops.inc").read_text().replace(".ends lahsh_th_loops", ""))
    with pytest.raises(ValueError):
        loop_mismatches(ROOT / "cells/lahsh_th.spice", cut)
