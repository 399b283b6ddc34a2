"""Fitted loop parameters at one corner"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.errors import MeasureError

F_REF = 50e6
BANDS = 8
CODES = 16
LEVELS = 8
FIRST_DIVIDE = 8
LATENCY_DIVIDE = 15


def level_divide(level):
    """Division ratio N of a level, 0 for 400 MHz to 7 for 750 MHz."""
    return FIRST_DIVIDE + level


def level_hz(level):
    return level_divide(level) * F_REF


@dataclass
class Params:
    """Block figures that the loop model needs, all measured at one corner.

    Frequency falls as vctrl rises. Pump currents are magnitudes: up sinks from vctrl and
    dn sources into it. Voltages are from vss.
    """

    corner: str
    source: str
    vdd: float
    temp: float
    vbot: float
    vmid: float
    vtop: float
    ring_vctrl: np.ndarray
    ring_freq: np.ndarray
    pump_vctrl: np.ndarray
    pump_up: np.ndarray
    pump_dn: np.ndarray
    r_ohm: float
    c1_f: float
    c2_f: float
    pfd_overlap_s: float
    div_latency_cycles: float
    preset_settle_s: float
    lockwin_s: float
    ring_power_w: float = float("nan")
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.ring_vctrl = np.asarray(self.ring_vctrl, dtype=float)
        self.ring_freq = np.asarray(self.ring_freq, dtype=float)
        self.pump_vctrl = np.asarray(self.pump_vctrl, dtype=float)
        self.pump_up = np.asarray(self.pump_up, dtype=float)
        self.pump_dn = np.asarray(self.pump_dn, dtype=float)
        self.check()

    def check(self):
        """Refuse a set that the model cannot use."""
        if self.source not in ("schematic", "extracted", "example"):
            raise MeasureError(f"parameter source {self.source!r} is not schematic, extracted or example")
        if not (0 < self.vbot < self.vmid < self.vtop < self.vdd):
            raise MeasureError(f"window {self.vbot}, {self.vmid}, {self.vtop} V does not lie inside 0..{self.vdd} V")
        grid = self.ring_vctrl
        if grid.ndim != 1 or grid.size < 3 or np.any(np.diff(grid) <= 0):
            raise MeasureError("ring control grid must rise, three points or more")
        if self.ring_freq.shape != (BANDS, grid.size):
            raise MeasureError(f"ring frequencies have shape {self.ring_freq.shape}, {(BANDS, grid.size)} expected")
        if grid[0] > self.vbot or grid[-1] < self.vtop:
            raise MeasureError("ring control grid does not span the window")
        pump = self.pump_vctrl
        if pump.ndim != 1 or pump.size < 2 or np.any(np.diff(pump) <= 0):
            raise MeasureError("pump control grid must rise, two points or more")
        for name, table in (("up", self.pump_up), ("dn", self.pump_dn)):
            if table.shape != (CODES, pump.size):
                raise MeasureError(f"pump {name} currents have shape {table.shape}, {(CODES, pump.size)} expected")
            if np.any(table <= 0):
                raise MeasureError(f"pump {name} currents must be positive magnitudes")
        values = [self.r_ohm, self.c1_f, self.c2_f, self.pfd_overlap_s, self.div_latency_cycles,
                  self.preset_settle_s, self.lockwin_s]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"filter, detector, divider, preset or window figure not positive: {values}")
        arrays = [self.ring_freq, self.pump_up, self.pump_dn]
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise MeasureError("NaN or infinity in the ring or pump tables")

    # ---- ring ----

    def freq(self, band, vctrl):
        """Ring frequency in Hz of a band at a control voltage, clamped to the fitted grid."""
        return np.interp(vctrl, self.ring_vctrl, self.ring_freq[band])

    def kvco(self, band, vctrl):
        """Slope df/dvctrl in Hz/V (negative) of the segment that holds vctrl."""
        grid = self.ring_vctrl
        index = int(np.clip(np.searchsorted(grid, vctrl) - 1, 0, grid.size - 2))
        curve = self.ring_freq[band]
        return float((curve[index + 1] - curve[index]) / (grid[index + 1] - grid[index]))

    def reach(self, band):
        """Band's frequencies at vtop and vbot (low, high) in Hz."""
        return float(self.freq(band, self.vtop)), float(self.freq(band, self.vbot))

    def first_edge_cycles(self, divide):
        """Ring cycles from rstb rising to the first fb edge at a division ratio.

        The divider's reset state is the state just after an fb edge, so its first edge comes a
        fixed number of ring cycles from N, and the latency measured at N = 15 serves every N.
        """
        return self.div_latency_cycles + divide - LATENCY_DIVIDE

    def lock_voltage(self, band, target):
        """Control voltage at which a band runs at target, or None outside the fitted curve."""
        curve = self.ring_freq[band]
        if not (curve.min() <= target <= curve.max()):
            return None
        return float(np.interp(target, curve[::-1], self.ring_vctrl[::-1]))

    # ---- pump ----

    def up_current(self, code, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl, self.pump_up[code]))

    def dn_current(self, code, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl, self.pump_dn[code]))

    def icp(self, code, vctrl):
        """Mean of the up and dn currents, the pump current of the loop gain."""
        return 0.5 * (self.up_current(code, vctrl) + self.dn_current(code, vctrl))

    # ---- files ----

    def to_dict(self):
        data = {}
        for name in self.__dataclass_fields__:
            value = getattr(self, name)
            data[name] = value.tolist() if isinstance(value, np.ndarray) else value
        return data

    def save(self, path, generated_by=None):
        data = self.to_dict()
        if generated_by:
            data = {"generated_by": generated_by, **data}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"parameter file {path} not found")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise MeasureError(f"parameter file {path} is not JSON: {error}") from None
        data.pop("generated_by", None)
        known = set(cls.__dataclass_fields__)
        unknown = sorted(set(data) - known)
        if unknown:
            raise MeasureError(f"parameter file {path}: unknown keys {unknown}")
        try:
            return cls(**data)
        except TypeError as error:
            raise MeasureError(f"parameter file {path}: {error}") from None
