# SPICE reading tests
import re
import shutil
from pathlib import Path

import pytest

from scirect import kit, spice


@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("0.19p", 0.19e-12), ("1.38947e-14", 1.38947e-14), ("2meg", 2e6), ("1m", 1e-3),
    ("10fF", 10e-15), ("1um", 1e-6), ("-3k", -3e3), (".5", 0.5), ("4.7kohm", 4.7e3),
])
def test_numbers_read(text, value):
    print(f"{text} reads {spice.number(text)}")
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.1q", "half", "1u2", "", "u1", "1e"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError, match="not a number"):
        spice.number(text)


def test_lines_are_joined_and_comments_dropped():
    text = "* title\nX0 A B\n+ C D sg13_lv_nmos w=1u $ note\n\nC0 A 0 1f ; note\n"
    lines = spice.logical_lines(text)
    print(lines)
    assert lines == [(2, "X0 A B C D sg13_lv_nmos w=1u"), (5, "C0 A 0 1f")]


def test_continuation_without_a_line_fails():
    with pytest.raises(ValueError, match="continuation"):
        spice.logical_lines("* title\n+ w=1u\n")


# MOS devices of a flattened netlist
CASES = Path(__file__).resolve().parent / "cases" / "stress"
PATH_NETS = ["vinp", "vinn", "vout", "0", "vg"]

MAGIC_CELL = """* cc_pair, extracted by Magic
.subckt cc_pair IN OUT A B GND
X0 A B OUT OUT sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 IN A B IN sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
Cw0 A B 1.43467e-14
Cw4 A well_30_17_3_28 6.06e-18
Rfloat0 well_30_17_3_28 0 1e15
.ends cc_pair
"""


def path_devices():
    return spice.mos_devices((CASES / "path.spice").read_text(), "path_lp", "xdut", PATH_NETS)


def test_flat_magic_cell_is_read():
    devices = spice.mos_devices(MAGIC_CELL, "cc_pair", "xdut", ["0", "out", "a", "b", "0"])
    for device in devices:
        print(device)
    assert [device.name for device in devices] == ["xdut.x0", "xdut.x1"]
    assert devices[0].model == "sg13_lv_pmos"
    assert devices[0].terminals == {"d": "a", "g": "b", "s": "out", "b": "out"}
    assert devices[1].terminals == {"d": "0", "g": "a", "s": "b", "b": "0"}
    assert devices[1].params["ad"] == "0.34p"
    assert spice.number(devices[1].params["w"]) == pytest.approx(1e-6)


def test_nested_subcircuits_are_flattened():
    devices = {device.name: device for device in path_devices()}
    for device in devices.values():
        print(device.name, device.model, device.terminals, device.params)
    assert list(devices) == ["xdut.x1.xmp1", "xdut.x1.xmp2", "xdut.x1.xmn1", "xdut.x1.xmn2",
                             "xdut.x2.xmp1", "xdut.x2.xmp2", "xdut.x2.xmn1", "xdut.x2.xmn2", "xdut.xs3"]

    # Map ports through both levels and prefix internal nets
    assert devices["xdut.x1.xmp1"].terminals == {"d": "xdut.na1", "g": "xdut.nb1", "s": "xdut.s1", "b": "xdut.s1"}
    assert devices["xdut.x1.xmn2"].terminals == {"d": "xdut.nb1", "g": "xdut.na1", "s": "xdut.x1.mid", "b": "0"}
    assert devices["xdut.x2.xmp2"].terminals == {"d": "xdut.nb2", "g": "xdut.na2", "s": "vout", "b": "vout"}
    assert devices["xdut.x2.xmn1"].terminals == {"d": "xdut.na2", "g": "xdut.nb2", "s": "xdut.s1", "b": "xdut.s1"}
    assert devices["xdut.xs3"].model == "sg13_hv_nmos"
    assert devices["xdut.xs3"].terminals == {"d": "vout", "g": "vg", "s": "xdut.s1", "b": "0"}
    assert devices["xdut.x1.xmp1"].params == {"w": "2u", "l": "0.5u", "ng": "2", "m": "1"}


def test_port_names_stand_without_bench_nets():
    devices = spice.mos_devices((CASES / "path.spice").read_text(), "path_lp", "xtop")
    print(devices[-1])
    assert devices[-1].name == "xtop.xs3"
    assert devices[-1].terminals == {"d": "out", "g": "vg", "s": "xtop.s1", "b": "0"}


def test_global_nets_keep_their_names():
    text = ".global vbias\n.subckt cell A\nX0 A vbias inner 0 sg13_hv_pmos w=1u l=0.45u\n.ends\n"
    device, = spice.mos_devices(text, "cell", "xdut", ["n1"])
    print(device)
    assert device.terminals == {"d": "n1", "g": "vbias", "s": "xdut.inner", "b": "0"}


def test_control_block_and_bench_lines_are_skipped():
    text = ("* bench\nxdut n1 cell\nV1 n1 0 1\n.control\nset x = 1\nx1 a b c\n.endc\n"
            ".subckt cell A\nX0 A A 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n.end\n")
    devices = spice.mos_devices(text, "cell", "xdut", ["n1"])
    print(devices)
    assert len(devices) == 1


def test_names_match_ngspice(ngspice, tmp_path):
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    (tmp_path / "names.sp").write_text(
        "* reader names\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".lib cornerMOShv.lib mos_tt\n"
        ".lib cornerCAP.lib cap_typ\n"
        f".include {CASES / 'path.spice'}\n"
        "xdut vinp vinn vout 0 vg path_lp\n"
        "V1 vinp vinn dc 0.4\n"
        "R2 vinn 0 1g\n"
        "V3 vg 0 dc 1.0\n"
        "R4 vout 0 1meg\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "print all\n"
        ".endc\n"
        ".end\n"
    )
    run = ngspice(tmp_path / "names.sp")
    printed = set(re.findall(r"^(\S+) = ", run.stdout, re.MULTILINE))
    print(f"ngspice printed {len(printed)} vectors")
    assert printed, run.stdout + run.stderr

    # Every terminal net is a node of the run, and every device prefixes its model's internal nodes
    for device in path_devices():
        for terminal, net in device.terminals.items():
            print(f"{device.name} {terminal} on {net}")
            assert net == "0" or net in printed
        assert any(name.startswith(f"n.{device.name}.n{device.model}#") for name in printed), device.name


def test_kit_leaves_match_the_kit_models():
    models = kit.kit_path() / "libs.tech" / "ngspice" / "models"
    names = set()
    for path in models.glob("*.lib"):
        text = path.read_text(errors="replace")
        names.update(name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M))
    print(f"{len(names)} subcircuits in the kit's model files")
    assert names == spice.KIT_LEAVES


@pytest.mark.parametrize("text, top, nets, message", [
    (".subckt cell A\nX0 A A 0 0 sg13_xx_nmos w=1u l=1u\n.ends\n", "cell", ["n"], "neither defined here nor a kit"),
    (".subckt cell A\nX0 A A 0 sg13_lv_nmos w=1u l=1u\n.ends\n", "cell", ["n"], "needs 4 nets"),
    (".subckt cell A\nM0 A A 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n", "cell", ["n"], "MOS primitive"),
    (".subckt cell A\nX0 A A 0 0 sg13_lv_nmos w=1u l=\n.ends\n", "cell", ["n"], "unreadable parameter"),
    (".subckt cell A\nX0 A\n.ends\n", "cell", ["n"], "needs nets and a subcircuit"),
    (".subckt cell A\nX0 A A 0 0 sg13_lv_nmos\n", "cell", ["n"], "has no .ends"),
    (".ends\n", "cell", ["n"], ".ends without .subckt"),
    (".subckt cell A\n.subckt inner B\n.ends\n.ends\n", "cell", ["n"], ".subckt inside"),
    (".subckt cell A\n.ends\n.subckt CELL B\n.ends\n", "cell", ["n"], "defined twice"),
    (".subckt cell A\n.include other.spice\n.ends\n", "cell", ["n"], "inside subcircuit"),
    (".subckt cell A\n.ends\n", "other", ["n"], "no subcircuit other"),
    (".subckt cell A B\n.ends\n", "cell", ["n"], "2 ports"),
    (".subckt cell A\nX1 A B inner\n.ends\n.subckt inner P\n.ends\n", "cell", ["n"], "which has 1 ports"),
    (".subckt cell A\nX1 A inner\n.ends\n.subckt inner P\nX2 P cell\n.ends\n", "cell", ["n"], "instantiates itself"),
    (".subckt cell A GND\n.ends\n", "cell", ["n", "vss"], "ties every net named gnd"),
])
def test_garbled_netlist_fails(text, top, nets, message):
    print(f"expecting {message!r}")
    with pytest.raises(spice.NetlistError, match=message):
        spice.mos_devices(text, top, "xdut", nets)


def test_other_kit_devices_and_passives_are_left_out():
    text = (".subckt cell A B\nXR1 A B 0 rsil w=0.5u l=1u\nXC1 A B cap_cmim w=7u l=7u\nC1 A B 1f\nR1 A B 1k\n"
            "X0 A B 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    devices = spice.mos_devices(text, "cell", "xdut", ["a", "b"])
    print(devices)
    assert [device.name for device in devices] == ["xdut.x0"]


def test_kit_devices_keep_every_kit_leaf_with_its_nets():
    text = (CASES / "path.spice").read_text()
    devices = spice.kit_devices(text, "path_lp", "xdut", PATH_NETS)
    for device in devices:
        print(device.name, device.model, device.nets)
    caps = [device for device in devices if device.model == "cap_cmim"]
    assert [device.name for device in caps] == ["xdut.x1.xc1", "xdut.x2.xc1"]
    assert caps[0].nets == ("xdut.s1", "0")
    assert caps[1].nets == ("vout", "xdut.s1")

    # Keep the MOS devices in the same order as mos_devices
    mos = [device.name for device in spice.mos_devices(text, "path_lp", "xdut", PATH_NETS)]
    assert mos == [device.name for device in devices if device.model != "cap_cmim"]


# Subcircuit walker
WALKED = """* walker case
.global vdd
.subckt one A
X0 A
+ B sg13_lv_nmos w=1u
.ends one
.control
.subckt hidden P
.endc
.SUBCKT Two P
R1 P 0 1k
.ends
"""


def walked(text, skip_control=True):
    lines = spice.logical_lines(text)
    return [(number, line, subcircuit) for number, line, _, subcircuit in spice.walk(lines, "case", skip_control)]


def test_walker_names_the_subcircuit_of_each_line():
    lines = walked(WALKED)
    for line in lines:
        print(line)
    assert lines == [
        (2, ".global vdd", None),
        (3, ".subckt one A", "one"),
        (4, "X0 A B sg13_lv_nmos w=1u", "one"),
        (6, ".ends one", "one"),
        (10, ".SUBCKT Two P", "two"),
        (11, "R1 P 0 1k", "two"),
        (12, ".ends", "two"),
    ]


def test_walker_reads_control_blocks_when_told():
    print("the .subckt in the control block stays open without skip_control")
    with pytest.raises(spice.NetlistError, match=r"case:10: \.subckt inside \.subckt hidden"):
        walked(WALKED, skip_control=False)


@pytest.mark.parametrize("text, message", [
    (".subckt a P\n.subckt b P\n.ends\n.ends\n", r"case:2: \.subckt inside \.subckt a"),
    (".subckt\n.ends\n", r"case:1: \.subckt without a name"),
    (".subckt a P\nX1 P b\n", r"case: subcircuit a has no \.ends"),
    ("X1 P b\n.ends\n", r"case:2: \.ends without \.subckt"),
    (".control\n.subckt a P\n.endc\n.ends\n", r"case:4: \.ends without \.subckt"),
])
def test_walker_refuses_broken_structure(text, message):
    print(f"{text!r} must fail with {message!r}")
    with pytest.raises(spice.NetlistError, match=message):
        walked(text)


def test_walker_refuses_a_skipped_control_block_without_endc():
    text = ".subckt a P\nX1 P b\n.ends\n.control\ntran 1n 1u\n"
    print(f"{text!r} must fail on its open .control block")
    with pytest.raises(spice.NetlistError, match=r"case:4: \.control block has no \.endc"):
        walked(text, skip_control=True)
