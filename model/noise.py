"""Phase noise by source and the integrated jitter, from the noise benches' measurements.

Every figure here is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the ring's noise comes from its impulse
sensitivity (charge kicks in a noiseless transient) and from .noise of its devices
held at the cycle's bias points, and the rest from .noise of the blocks at their
bias. The jitter of a noiseless run is never random jitter.

Spectra are one-sided: a phase PSD S_phi in rad^2/Hz, whose single-sideband
phase noise is S_phi/2 (the dBc/Hz figure), and a control-voltage PSD in V^2/Hz.
"""
import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6
REPORT_OFFSETS_HZ = (100e3, 1e6)
KINDS = ("phase", "vc")


# ring: impulse sensitivity and device noise

def periodic_resample(phase, values, grid):
    """Values sampled at phases in [0, 1) resampled on GRID by periodic linear interpolation.

    VALUES may carry further axes after the phase axis (one row a phase).
    """
    phase = np.asarray(phase, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or values.shape[0] != phase.size:
        raise ValueError(f"{phase.size} phases against values of shape {values.shape}")
    if phase.size < 2:
        raise ValueError("need two or more phase samples")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("repeated phase samples")
    wrapped_phase = np.concatenate(([phase[-1] - 1.0], phase, [phase[0] + 1.0]))
    wrapped = np.concatenate((values[-1:], values, values[:1]), axis=0)
    grid = np.asarray(grid, dtype=float) % 1.0
    flat = wrapped.reshape(wrapped.shape[0], -1)
    out = np.stack([np.interp(grid, wrapped_phase, flat[:, c]) for c in range(flat.shape[1])], axis=-1)
    return out.reshape((grid.size,) + values.shape[1:])


def device_phase_psd(offset, isf, white, flicker):
    """Phase PSD (rad^2/Hz) of one noise current through a cycle, thermal and flicker parts.

    ISF is the sensitivity h(x) in rad/C on a uniform phase grid, WHITE and FLICKER
    the current's PSD (A^2/Hz) on the same grid, one row a phase and one column an
    offset. White noise reaches the phase through the mean of h^2 S (the ISF's rms
    for a stationary source) and flicker through the square of the mean of
    h sqrt(S), because only the ISF's mean turns low-frequency noise into phase.
    """
    offset = np.asarray(offset, dtype=float)
    isf = np.asarray(isf, dtype=float)[:, None]
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    for name, array in (("white", white), ("flicker", flicker)):
        if array.shape != (isf.shape[0], offset.size):
            raise ValueError(f"{name} noise has shape {array.shape}, expected {(isf.shape[0], offset.size)}")
        if np.any(array < 0):
            raise ValueError(f"negative {name} noise")
    omega2 = (2 * np.pi * offset) ** 2
    thermal = np.mean(isf ** 2 * white, axis=0) / omega2
    coherent = np.mean(isf * np.sqrt(flicker), axis=0) ** 2 / omega2
    return thermal, coherent


def ring_phase_psd(offset, isf_by_node, devices, grid_points=256):
    """Free-running phase PSD of one ring from its nodes' ISFs and its devices' noise.

    ISF_BY_NODE maps a node to (phases, h in rad/C); supplies and nodes that are not
    listed count as fixed (h = 0). DEVICES maps a device to a dict with its drain and
    source nodes, the phases of its bias points and its total and flicker drain
    noise (A^2/Hz, one row a phase, one column an offset). A device's noise current
    flows from drain to source, so it moves the phase by (h_drain - h_source) q.
    Returns the thermal and flicker PSDs and each device's total.
    """
    grid = np.arange(grid_points) / grid_points
    isf = {node: periodic_resample(phases, h, grid) for node, (phases, h) in isf_by_node.items()}
    zero = np.zeros(grid_points)
    thermal = np.zeros(len(offset))
    flicker = np.zeros(len(offset))
    by_device = {}
    for name, device in devices.items():
        h = isf.get(device["drain"], zero) - isf.get(device["source"], zero)
        total = periodic_resample(device["phase"], device["total"], grid)
        flick = periodic_resample(device["phase"], device["flicker"], grid)
        white = np.clip(total - flick, 0.0, None)
        part_thermal, part_flicker = device_phase_psd(offset, h, white, np.clip(flick, 0.0, None))
        thermal += part_thermal
        flicker += part_flicker
        by_device[name] = part_thermal + part_flicker
    return thermal, flicker, by_device


# pump: noise gated by the switches' on-time

def gated_psd(offset, source_freq, source_psd, duty, f_ref, harmonics=None):
    """PSD of a noise current that flows only for DUTY of each reference period.

    The stationary PSD folds through the Fourier coefficients of the gate,
    c_k = duty sinc(k duty): white noise keeps DUTY times its density and noise
    slower than the reference keeps DUTY squared. SOURCE_PSD is one-sided on
    SOURCE_FREQ and is held at its end values beyond them.
    """
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty} is not in (0, 1]")
    harmonics = int(np.ceil(8 / duty)) if harmonics is None else harmonics
    source_freq = np.asarray(source_freq, dtype=float)
    log_psd = np.log(np.clip(np.asarray(source_psd, dtype=float), 1e-300, None))
    offset = np.asarray(offset, dtype=float)
    k = np.arange(-harmonics, harmonics + 1)
    weight = (duty * np.sinc(k * duty)) ** 2
    folded = np.abs(offset[None, :] - k[:, None] * f_ref)
    folded = np.clip(folded, source_freq[0], source_freq[-1])
    values = np.exp(np.interp(np.log(folded), np.log(source_freq), log_psd))
    return np.sum(weight[:, None] * values, axis=0)


# conversions and integration

def frequency_to_phase(offset, psd_omega):
    """Phase PSD from a PSD of angular frequency (rad^2/s^2/Hz)."""
    return np.asarray(psd_omega, dtype=float) / (2 * np.pi * np.asarray(offset, dtype=float)) ** 2


def dbc(psd_phi):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(psd_phi, dtype=float) / 2)


def integrate(offset, psd, low, high):
    """Integral of PSD over [LOW, HIGH], exact for a power law between grid points."""
    f = np.asarray(offset, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.shape != s.shape or f.ndim != 1:
        raise ValueError("offset and psd differ in shape")
    if np.any(np.diff(f) <= 0):
        raise ValueError("offsets are not increasing")
    if not f[0] <= low < high <= f[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside the grid {f[0]:g} to {f[-1]:g} Hz")
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise ValueError("psd must be positive and finite")
    logf, logs = np.log(f), np.log(s)
    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    values = np.exp(np.interp(np.log(points), logf, logs))
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(offset, psd_phi, f_osc, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """rms jitter (s) of a carrier at F_OSC from its one-sided phase PSD over [LOW, HIGH]."""
    return float(np.sqrt(integrate(offset, psd_phi, low, high)) / (2 * np.pi * f_osc))


# sources and the closed loop

@dataclass
class NoiseSpectra:
    """Open-loop noise of every source at one corner, on one offset grid.

    Each source is (kind, psd): kind "phase" is the output's phase PSD with the
    loop open (rad^2/Hz), kind "vc" a noise voltage on vc with the pump's output
    open (V^2/Hz), which reaches the output through vc_to_phase (rad/V).
    """
    corner: str
    offset_hz: np.ndarray
    f_osc: float
    sources: dict
    vc_to_phase: np.ndarray = None
    info: dict = field(default_factory=dict)

    def __post_init__(self):
        self.offset_hz = np.asarray(self.offset_hz, dtype=float)
        for name, (kind, psd) in self.sources.items():
            if kind not in KINDS:
                raise ValueError(f"source {name}: unknown kind {kind!r}")
            if np.shape(psd) != self.offset_hz.shape:
                raise ValueError(f"source {name}: {np.shape(psd)} values on {self.offset_hz.size} offsets")
        if self.vc_to_phase is not None:
            self.vc_to_phase = np.asarray(self.vc_to_phase, dtype=complex)
            if self.vc_to_phase.shape != self.offset_hz.shape:
                raise ValueError("vc_to_phase is not on the offset grid")

    def to_json(self, path):
        data = {
            "corner": self.corner, "offset_hz": self.offset_hz.tolist(), "f_osc": self.f_osc,
            "sources": {name: [kind, np.asarray(psd).tolist()] for name, (kind, psd) in self.sources.items()},
            "vc_to_phase": None if self.vc_to_phase is None
            else [self.vc_to_phase.real.tolist(), self.vc_to_phase.imag.tolist()],
            "info": self.info,
        }
        Path(path).write_text(json.dumps(data, indent=1))

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        vc = data["vc_to_phase"]
        return cls(data["corner"], np.array(data["offset_hz"]), data["f_osc"],
                   {name: (kind, np.array(psd)) for name, (kind, psd) in data["sources"].items()},
                   None if vc is None else np.array(vc[0]) + 1j * np.array(vc[1]), data.get("info", {}))


def _vc_path(spectra, vc_to_phase):
    path = spectra.vc_to_phase if vc_to_phase is None else np.asarray(vc_to_phase, dtype=complex)
    if path is None:
        raise ValueError("a vc source needs vc_to_phase")
    if path.shape != spectra.offset_hz.shape:
        raise ValueError("vc_to_phase is not on the offset grid")
    return np.abs(path) ** 2


def open_loop(spectra, vc_to_phase=None):
    """Open-loop phase PSD (rad^2/Hz) of each source at the output."""
    result = {}
    for name, (kind, psd) in spectra.sources.items():
        psd = np.asarray(psd, dtype=float)
        result[name] = psd if kind == "phase" else psd * _vc_path(spectra, vc_to_phase)
    return result


def open_loop_dbc(spectra, vc_to_phase=None):
    """Open-loop phase noise of each source in dBc/Hz against spectra.offset_hz."""
    return {name: dbc(psd) for name, psd in open_loop(spectra, vc_to_phase).items()}


def closed_loop(spectra, loop_gain, vc_to_phase=None):
    """Closed-loop phase PSD of each source and their total.

    LOOP_GAIN is the loop's open-loop gain G on the offset grid (complex). Every
    source enters after the pump's output, so it reaches the output through the
    error function 1 / (1 + G); a vc source first goes through vc_to_phase.
    """
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != spectra.offset_hz.shape:
        raise ValueError("loop gain is not on the offset grid")
    error = np.abs(1 / (1 + loop_gain)) ** 2
    result = {name: psd * error for name, psd in open_loop(spectra, vc_to_phase).items()}
    result["total"] = np.sum(list(result.values()), axis=0)
    return result


def report(spectra, loop_gain, vc_to_phase=None, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """Closed-loop phase noise by source, its rms jitter (s) over [LOW, HIGH] and the total's."""
    closed = closed_loop(spectra, loop_gain, vc_to_phase)
    offset = spectra.offset_hz
    jitter = {name: rms_jitter(offset, psd, spectra.f_osc, low, high) for name, psd in closed.items()}
    at = {name: {f"{f:g}": float(dbc(np.exp(np.interp(np.log(f), np.log(offset), np.log(psd)))))
                 for f in REPORT_OFFSETS_HZ} for name, psd in closed.items()}
    return {"closed": closed, "jitter_s": jitter, "dbc_at": at}
