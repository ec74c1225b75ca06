import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/rtl_tb.sv"
PERIOD_NS = 20.0
LATENCY_CYCLES = 4


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic tests")
    image = tmp_path_factory.mktemp("rtl") / "rtl_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no rtl sources"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH)] + [str(p) for p in sources],
                   check=True, capture_output=True, text=True)
    return image


def run(image, **args):
    command = ["vvp", "-n", str(image)] + ["+%s=%s" % item for item in args.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, check=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert values.get("failures") == "0", result.stdout
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("center, expected", [
    (0.1, 0), (1.4, 1), (1.6, 2), (2.4, 2), (2.6, 3), (3.9, 4),
    (4.4, 4), (4.6, 5), (5.6, 6), (6.4, 6), (7.4, 7)])
def test_cold_start_picks_the_nearest_band_and_locks(image, center, expected):
    values = run(image, center=center, watch=0)
    assert values["band"] == expected
    assert values["cal_fail"] == 0
    # reset synchroniser, wait, five search windows and the divider reset
    assert values["preset_cycles"] == 2 + 192 + 5 * 72 + 1
    assert values["lock_cycles"] in (687, 751)


@pytest.mark.parametrize("center, expected", [(8.6, 7), (-1.3, 0)])
def test_search_fails_out_of_range(image, center, expected):
    values = run(image, center=center, watch=0)
    assert values["cal_fail"] == 1
    assert values["band"] == expected
    assert values["preset_cycles"] == -1
    assert values["lock_ns"] == -1


@pytest.mark.parametrize("center, expected", [(7.5, 7), (-0.6, 0)])
def test_search_accepts_the_extreme_bands_within_margin(image, center, expected):
    values = run(image, center=center, watch=0)
    assert values["cal_fail"] == 0
    assert values["band"] == expected


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_percent_error_trips_within_4_us(image, error, seed):
    lol = run(image, error=error, seed=seed)["lol_ns"]
    assert 2000 <= lol <= 4000 + LATENCY_CYCLES * PERIOD_NS


@pytest.mark.parametrize("seed", [1, 2])
@pytest.mark.parametrize("error", [0.005, -0.005])
def test_half_percent_error_trips_within_8_us(image, error, seed):
    lol = run(image, error=error, seed=seed, watch=12000)["lol_ns"]
    assert 4000 <= lol <= 8000 + LATENCY_CYCLES * PERIOD_NS


@pytest.mark.parametrize("offset", [0.0, 0.2, -0.2, 5.0])
@pytest.mark.parametrize("jump", [0.2, -0.2])
def test_small_phase_jump_keeps_lock(image, jump, offset):
    assert run(image, jump=jump, offset=offset, watch=20000)["lol_ns"] == -1


def test_two_cycle_phase_jump_trips_at_once(image):
    lol = run(image, jump=-2.2)["lol_ns"]
    assert 0 < lol <= LATENCY_CYCLES * PERIOD_NS + PERIOD_NS


def test_held_lock_without_error_never_trips(image):
    assert run(image, watch=40000, jitter=0.5)["lol_ns"] == -1


def test_rail_at_half_percent_trips_and_restarts(image):
    # band 3 sits 3.5 % fast and the loop pulls only 3 %
    values = run(image, scenario="rail", center=2.65, reach=0.03, watch=12000)
    assert values["band"] == 3
    assert 0 < values["lol_ns"] <= 8000 + LATENCY_CYCLES * PERIOD_NS
    assert values["preset_after_lol"] == 1
    assert values["relock"] == 1


def test_no_lock_in_sixteen_windows_is_a_loss_of_lock(image):
    values = run(image, scenario="timeout", center=2.25, band_step=0.2, reach=0.03)
    assert values["lock_seen"] == 0
    assert values["lol_cycles"] == 3 + 16 * 64
    assert values["preset_after_lol"] == 1
    assert values["busy_after_lol"] == 1


def test_registers_and_forced_band(image):
    run(image, scenario="registers", center=5.0)


def gate_values(tmp_path, source):
    image = tmp_path / "gate_enable_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/cases/gate_enable_tb.sv"),
                    str(source)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60, check=True)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    expected = {"open_edges", "running_fall_ns", "short_lock_opened", "stopped_en", "restarted_en",
                "off_edge", "high_unlocked"}
    assert set(values) == expected, result.stdout
    return values


def test_gate_opens_on_the_third_divided_edge_and_shuts_with_lock(tmp_path):
    values = gate_values(tmp_path, ROOT / "rtl/gate_enable.sv")
    assert values["open_edges"] == 3
    assert values["off_edge"] == 0
    assert values["short_lock_opened"] == 0
    assert values["running_fall_ns"] == 0
    assert values["stopped_en"] == 0 and values["restarted_en"] == 0
    assert values["high_unlocked"] == 0


def test_gate_cleared_only_by_the_divided_clock_stays_open(tmp_path):
    synchronous = tmp_path / "gate_enable.sv"
    source = (ROOT / "rtl/gate_enable.sv").read_text()
    assert source.count("posedge fdiv or negedge lock") == 1
    synchronous.write_text(source.replace("posedge fdiv or negedge lock", "posedge fdiv"))
    values = gate_values(tmp_path, synchronous)
    assert values["stopped_en"] == 1
    assert values["running_fall_ns"] > 0
    assert values["high_unlocked"] > 0
