import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.bands import BandTable  # noqa: E402
from measure.spice import read_points  # noqa: E402
from standin_deck import run_standin  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(tmp_path, params="", bands=(0, 7, 20e-12), temp=27):
    (tmp_path / "vco_tune_bands.spice").write_text(
        ".csparam first_band=%d\n.csparam last_band=%d\n.csparam first_step=%g\n" % bands
        + ".csparam tune_temp=%g\n" % temp)
    log = run_standin("vco_tune", tmp_path, params)
    return log


def expected_hz(band, vctrl):
    return 0.7e9 + 0.1e9 * band + 0.5e9 * (vctrl - 0.3)


def test_every_point_reads_the_standin_frequency(tmp_path):
    log = run_bench(tmp_path)
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert len(rows) == 88

    for band, vctrl, f, icp, vrd in rows:
        assert f == pytest.approx(expected_hz(band, vctrl), rel=1.5e-3), (band, vctrl)
        assert icp == pytest.approx(0.7 / 10e3, rel=1e-3)
        assert vrd == pytest.approx(vctrl, abs=1e-3)

    table = BandTable(rows)
    assert table.f_low_ghz() == pytest.approx(0.7, rel=1.5e-3)
    assert table.kv_hz_per_v(3, 0.55) == pytest.approx(0.5e9, rel=0.1)


def test_rail_point_reads_band_seven_at_vdd(tmp_path):
    log = run_bench(tmp_path)
    (rail,) = read_points(log, "vco_rail", ("f",))
    assert rail[0] == pytest.approx(expected_hz(7, 1.2), rel=3e-3)


@pytest.mark.parametrize("temp", [-40, 125])
def test_band_runs_at_the_temperature_it_is_given(tmp_path, temp):
    # the stand-in runs 0.1 % faster a kelvin above 27 C
    log = run_bench(tmp_path, "f_tc=1e-3", bands=(7, 7, 10e-12), temp=temp)
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert len(rows) == 11
    for band, vctrl, f, _, _ in rows:
        assert f == pytest.approx(expected_hz(band, vctrl) * (1 + 1e-3 * (temp - 27)), rel=1.5e-3), (vctrl, temp)


def test_stopped_band_fails_the_run(tmp_path):
    with pytest.raises(MeasureError, match="band 2 vctrl 0.3 does not oscillate"):
        run_bench(tmp_path, "stop_band=2")


def test_slowest_band_still_gives_whole_periods(tmp_path):
    log = run_bench(tmp_path, "f_base=0.45e9 kv=0")
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert len(rows) == 88
    assert all(f == pytest.approx(0.45e9 + 0.1e9 * band, rel=1.5e-3) for band, _, f, _, _ in rows)


def test_ring_too_slow_for_a_whole_period_fails_the_run(tmp_path):
    with pytest.raises(MeasureError, match="band 0 vctrl 0.3 does not oscillate"):
        run_bench(tmp_path, "f_base=0.2e9 f_band=0 kv=0")


def test_upper_half_reads_its_bands_and_the_rail(tmp_path):
    log = run_bench(tmp_path, bands=(4, 7, 10e-12))
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert sorted({int(row[0]) for row in rows}) == [4, 5, 6, 7]
    assert len(rows) == 44
    for band, vctrl, f, _, _ in rows:
        assert f == pytest.approx(expected_hz(band, vctrl), rel=1.5e-3), (band, vctrl)
    assert len(read_points(log, "vco_rail", ("f",))) == 1


def test_lower_half_stops_at_band_three(tmp_path):
    log = run_bench(tmp_path, bands=(0, 3, 20e-12))
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert sorted({int(row[0]) for row in rows}) == [0, 1, 2, 3]
    assert "vco_rail" not in log


def test_pump_current_is_read_through_the_pump_diode(tmp_path):
    # the stand-in diode sits 0.7 V below vdd, so 0.5 V across the stand-in copy's 10 kohm
    log = run_bench(tmp_path, "diode_drop=0.7", bands=(0, 3, 20e-12))
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert len(rows) == 44
    assert all(icp == pytest.approx(0.5 / 10e3, rel=1e-3) for _, _, _, icp, _ in rows)


def load_lines(bench):
    """Element lines of a deck that load vco_out or feed the pump's reference, without comments."""
    nodes = {"vco_out", "icp_ref", "icp_diode", "clk_out", "pre_out", "tie_high", "tie_low"}
    lines = set()
    for line in (ROOT / "benches" / (bench + ".sp")).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xvcrb" and nodes & set(fields[1:]) and not fields[0] == "xvco":
            lines.add(" ".join(fields))
    return lines


def test_drift_bench_loads_the_ring_as_the_oscillator_bench():
    tune = load_lines("vco_tune")
    assert tune == load_lines("vco_drift")
    assert "xout vco_out tie_high clk_out vdd 0 outbuf" in tune
    assert "xpre vco_out tie_low pre_out vdd 0 prescaler" in tune
    assert "vicp icp_ref icp_diode 0" in tune
    assert not [line for line in tune if line.endswith(" cp")]
    mirror = sorted(line.split()[0] for line in tune if "sg13_lv_pmos" in line.split())
    assert mirror == ["xb5", "xo2", "xpc", "xpr", "xpu"]
    assert any(line.startswith("xpr icp_diode icp_diode vdd vdd sg13_lv_pmos w=40u l=1u") for line in tune)


def test_pump_mirror_in_the_oscillator_benches_is_sized_as_in_the_pump():
    """The reference mirror that loads the copy output carries the pump's own device sizes."""
    def sizes(lines):
        found = {}
        for line in lines:
            fields = line.split("$")[0].split()
            if fields and fields[0] in ("xpr", "xpc", "xpu", "xb5", "xo2"):
                found[fields[0]] = (fields[2], fields[3], fields[4], fields[5:])
        return found
    pump = sizes((ROOT / "ip/cp.sp").read_text().splitlines())
    assert len(pump) == 5 and all(gate == "icp_ref" for gate, _, _, _ in pump.values())
    for bench, diode in (("vco_tune", "icp_diode"), ("vco_drift", "icp_diode"), ("vco", "icp_ref")):
        deck = sizes((ROOT / "benches" / (bench + ".sp")).read_text().splitlines())
        assert {name: rest for name, (_, _, _, rest) in deck.items()} == \
            {name: rest for name, (_, _, _, rest) in pump.items()}
        assert all(gate == diode and source == "vdd" for gate, source, _, _ in deck.values())
