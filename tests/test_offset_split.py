"""Offset split on synthetic records"""

import json

import pytest

from benches.offset_split import gather, group_of, quieted, read_run, spread, tile, time_and_charge
from model.errors import MeasureError


def combos(charge0_fc, time_ps, level="vbot"):
    """Records of codes 0 to 3 whose charge is charge0 plus the code's current times time_ps."""
    records = {}
    for code in range(4):
        current_ua = 10 + 5 * code
        charge = charge0_fc + current_ua * 1e-6 * time_ps * 1e-12 * 1e15
        records[(code, level)] = {"code": code, "level": level, "up_ua": current_ua - 0.2, "dn_ua": current_ua + 0.2,
                                  "charge_fc": charge, "offset_ps": charge * 1e-15 / (current_ua * 1e-6) * 1e12}
    return records


def test_spread_gives_mean_sigma_and_the_three_sigma_edges():
    mean, sigma, low, high = spread([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)
    assert low == pytest.approx(2 - 3 * 2 ** 0.5)
    assert high == pytest.approx(2 + 3 * 2 ** 0.5)
    with pytest.raises(MeasureError):
        spread([1.0])


def test_time_and_charge_separate_a_known_mix():
    charge0, time = time_and_charge(combos(0.3, 12.0), "vbot")
    assert charge0 == pytest.approx(0.3, abs=1e-9)
    assert time == pytest.approx(12.0, abs=1e-6)
    charge0, time = time_and_charge(combos(-0.5, -4.0), "vbot")
    assert charge0 == pytest.approx(-0.5, abs=1e-9)
    assert time == pytest.approx(-4.0, abs=1e-6)


def test_time_and_charge_need_two_codes():
    records = {key: value for key, value in combos(0.3, 12.0).items() if key[0] == 0}
    with pytest.raises(MeasureError):
        time_and_charge(records, "vbot")


def test_tile_takes_the_signed_largest_magnitude():
    records = combos(-0.5, 1.0)
    assert tile(records) == min(item["offset_ps"] for item in records.values())


NETLIST = """.subckt lynpll_pfd_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 $ small
.ends lynpll_pfd_inv
.subckt lynpll_cp up vctrl idle
XMNB nsum ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 $ floor
XMSU vctrl up nsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 $ switch
XMActrl o1 vctrl cs cs sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 $ pair
XCO idle vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds idle
.ends lynpll_cp
"""


def test_groups_sort_the_pumps_devices():
    assert group_of("lynpll_pfd_inv", "XMN") == "detector"
    assert group_of("lynpll_cp", "XMNB") == "currents"
    assert group_of("lynpll_bias", "XM1") == "currents"
    assert group_of("lynpll_cp", "XMSU") == "switches"
    assert group_of("lynpll_cp", "XMActrl") == "replica"
    assert group_of("bench_drv", "XMN1") == "other"


def test_quieted_keeps_the_mismatch_of_one_group_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = quieted(netlist, tmp_path, lambda block, device: group_of(block, device) == "switches").read_text()
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "mult" not in lines["XMSU"]
    assert lines["XMNB"].endswith("mult=1e12")
    assert lines["XMActrl"].endswith("mult=1e12")
    assert lines["XMN"].endswith("mult=1e12")
    assert "mult" not in lines["XCO"]


def test_quieted_fails_when_the_group_is_empty(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(MeasureError):
        quieted(netlist, tmp_path, lambda block, device: False)


def test_runs_are_read_from_their_records(tmp_path):
    corner = "tt_025C_1v80"
    for name in (corner, f"{corner}_sample_1", f"{corner}_sample_2"):
        (tmp_path / name).mkdir()
        records = [dict(item) for item in combos(0.1, 2.0).values()]
        (tmp_path / name / "cp_lock.json").write_text(json.dumps({"combos": records}))
    nominal, samples = gather(tmp_path, corner)
    assert sorted(samples) == [1, 2]
    assert (0, "vbot") in nominal
    (tmp_path / f"{corner}_sample_2" / "cp_lock.json").write_text(json.dumps({"combos": []}))
    with pytest.raises(MeasureError):
        read_run(tmp_path / f"{corner}_sample_2")
    with pytest.raises(MeasureError):
        read_run(tmp_path / "missing")
