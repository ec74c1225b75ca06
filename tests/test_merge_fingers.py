import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

HEAD = [".subckt cp a b vdd vss"]
TAIL = ["Cw0 a vss 1.5e-15", ".ends cp"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameters(words):
    return {key: value for key, value in (word.split("=") for word in words[6:])}


def test_two_fingers_in_opposite_orientation_become_one_device():
    lines = HEAD + [
        "X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=10u w=2u l=1u pre_layout=0",
        "X1 vss b a vss sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=1u pre_layout=0",
    ] + TAIL
    merged = merge_fingers.merge(lines)
    found = devices(merged)
    assert len(found) == 1
    words = found[0]
    assert words[1:5] == ["a", "b", "vss", "vss"]
    p = parameters(words)
    assert merge_fingers.value(p["w"]) == pytest.approx(4e-6)
    assert p["ng"] == "2"
    # drain side: X0's ad and X1's as; source side: X0's as and X1's ad
    assert merge_fingers.value(p["ad"]) == pytest.approx(3e-12)
    assert merge_fingers.value(p["as"]) == pytest.approx(8e-12)
    assert merge_fingers.value(p["pd"]) == pytest.approx(10e-6)
    assert merge_fingers.value(p["ps"]) == pytest.approx(22e-6)
    assert p["pre_layout"] == "1"
    assert merged[-2:] == TAIL


@pytest.mark.parametrize("model, length, merged", [
    ("sg13_lv_nmos", "0.5u", False), ("sg13_lv_nmos", "1u", True), ("sg13_lv_nmos", "0.13u", False),
    ("sg13_lv_pmos", "0.26u", False), ("sg13_lv_pmos", "0.5u", True), ("sg13_lv_pmos", "5u", True),
])
def test_only_long_fingers_merge_and_every_mos_reads_pre_layout_one(model, length, merged):
    bulk = "vss" if "nmos" in model else "vdd"
    lines = HEAD + [
        "X0 a b vss %s %s ad=1p pd=4u as=3p ps=10u w=2u l=%s pre_layout=0" % (bulk, model, length),
        "X1 a b vss %s %s ad=1p pd=4u as=3p ps=10u w=2u l=%s pre_layout=0" % (bulk, model, length),
    ] + TAIL
    found = devices(merge_fingers.merge(lines))
    assert len(found) == (1 if merged else 2)
    for words in found:
        assert parameters(words)["pre_layout"] == "1"
        assert "ng" not in parameters(words) or merged


def test_a_short_finger_keeps_its_own_areas_and_orientation():
    line = "X7 vss b a vss sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=0.13u pre_layout=0"
    found = devices(merge_fingers.merge(HEAD + [line] + TAIL))
    assert found == [line.replace("pre_layout=0", "pre_layout=1").split()]


def test_a_finger_without_pre_layout_gets_it():
    line = "X7 a b vss vss sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=0.13u"
    found = devices(merge_fingers.merge(HEAD + [line] + TAIL))
    assert parameters(found[0])["pre_layout"] == "1"


@pytest.mark.parametrize("second", [
    "X1 a vdd vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",   # other gate
    "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=1u",     # other width
    "X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u",       # other length
    "X1 a b vdd vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",     # other source
    "X1 a b vss vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",     # other model and bulk
])
def test_devices_that_differ_stay_apart(second):
    first = "X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u"
    assert len(devices(merge_fingers.merge(HEAD + [first, second] + TAIL))) == 2


def test_other_devices_pass_unchanged():
    lines = HEAD + ["X29 nz a vss rppd l=3.8u w=1u", "X56 a nz cap_cmim l=12u w=12u"] + TAIL
    assert merge_fingers.merge(lines) == lines


@pytest.mark.parametrize("line", [
    "X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p w=2u l=0.5u",            # no ps
    "X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2x l=0.5u",      # garbled width
    "X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u oops",  # word without value
])
def test_garbled_lines_fail(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + [line] + TAIL)


def test_a_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])


def test_a_dummy_on_one_net_is_left_out_and_one_on_a_signal_kept():
    lines = HEAD + [
        "X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u",
        "X1 a a a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u",
    ] + TAIL
    found = devices(merge_fingers.merge(lines))
    assert [words[1:5] for words in found] == [["a", "a", "a", "vss"]]
