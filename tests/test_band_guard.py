"""Band guard table: its digits, its fit and the logic against the model"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import band_guard, ring_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("k", [-24, -14, 0, 1, 5, 12, 96, -128])
def test_encode_reaches_two_digit_values(k):
    assert band_guard.digits_value(band_guard.encode(k)) == k


def test_encode_takes_the_nearest_value():
    assert band_guard.digits_value(band_guard.encode(-22.4)) in (-20, -24)
    assert band_guard.digits_value(band_guard.encode(11.2)) == 12


def test_guard_is_k_times_drift_over_128_and_stops_at_the_fit_span():
    entry = band_guard.encode(-24)
    assert band_guard.guard_counts(entry, 1024) == 0
    assert band_guard.guard_counts(entry, 1024 - 64) == -12
    assert band_guard.guard_counts(entry, 1024 + 64) == 12
    assert band_guard.guard_counts(entry, 0) == band_guard.guard_counts(entry, 1024 - band_guard.DRIFT_LIMIT)


def test_committed_header_is_the_generator_output():
    entries, coefficients = band_guard.table(band_guard.load_ends())
    assert band_guard.read_header() == entries
    # the high ends close in and the low ends open out as the ring speeds up
    assert all(coefficients[band, 0] < 0 < coefficients[band, 1] for band in range(8))


def test_ring_tables_round_trip(tmp_path):
    text = "\n".join(["window: vbot 0.5 V, vmid 0.8 V, vtop 1.1 V"] +
                     [f"curve: band {b} vctrl {v:.2f} V f {400 + 100 * b - 200 * v:.3f} MHz"
                      for b in range(8) for v in (0.3, 0.6, 0.9, 1.2)])
    run = tmp_path / "ring" / "tt_025C_1v80_temp_-40"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text + "\n")
    written = ring_tables.write_tables(tmp_path / "ring", "a test run", tmp_path / "out")
    assert [path.name for path in written] == ["tt_025C_1v80_-40C.json"]
    freqs, counts = ring_tables.load(written[0])
    assert freqs[3] == pytest.approx((600e6, 540e6, 480e6))
    assert counts[3] == int(540e6 * 64 / 50e6 / 4)
    assert '"generated": "by model/ring_tables.py' in written[0].read_text()


def test_logic_matches_the_model(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not on PATH")
    image = tmp_path / "guard.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image),
                            str(ROOT / "rtl" / "sim" / "sky130_fd_sc_hd__dlclkp_1.sv"),
                            str(ROOT / "rtl" / "lynpll_clock_gate.sv"), str(ROOT / "rtl" / "lynpll_band_guard.sv"),
                            str(CASES / "band_guard_tb.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    entries = band_guard.read_header()
    flat = [entries[i // 2][i % 2] for i in range(16)]
    defaults = {int(i): int(v) for i, v in re.findall(r"^default (\d+) = (\d+)$", ran.stdout, re.M)}
    assert defaults == dict(enumerate(flat))
    assert re.search(r"^written 5 = 238$", ran.stdout, re.M)
    checked = 0
    for name, ratio, band, high, low in re.findall(r"^(default|written) ratio (\d+) band (\d) high (-?\d+) low (-?\d+)$",
                                                   ran.stdout, re.M):
        table = list(flat)
        if name == "written":
            table[5] = 0xEE
        ratio, band = int(ratio), int(band)
        assert int(high) == band_guard.guard_counts(table[2 * band], ratio)
        assert int(low) == band_guard.guard_counts(table[2 * band + 1], ratio)
        checked += 1
    assert checked == 2 * 9 * 8
    assert re.search(r"^cleared 1$", ran.stdout, re.M)
