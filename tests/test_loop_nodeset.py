"""Loop fixture operating point guess"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop_nodeset  # noqa: E402

# lines as ngspice's 'print all' writes them, with device internals and a source branch
PRINTED = """Doing analysis at TEMP = -10.000000 and TNOM = 27.000000
m.xth.xota.x0.msky130_fd_pr__nfet_01v8#body = 2.3e-11
vsupply#branch = -7.6e-04
etop_p_int1 = 1.149
voutp = 0.91
voutn = 0.88
cmfb = 0.858
xth.xota.fold_p = 1.3538
xth.vcmx = 1.1395
"""


def test_nodes_known():
    print("loop_nodeset: macro nodes kept, device internals and branches left out")
    found = dict(loop_nodeset.node_voltages(PRINTED))
    assert found == {"voutp": 0.91, "voutn": 0.88, "cmfb": 0.858, "xth.xota.fold_p": 1.3538, "xth.vcmx": 1.1395}


def test_nodeset_fractions_of_vdd():
    print("loop_nodeset: each value a fraction of vdd, five to a line")
    text = loop_nodeset.nodeset([("voutp", 0.85), ("voutn", 1.7)] + [(f"xth.n{k}", 0.17) for k in range(4)], vdd=1.7)
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".nodeset v(voutp)={0.5000*vdd} v(voutn)={1.0000*vdd} v(xth.n0)={0.1000*vdd} " \
                       "v(xth.n1)={0.1000*vdd} v(xth.n2)={0.1000*vdd}"
    assert lines[1] == "+ v(xth.n3)={0.1000*vdd}"


@pytest.mark.parametrize("output", ["voutp", "voutn"])
def test_output_off_vcm_fails(output):
    print(f"loop_nodeset: {output} railed is no hold phase and fails")
    level = {"voutp": "0.91", "voutn": "0.88"}[output]
    railed = PRINTED.replace(f"{output} = {level}", f"{output} = 1.6")
    with pytest.raises(loop_nodeset.NodesetError):
        loop_nodeset.node_voltages(railed)


def test_garbled_or_empty_fails():
    print("loop_nodeset: a garbled value or no OTA node fails")
    with pytest.raises(loop_nodeset.NodesetError):
        loop_nodeset.node_voltages(PRINTED.replace("xth.vcmx = 1.1395", "xth.vcmx = nan"))
    with pytest.raises(loop_nodeset.NodesetError):
        loop_nodeset.node_voltages("voutp = 0.9\nvoutn = 0.9\n")
