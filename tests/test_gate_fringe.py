import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gate_fringe", ROOT / "tools/gate_fringe.py")
gate_fringe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gate_fringe)


def log(values):
    return "\n".join("c_%s_%d_%s = %g" % (kind, index, form, value) for (kind, index, form), value in values.items())


def every(value_ng, value_sep):
    return {(kind, index, form): (value_ng if form == "ng" else value_sep)
            for kind in ("nmos", "pmos") for index in range(len(gate_fringe.LENGTHS_UM))
            for form in ("ng", "sep")}


def test_shares_of_a_known_drop():
    # 4 fF of 40 dropped by ng=4 is 10 %, so the whole fringe is 13.3 % of the gate
    rows = gate_fringe.table(gate_fringe.parse("noise\n" + log(every(36.0, 40.0))))
    assert len(rows) == 2 * len(gate_fringe.LENGTHS_UM)
    kind, length, merged, apart, dropped, whole = rows[0]
    assert (kind, length, merged, apart) == ("nmos", 0.13, 36.0, 40.0)
    assert dropped == pytest.approx(10.0)
    assert whole == pytest.approx(40.0 / 3)


def test_ng_form_above_the_fingers_fails():
    with pytest.raises(gate_fringe.FringeError):
        gate_fringe.table(gate_fringe.parse(log(every(40.0, 36.0))))


def test_a_missing_value_fails():
    values = every(36.0, 40.0)
    del values["pmos", 3, "sep"]
    with pytest.raises(gate_fringe.FringeError):
        gate_fringe.parse(log(values))


def test_a_garbled_value_fails():
    text = log(every(36.0, 40.0)).replace("c_nmos_0_ng = 36", "c_nmos_0_ng = 3x6")
    with pytest.raises(gate_fringe.FringeError):
        gate_fringe.parse(text)


def test_the_deck_writes_four_fingers_apart_and_one_ng_device():
    text = gate_fringe.deck()
    assert "xg_nmos_0_ng 0 g_nmos_0_ng 0 0 sg13_lv_nmos w=16u l=0.13u ng=4" in text
    assert sum(line.startswith("xg_pmos_5_sep_") for line in text.splitlines()) == 4
