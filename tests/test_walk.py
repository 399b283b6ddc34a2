"""Random walk's table and result reading"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from model.params import Params  # noqa: E402
from simulate import SimulationError  # noqa: E402
from walk import parse, write_table  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "params_example.json"
OUTPUT = """walk: power-up at level 5, calibration done at 14419 cycles, band 4
walk changes = 5000
walk cycles = 367491
walk releases = 5012
walk recoveries = 11
walk misses = 2
walk errors = 0
walk worst margin mhz = -3.250 at change 17
walk best band worst margin mhz = 29.372
walk worst margin lost mhz = 11.452
walk stored unchanged = 23 of 24
walk ratio = 1021
"""


def test_parse_reads_every_figure():
    figures = parse(OUTPUT)
    assert figures == {"changes": 5000, "cycles": 367491, "releases": 5012, "recoveries": 11, "misses": 2,
                       "errors": 0, "worst_margin_mhz": -3.25, "best_margin_mhz": 29.372, "lost_mhz": 11.452,
                       "unchanged": 23, "ratio": 1021}


@pytest.mark.parametrize("name", ["walk misses", "walk stored unchanged", "walk ratio", "walk recoveries",
                                  "walk best band worst margin mhz", "walk worst margin lost mhz"])
def test_parse_refuses_a_missing_figure(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(SimulationError):
        parse(text)


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(SimulationError):
        parse(OUTPUT.replace("walk misses = 2", "walk misses = two"))


def test_table_holds_every_band_from_vbot_to_vtop(tmp_path):
    params = Params.load(EXAMPLE)
    path = tmp_path / "table.txt"
    write_table(params, path)
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines()]
    assert len(rows) == 8 and all(len(row) == 3 for row in rows)
    for band, row in enumerate(rows):
        assert row[0] == pytest.approx(float(params.freq(band, params.vbot)))
        assert row[2] == pytest.approx(float(params.freq(band, params.vtop)))
        assert row[0] > row[1] > row[2]
    assert all(rows[band + 1][1] > rows[band][1] for band in range(7))


def test_every_temperature_end_pair_is_walked_both_ways_and_judged():
    from walk import CORNERS, plan
    walks = plan()
    for corner in CORNERS:
        for kind in ("blend", "drift"):
            judged = [walk for walk in walks if walk.mode == kind and walk.judged and corner in walk.name]
            assert len(judged) == 2
            assert judged[0].first == judged[1].second and judged[0].second == judged[1].first
    assert all(walk.changes >= 2000 for walk in walks if walk.mode == "blend")
    assert sum(1 for walk in walks if walk.mode == "blend" and not walk.judged) == 6
