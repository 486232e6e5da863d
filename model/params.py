"""Parameters of the loop at one corner, as the block benches measure them."""
import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

WINDOW_SHARES = (0.50, 0.56, 0.64, 0.72, 0.78)
RATIOS = (8, 10, 12)
MID_CODE = 512
FINE_CODES = 1024
BANDS = 8
TAP_NONE, TAP_LO, TAP_MID, TAP_HI = 0, 1, 2, 3


def _plan_curves():
    # plan values: bands 1.13 apart, Kvco/f about 0.5 per volt around the middle tap
    vc = np.linspace(0.50, 0.78, 8) * 1.8
    mid = 0.64 * 1.8
    centres = 600e6 * 1.13 ** (np.arange(BANDS) - 5)
    return vc.tolist(), [(c * (1 + 0.5 * (vc - mid))).tolist() for c in centres]


def _plan_fine():
    # uniform units on a current of 932 units at mid-code, frequency as current^0.45
    codes = np.arange(FINE_CODES)
    rel = ((420.0 + codes) / (420.0 + MID_CODE)) ** 0.45
    return [rel.tolist() for _ in range(BANDS)]


@dataclass
class LoopParams:
    corner: str = "typical"
    source: str = "plan"
    # what a field came from, where a stand-in took the place of its own bench
    sources: dict = field(default_factory=dict)
    vdd: float = 1.8
    temp: float = 27.0
    f_ref: float = 50e6
    ratios: tuple = RATIOS
    window_shares: tuple = WINDOW_SHARES
    hysteresis_v: float = 0.010

    # oscillator: frequency of the array at fine mid-code, by band, on a grid of vc
    vc_grid: list = field(default_factory=lambda: _plan_curves()[0])
    band_freq: list = field(default_factory=lambda: _plan_curves()[1])
    # frequency at each fine code as a share of that at mid-code, by band
    fine_rel: list = field(default_factory=_plan_fine)
    # fine filter: time constant of the ring's current (fine DAC, band and static share) into
    # the ring (s), and that of the filter with its resistor shorted while fine_fast is high
    tau_fine: float = 0.76e-6
    tau_fine_fast: float = 32e-9
    # Whether band steps and point loads pass the same lag as fine steps. The
    # landed ring copies its band after the fine filter, so its band lands at once.
    band_lag: bool = False
    # The model bench's former name for tau_fine, which it still fills with 0
    # (not measured); a value above 0 is taken as tau_fine.
    dac_tau_s: float = 0.0
    # extra phase advance of the ring after a fine code change (s of ring time), by code pair
    fine_jump_s: dict = field(default_factory=dict)
    # largest single fine step under mismatch, relative, at a segment boundary
    fine_step_worst: float = 0.00165
    # band frequency at -40 and 125 C as a share of that at the corner's temperature
    drift_cold: list = field(default_factory=lambda: [1.07] * BANDS)
    drift_hot: list = field(default_factory=lambda: [0.93] * BANDS)
    # band gain (Kvco) at -40 and 125 C as a share of that at the corner's temperature, at the
    # same codes; the plan has no figure, so by default Kvco moves with the frequency
    kvco_cold: list = field(default_factory=lambda: [1.07] * BANDS)
    kvco_hot: list = field(default_factory=lambda: [0.93] * BANDS)

    # pump: charge per second of offset near zero offset (A), by trim code
    icp: list = field(default_factory=lambda: [(7 + k) / 16 * 16e-6 * 1.2 for k in range(8)])
    pump_offset_s: float = 0.0
    pump_leak_a: float = 0.0
    # charge against offset: the slope far out as a share of icp, and the width of the
    # region about zero offset where it is icp (a tanh shape)
    pump_far_share: float = 1 / 1.2
    pump_knee_s: float = 100e-12
    # peak current at the reference frequency in lock, as a share of icp; None until measured
    pump_ripple_share: float = None

    # filter and the poles after it
    r1: float = 18e3
    c1: float = 36e-12
    # every shunt capacitance on vc, C2 and the load of the blocks and wire on vc
    c2: float = 1.9e-12
    # the part of c2 that is not the filter's own C2
    vc_load_f: float = 0.0
    follower_pole_hz: float = 40e6
    ring_filter_pole_hz: float = 20e6

    # delays into the PFD
    feedback_delay_s: float = 550e-12
    ref_buffer_delay_s: float = 549e-12

    # preset: source resistance of the ladder tap and its transmission gate (ohm)
    preset_r_ohm: float = 28e3

    def __post_init__(self):
        if self.dac_tau_s:
            self.tau_fine = self.dac_tau_s

    def check_fine_path(self):
        """Raise ValueError unless the fine filter, jump and drift fields are usable."""
        for name in ("tau_fine", "tau_fine_fast", "fine_step_worst"):
            number = getattr(self, name)
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) \
                    or number <= 0:
                raise ValueError(f"LoopParams.{name} must be a positive number, not {number!r}")
        if self.tau_fine_fast >= self.tau_fine:
            raise ValueError(f"tau_fine_fast {self.tau_fine_fast} s is not below tau_fine {self.tau_fine} s")
        if not isinstance(self.fine_jump_s, dict):
            raise ValueError(f"LoopParams.fine_jump_s must map 'a-b' to seconds, not {self.fine_jump_s!r}")
        for key, jump in self.fine_jump_s.items():
            codes = str(key).split("-")
            if len(codes) != 2 or not all(c.isdigit() for c in codes) or not isinstance(jump, (int, float)) \
                    or not math.isfinite(jump):
                raise ValueError(f"LoopParams.fine_jump_s entry {key!r}: {jump!r} is not 'a-b': seconds")
        bands = len(self.band_freq)
        for name in ("drift_cold", "drift_hot", "kvco_cold", "kvco_hot"):
            table = getattr(self, name)
            if not isinstance(table, (list, tuple)) or len(table) != bands \
                    or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in table):
                raise ValueError(f"LoopParams.{name} must hold one positive share for each of {bands} bands, "
                                 f"not {table!r}")

    def vc_of_share(self, share):
        return share * self.vdd

    def temperature_share(self, cold, hot, band, temp):
        """A band's share at temp from its shares at -40 and 125 C, linear on each side of the corner's temperature."""
        if temp is None or temp == self.temp:
            return 1.0
        if temp < self.temp:
            return 1 + (self.temp - temp) / (self.temp + 40.0) * (cold[band] - 1)
        share = (temp - self.temp) / (125.0 - self.temp) if self.temp < 125 else 0.0
        return 1 + share * (hot[band] - 1)

    def kvco_share(self, band, temp=None):
        """A band's gain at temp as a share of that at the corner's temperature."""
        return self.temperature_share(self.kvco_cold, self.kvco_hot, band, temp)

    def frequency(self, band, fine, vc, temp=None):
        """Array frequency at a band, fine code and control voltage, at temp (default the corner's).

        Away from the corner's temperature the frequency at the middle tap moves
        by the drift share and the slope about it by the Kvco share.
        """
        rel = self.fine_rel[band][fine]
        f = np.interp(vc, self.vc_grid, self.band_freq[band]) * rel
        if temp is None or temp == self.temp:
            return float(f)
        middle = np.interp(self.vc_of_share(self.window_shares[2]), self.vc_grid, self.band_freq[band]) * rel
        drift = self.temperature_share(self.drift_cold, self.drift_hot, band, temp)
        return float(drift * middle + self.kvco_share(band, temp) * (f - middle))

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def from_json(cls, path, complete=False):
        """LoopParams from a JSON file; complete=True raises ValueError for any field the file lacks."""
        data = json.loads(Path(path).read_text())
        if complete:
            missing = [f.name for f in fields(cls) if f.name not in data]
            if missing:
                raise ValueError(f"{path} lacks LoopParams fields {', '.join(missing)}")
        data["ratios"] = tuple(data["ratios"])
        data["window_shares"] = tuple(data["window_shares"])
        data["fine_jump_s"] = {str(k): v for k, v in data["fine_jump_s"].items()}
        return cls(**data)
