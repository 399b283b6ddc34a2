"""Shared parts of the command benches"""

import copy
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from benches import ngspice

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["lynpll_ring", "lynpll_obuf", "lynpll_div", "lynpll_pfd", "lynpll_cp", "lynpll_lf", "lynpll_bias"]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
TOP = ROOT / "circuits" / "lynpll_top.sp"


class Corner:
    """The corner that the sign-off tool sets, and the run folder."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"error: {', '.join(missing)} not set; run this through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        self.temp_override = None

    def moved(self, vdd, temp, folder):
        """The same process at another supply and temperature, working in its own folder."""
        other = copy.copy(self)
        other.vdd = vdd
        other.temp_override = temp
        other.name = f"{self.name}_at_{vdd:g}V_{temp:g}C"
        other.folder = Path(folder).resolve()
        other.folder.mkdir(parents=True, exist_ok=True)
        return other


_held = threading.local()


def _emit(line):
    lines = getattr(_held, "lines", None)
    if lines is None:
        print(line, flush=True)
    else:
        lines.append(line)


@contextmanager
def held(lines):
    """Collect this thread's notes and figures in lines rather than printing them, so that a part
    of a bench run beside another prints its lines whole and in the order of the sequential run."""
    _held.lines = lines
    try:
        yield lines
    finally:
        _held.lines = None


def held_call(lines, function, *args):
    """Run function(*args) with its lines held in lines, for a thread; they stay there when it
    raises, so that the caller can print them before the error."""
    with held(lines):
        return function(*args)


def emit(lines):
    """Print lines that a held part collected."""
    for line in lines:
        _emit(line)


def note(name, text):
    _emit(f"{name}: {text}")


def figure(name, value):
    _emit(f"{name} = {value:.6g}")


def includes(corner, behavioural, bypass=True):
    """Lines that load the corner, the blocks and the top level.

    ngspice keeps the first definition of a subcircuit, so stand-ins placed ahead of the
    netlist replace the transistor blocks of the same name.
    """
    lines = [f'.include "{corner.header}"']
    if getattr(corner, "temp_override", None) is not None:
        lines.append(f".temp {corner.temp_override:g}")
    lines += [f'.include "{BEHAVIOURAL / (block + "_beh.sp")}"' for block in behavioural]
    lines += [f'.include "{corner.netlist}"', f'.include "{TOP}"']

    # KLU and device bypass halve the run time, but bypass loses charge on high-impedance
    # nodes such as vband (4.9 mV in 0.44 us in the loop's transistor run, 0.2% of the ring's
    # frequency), and two copies of a circuit take different shortcuts, so the decks that a row
    # reads turn it off.
    lines.append(f".option klu bypass={int(bypass)}")
    return "\n".join(lines)


def xspice(behavioural):
    """ngspice drops trtol to 1 for the whole circuit once an XSPICE gate is in it, which
    slows a mixed run several times over. Restore the default for the stand-ins' gates."""
    return ["set xtrtol=7"] if {"lynpll_div", "lynpll_pfd"} & set(behavioural) else []


def inverter_pair(name):
    """Subcircuit text of two kit inverters, through which a bench drives a digital input with the
    edges and input load that the logic's own gates would give it."""
    return f"""* kit inverter pair for every digital input
.subckt {name} in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends {name}
"""


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def simulate(corner, name, text, timeout_s):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    started = time.time()
    log = ngspice.run(deck, corner.folder / f"{name}.log", timeout_s)
    note(name, f"ran in {time.time() - started:.0f} s")
    return log
