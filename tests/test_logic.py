import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from measure import MeasureError  # noqa: E402

FINISH = "/x/benches/logic_tb.sv:409: $finish called at 1000 (1fs)\n"


def test_one_case_on_the_model(tmp_path):
    simulation = logic.compile_bench(tmp_path)
    found, cpu = logic.run_case(simulation, "held_error_1pct")
    names = [name for name, _, _ in found]
    assert "held_error_1pct_lol_time" in names and "held_error_1pct_preset_or_pump" in names
    assert "held_error_1pct_gate_rules" in names
    assert all(passed for _, passed, _ in found), found
    assert cpu > 0


def test_checks_are_read_with_their_detail():
    output = ("check cold_n16_lock pass\ncheck cold_n16_band fail band 5 for 0.800 GHz\n"
              "done\n" + FINISH)
    assert logic.checks(output, 0, "cold_n16") == [
        ("cold_n16_lock", True, ""), ("cold_n16_band", False, "band 5 for 0.800 GHz")]


@pytest.mark.parametrize("output, status, message", [
    ("check cold_n16_lock pass\n", 0, "did not finish"),
    ("done\n", 0, "no checks"),
    ("check cold_n16_lock maybe\ndone\n", 0, "garbled"),
    ("check cold_n16_lock pass extra\ndone\n", 0, "garbled"),
    ("check cold_n16_lock\ndone\n", 0, "garbled"),
    ("check cold_n17_lock pass\ndone\n", 0, "another case"),
    ("check cold_n16_lock pass\ncheck cold_n16_lock pass\ndone\n", 0, "twice"),
    ("check cold_n16_lock pass\nstray words\ndone\n", 0, "unexpected"),
    ("FATAL: logic_tb.sv:3: unknown case cold_n16\n", 1, "unknown case"),
])
def test_bad_output_fails(output, status, message):
    with pytest.raises(MeasureError, match=message):
        logic.checks(output, status, "cold_n16")


def test_main_counts_failed_checks_and_names_them(monkeypatch, tmp_path, capsys):
    def fake_case(simulation, case):
        if case == "strikes":
            return [("strikes_plus_02pc", False, "1 loss-of-lock assertions, lock 0"),
                    ("strikes_minus_02pc", True, "")], 1.0
        if case == "rail_low":
            return [("rail_low_lol", False, "no loss of lock after the reference step")], 1.0
        return [(case + "_lock", True, "")], 1.0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "compile_bench", lambda folder: tmp_path / "x.vvp")
    monkeypatch.setattr(logic, "run_case", fake_case)
    monkeypatch.setattr(logic.reset_test, "reset_unknown", lambda folder: 3)
    logic.main()
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines and "reset_unknown = 3" in lines
    notes = [line for line in lines if "=" not in line]
    assert any("strikes_plus_02pc" in line for line in notes)
    assert any("rail_low_lol" in line for line in notes)
    assert not any("strikes_minus_02pc" in line and "failed" in line for line in notes)


def test_a_crashed_case_stops_the_bench(monkeypatch, tmp_path):
    def crash(simulation, case):
        raise MeasureError("%s: simulation failed (exit 1)" % case)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "compile_bench", lambda folder: tmp_path / "x.vvp")
    monkeypatch.setattr(logic, "run_case", crash)
    with pytest.raises(MeasureError, match="simulation failed"):
        logic.main()
