"""Icarus build and cocotb runs of lynpll_ctrl"""

import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL = ROOT / "rtl"
# Sources under rtl/, without the .sv. The kit's clock gate comes first as a behavioural model,
# which only Icarus reads: synthesis takes the cell from the Liberty.
MODULES = ["sim/sky130_fd_sc_hd__dlclkp_1", "lynpll_clock_gate", "lynpll_edgecount", "lynpll_lockdet", "lynpll_band_guard", "lynpll_bandcal",
           "lynpll_pump_table", "lynpll_regs", "lynpll_seq", "lynpll_ctrl"]
SOURCES = [RTL / f"{name}.sv" for name in MODULES]
TOP = "tb_lynpll_ctrl"


class SimulationError(RuntimeError):
    """Icarus or cocotb could not run."""


def pump_table(path=RTL / "lynpll_pump_table.svh"):
    """The default pump table as 8 rows of 8 codes, read from its include file."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    body = re.search(r"localparam\s+logic\s*\[3:0\]\s*PUMP_DEFAULT\s*\[0:7\]\s*\[0:7\]\s*=\s*'\{(.*)\}\s*;", text, re.S)
    if not body:
        raise SimulationError(f"{path} holds no PUMP_DEFAULT [0:7][0:7] table")
    rows = re.findall(r"'\{([^{}]*)\}", body.group(1))
    table = []
    for row in rows:
        entries = [re.fullmatch(r"(?:4'd)?(\d+)", entry.strip()) for entry in row.split(",")]
        if not all(entries):
            raise SimulationError(f"{path}: row {row!r} holds something other than codes")
        table.append([int(entry.group(1)) for entry in entries])
    if len(table) != 8 or any(len(row) != 8 for row in table) or any(c > 15 for row in table for c in row):
        raise SimulationError(f"{path}: the table is not 8 by 8 codes of 0 to 15")
    return table


def packed_table(folder):
    """Write the default table as one packed vector, which Icarus can read."""
    value = 0
    for band, row in enumerate(pump_table()):
        for level, code in enumerate(row):
            value |= code << (4 * (8 * band + level))
    path = Path(folder) / "lynpll_pump_table_packed.svh"
    path.write_text(f"localparam logic [255:0] PUMP_PACKED = 256'h{value:064x};\n")
    return path


def tools():
    """Stop unless Icarus and cocotb are there."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise SimulationError(f"cocotb cannot be imported: {error}") from None


def build(folder):
    """Compile the logic and its testbench top into folder/sim_build."""
    tools()
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    packed_table(folder)
    runner = get_runner("icarus")
    sources = SOURCES + [BENCH / f"{TOP}.sv"]
    log = folder / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     includes=[folder, RTL], defines={"LYNPLL_PACKED_TABLE": 1},
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True, log_file=log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"Icarus build failed, see {log}: {error}") from None
    return runner


def run(runner, folder, module, environment=None, testcase=None):
    """Run a cocotb test module; return (tests, failures) from its results file."""
    folder = Path(folder)
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    paths = [str(BENCH), str(ROOT), os.environ.get("PYTHONPATH", "")]
    os.environ["PYTHONPATH"] = os.pathsep.join(path for path in paths if path)
    log = folder / f"{module}.log"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), extra_env=environment or {},
                    testcase=testcase, log_file=log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"cocotb run of {module} failed, see {log}: {error}") from None
    return results_of(results)


def results_of(path):
    """Tests and failures in a cocotb results file, which must exist and hold tests."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise SimulationError(f"results file {path} is unreadable: {error}") from None
    cases = list(tree.iter("testcase"))
    if not cases:
        raise SimulationError(f"results file {path} holds no tests")
    failed = [case.get("name") for case in cases
              if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))]
    return len(cases), failed


def say(text):
    print(text, flush=True)
    sys.stdout.flush()
