"""ngspice runner and wrdata reader checks"""

import math
import time

import numpy as np
import pytest

from benches import measure, ngspice
from benches.measure import crossings, power_mw
from benches.ngspice import NgspiceError, read_wrdata, run

VDD = 1.8
TAU = 1e-9
RAMP = 50e-12
DELAY = 1e-9

RC_DECK = """rc step
vdd vdd 0 pulse(0 1.8 1n 50p 50p 20n 40n)
r1 vdd out 1k
c1 out 0 1p
.option method=trap
.control
set num_threads=1
tran 1p 10n 0 5p
set wr_singlescale
set wr_vecnames
wrdata rc.txt V(OUT) i(vdd)
quit 0
.endc
.end
"""

HEADER = " time            v(out)          i(vdd)         \n"


def write(folder, name, text):
    """Write text into folder/name and return the path."""
    path = folder / name
    path.write_text(text)
    return path


def test_rc_step_through_ngspice(tmp_path):
    deck = write(tmp_path, "rc.sp", RC_DECK)
    log = run(deck, tmp_path / "rc.log", timeout_s=60)
    assert "No. of Data Rows" in log
    data = read_wrdata(tmp_path / "rc.txt")
    print(f"vectors {sorted(data)}, {data['time'].size} rows")
    assert sorted(data) == ["i(vdd)", "time", "v(out)"]

    # solve the ramp response for 1 - 1/e of the step
    target = VDD * (1 - math.exp(-1))
    factor = TAU / RAMP * (math.exp(RAMP / TAU) - 1)
    expected = DELAY + TAU * math.log(factor * math.exp(1))
    measured = crossings(data["time"], data["v(out)"], target, "rise")
    print(f"1 - 1/e reached at {measured[0]:.6e} s, expected {expected:.6e} s")
    assert measured.size == 1
    assert measured[0] == pytest.approx(expected, rel=2e-3)

    # check that the source delivers C V over the window as negative current
    value = power_mw(data["time"], [(VDD, data["i(vdd)"])], DELAY, 10e-9)
    print(f"charging power {value:.6f} mW")
    assert value == pytest.approx(VDD * 1e-12 * VDD / 9e-9 * 1e3, rel=2e-3)


def test_run_fails_on_an_error_in_the_log(tmp_path):
    # write a missing vector, which ngspice reports in the log and then exits 0
    deck = write(tmp_path, "bad.sp", RC_DECK.replace("i(vdd)", "v(nowhere)"))
    with pytest.raises(NgspiceError, match="no such vector"):
        run(deck, tmp_path / "bad.log", timeout_s=60)


def test_run_fails_on_exit_code_and_missing_deck(tmp_path):
    deck = write(tmp_path, "quit.sp", RC_DECK.replace("quit 0", "quit 1"))
    with pytest.raises(NgspiceError, match="exited"):
        run(deck, tmp_path / "quit.log", timeout_s=60)
    with pytest.raises(NgspiceError):
        run(tmp_path / "absent.sp", tmp_path / "absent.log", timeout_s=60)


def test_run_fails_on_time_out(tmp_path):
    endless = RC_DECK.replace(
        "tran 1p 10n 0 5p", "let k = 0\nwhile k >= 0\nlet k = k + 1\nend"
    )
    deck = write(tmp_path, "slow.sp", endless)
    start = time.monotonic()
    with pytest.raises(NgspiceError, match="ran past"):
        run(deck, tmp_path / "slow.log", timeout_s=1)
    assert time.monotonic() - start < 10


def test_read_wrdata_known_columns(tmp_path):
    text = HEADER + (
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-12  9.00000000e-01 -1.50000000e-03 \n"
        " 2.00000000e-12  1.80000000e+00 -2.50000000e-04 \n"
    )
    data = read_wrdata(write(tmp_path, "ok.txt", text))
    np.testing.assert_array_equal(data["time"], [0, 1e-12, 2e-12])
    np.testing.assert_array_equal(data["v(out)"], [0, 0.9, 1.8])
    np.testing.assert_array_equal(data["i(vdd)"], [0, -1.5e-3, -2.5e-4])


@pytest.mark.parametrize(
    "name, text",
    [
        ("ragged", HEADER + " 0 0 0\n 1e-12 0.9\n 2e-12 1.8 0\n"),
        ("extra", HEADER + " 0 0 0\n 1e-12 0.9 0 4\n"),
        ("word", HEADER + " 0 0 0\n 1e-12 0.9 oops\n"),
        ("nan", HEADER + " 0 0 0\n 1e-12 nan 0\n"),
        ("repeat", " time v(out) V(OUT)\n 0 0 0\n 1e-12 0.9 0.9\n"),
        ("short", HEADER + " 0 0 0\n"),
        ("empty", ""),
    ],
)
def test_read_wrdata_rejects_garbled_files(tmp_path, name, text):
    with pytest.raises(NgspiceError):
        read_wrdata(write(tmp_path, f"{name}.txt", text))


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(NgspiceError):
        read_wrdata(tmp_path / "absent.txt")


# ---- session ----

RC_CIRCUIT = """rc in a session
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_session_runs_one_circuit_twice(tmp_path):
    with ngspice.Session(tmp_path, "rc", RC_CIRCUIT, 60) as session:
        for level, name in ((1.0, "first"), (2.0, "second")):
            session.run([f"alter @vin[pwl] = [ 0 0 1n 0 1.01n {level:g} ]", "tran 1p 4n 0 5p",
                         f"wrdata {name}.txt v(out)", "destroy all"], 60)
            data = ngspice.read_wrdata(tmp_path / f"{name}.txt")

            # the output crosses 1 - 1/e of the step one time constant after it
            crossing = measure.crossings(data["time"], data["v(out)"], level * (1 - np.exp(-1)), "rise")
            print(f"{name} run: {level:g} V step, 1 - 1/e at {crossing[0] * 1e9:.4f} ns")
            assert crossing.size == 1
            assert crossing[0] == pytest.approx(2.005e-9, abs=5e-12)
    assert (tmp_path / "rc.log").read_text().count("@@done@@") >= 3


def test_session_fails_on_an_error_line(tmp_path):
    with ngspice.Session(tmp_path, "rc", RC_CIRCUIT, 60) as session:
        with pytest.raises(ngspice.NgspiceError):
            session.run(["alter @vnone[pwl] = [ 0 1 ]"], 60)


def test_session_fails_past_its_time(tmp_path):
    with ngspice.Session(tmp_path, "rc", RC_CIRCUIT, 60) as session:
        with pytest.raises(ngspice.NgspiceError):
            session.run(["tran 1f 10u 0 1f"], 1)
        assert session.process.poll() is not None


RAW_DECK = """divider into a raw file
.options savecurrents
vin in 0 pulse(0 1.8 1n 50p 50p 4n 10n)
r1 in out 2k
r2 out 0 1k
.control
set num_threads=1
save v(out)
tran 10p 10n
remzerovec
set filetype=binary
write divider.raw
.endc
.end
"""


def test_read_raw_gives_device_currents_by_name(tmp_path):
    deck = write(tmp_path, "divider.sp", RAW_DECK)
    run(deck, tmp_path / "divider.log", timeout_s=60)
    data = ngspice.read_raw(tmp_path / "divider.raw")
    print(f"vectors {sorted(data)}, {data['time'].size} points")
    assert {"time", "v(out)", "@r1[i]", "@r2[i]"} <= set(data)
    high = data["v(out)"] > 0.5
    assert np.all(data["v(out)"] <= 0.6 + 1e-9)
    assert data["@r2[i]"][high] == pytest.approx(data["v(out)"][high] / 1e3, rel=1e-6)
    assert data["@r1[i]"][high] == pytest.approx(data["@r2[i]"][high], rel=1e-6)


def test_read_raw_rejects_garbled_files(tmp_path):
    deck = write(tmp_path, "divider.sp", RAW_DECK)
    run(deck, tmp_path / "divider.log", timeout_s=60)
    blob = (tmp_path / "divider.raw").read_bytes()
    cases = {
        "short.raw": blob[:-8],
        "ascii.raw": blob.replace(b"Binary:\n", b"Values:\n"),
        "complex.raw": blob.replace(b"Flags: real", b"Flags: complex"),
        "count.raw": blob.replace(b"No. Variables: ", b"No. Variables: 1"),
    }
    for name, text in cases.items():
        (tmp_path / name).write_bytes(text)
        with pytest.raises(NgspiceError):
            ngspice.read_raw(tmp_path / name)
    with pytest.raises(NgspiceError):
        ngspice.read_raw(tmp_path / "missing.raw")
