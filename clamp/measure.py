"""Measurements on the waveforms of the clamp benches."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


@dataclass
class Sync:
    lead50: float
    trail10: float
    trail50: float


@dataclass
class Pulse:
    start: float
    end: float


def read_columns(path, allow_nan=False):
    """Header and rows of an ngspice wrdata file written with wr_vecnames. A value that is not a
    number fails, and so does a nan unless allow_nan, or an infinite value."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    header = lines[0].split()

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if np.any(np.isinf(data)) or (not allow_nan and np.any(np.isnan(data))):
        raise MeasurementError(f"{path}: a value is not finite")
    return header, data


def read_table(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, over its
    scale (time, the frequency of an ac run or the swept source of a dc run)."""
    header, data = read_columns(path)
    missing = [name for name in [scale, *names] if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(data[:, header.index(scale)]) < 0):
        raise MeasurementError(f"{path}: {scale} runs backwards")
    return {name: data[:, header.index(name)] for name in [scale, *names]}


FIGURE = re.compile(r"(\w+) = (\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def printed_figures(text, names):
    """The figures that a run printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match[1] in names:
            name, value = match.groups()
            if name in found:
                raise MeasurementError(f"{name} printed twice")
            if not NUMBER.fullmatch(value):
                raise MeasurementError(f"{name} is not a number: {value}")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)}")
    return found


def extracted_cells(folder):
    """Cells that a signoff run simulated from their extracted layouts, from its cells.spice."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no such file")
    return set(re.findall(r"(?m)^\* (\w+), extracted by Magic$", cells.read_text()))


def crossings(t, v, level, direction):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = v > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(t, v, level, low=False):
    """Intervals where v is above level (or below it, with low); one cut by the run's end ends there."""
    if low:
        v, level = -v, -level
    starts = list(crossings(t, v, level, "rise"))
    ends = list(crossings(t, v, level, "fall"))
    if v[0] > level:
        starts.insert(0, t[0])
    if v[-1] > level:
        ends.append(t[-1])
    return [Pulse(start, end) for start, end in zip(starts, ends)]


def sync_record(t, sync, margin=300e-9):
    """Sync pulses of the source's sync component, which is 0 at blanking and -amplitude at the tip.

    A sync cut by the run's end is left out, and so is what answers it: the second value is the
    time from which key and CSYNC pulses are not judged, margin before that sync's leading edge
    (infinite when no sync is cut).
    """
    amplitude = -np.min(sync)
    if amplitude <= 0:
        raise MeasurementError("the sync component never falls")
    leads = crossings(t, sync, -0.5 * amplitude, "fall")
    trail10 = crossings(t, sync, -0.9 * amplitude, "rise")
    trail50 = crossings(t, sync, -0.5 * amplitude, "rise")
    found = []
    for lead in leads:
        after10 = trail10[trail10 > lead]
        after50 = trail50[trail50 > lead]
        if not len(after50):
            return found, lead - margin
        found.append(Sync(lead, after10[0], after50[0]))
    return found, np.inf


def overlaps(pulse, start, end):
    return pulse.start < end and pulse.end > start


def key_faults(sync_list, keys, first):
    """Key faults of the syncs from index first on, and of the key pulses from that sync on.

    Each sync needs exactly one key pulse overlapping it, which starts after the leading
    edge's 50% point and ends before the trailing edge's 10% point. A key pulse that
    overlaps no sync is a fault too.
    """
    if first >= len(sync_list):
        raise MeasurementError(f"no sync from index {first} on")
    counted = sync_list[first:]
    faults = []
    for sync in counted:
        touching = [key for key in keys if overlaps(key, sync.lead50, sync.trail50)]
        inside = [key for key in touching if key.start >= sync.lead50 and key.end <= sync.trail10]
        if len(touching) != 1 or len(inside) != 1:
            faults.append(("sync", sync.lead50))
    for key in keys:
        if key.start < counted[0].lead50:
            continue
        if not any(overlaps(key, sync.lead50, sync.trail50) for sync in sync_list):
            faults.append(("stray key", key.start))
    return faults


def autozero_clearance(phases, keys):
    """Auto-zero phases that overlap a key pulse, and the shortest time from the end of a phase
    to the start of the next key (infinite when no key follows a phase)."""
    overlapping = [phase for phase in phases if any(overlaps(phase, key.start, key.end) for key in keys)]
    gaps = []
    for phase in phases:
        later = [key.start for key in keys if key.start >= phase.end]
        if later:
            gaps.append(min(later) - phase.end)
    return overlapping, min(gaps, default=np.inf)


def csync_faults(sync_list, csync_low, first, tolerance=300e-9):
    """CSYNC pulses missing, doubled, or more than tolerance off either input edge."""
    counted = sync_list[first:]
    faults = []
    for sync in counted:
        near = [p for p in csync_low if overlaps(p, sync.lead50 - tolerance, sync.trail50 + tolerance)]
        if len(near) != 1:
            faults.append(("csync count", sync.lead50))
        elif abs(near[0].start - sync.lead50) > tolerance or abs(near[0].end - sync.trail50) > tolerance:
            faults.append(("csync edge", sync.lead50))
    for pulse in csync_low:
        if pulse.start < counted[0].lead50 - tolerance:
            continue
        if not any(overlaps(pulse, s.lead50 - tolerance, s.trail50 + tolerance) for s in sync_list):
            faults.append(("stray csync", pulse.start))
    return faults


def csync_offsets(sync_list, csync_low, first, tolerance=300e-9):
    """(leading, trailing) offset of the CSYNC pulse from the input's 50% points, for each sync
    from index first on that has exactly one pulse near it. Positive is late."""
    if first >= len(sync_list):
        raise MeasurementError(f"no sync from index {first} on")
    offsets = []
    for sync in sync_list[first:]:
        near = [p for p in csync_low if overlaps(p, sync.lead50 - tolerance, sync.trail50 + tolerance)]
        if len(near) == 1:
            offsets.append((near[0].start - sync.lead50, near[0].end - sync.trail50))
    return offsets


def window_mean(t, v, start, end):
    """Time-weighted mean of v over [start, end]."""
    if not t[0] <= start < end <= t[-1]:
        raise MeasurementError(f"window {start:.3e} to {end:.3e} lies outside the run")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return np.trapezoid(values, times) / (end - start)


@dataclass
class Held:
    tip: float
    common_mode: float
    gain: float


def held_at_tip(t, d, cm, source, sync, porch, flat, tip_window):
    """Held differential level and common mode of one line, referred to the sync tip.

    Both flat windows and the tip window are (start, end) in absolute time. The coupling
    gain k comes from the porch and the flat level of the same line, and the tip level is
    the porch level less k times the source's own sync amplitude.
    """
    source_porch = window_mean(t, source, *porch)
    source_flat = window_mean(t, source, *flat)
    source_step = source_flat - source_porch
    if abs(source_step) < 0.1:
        raise MeasurementError("porch and flat level of the source are not 0.1 V apart")
    amplitude = source_porch - window_mean(t, source, *tip_window)
    if amplitude <= 0:
        raise MeasurementError("the source's sync tip is not below its porch")

    def at_tip(signal):
        porch_level = window_mean(t, signal, *porch)
        slope = (window_mean(t, signal, *flat) - porch_level) / source_step
        return porch_level - slope * amplitude, slope

    tip, gain = at_tip(d)
    common_mode, _ = at_tip(cm)
    return Held(tip, common_mode, gain)


def mean_current(t, current, start, end):
    return window_mean(t, current, start, end)


def largest_distance(values, reference):
    """Largest |value - reference|, with the value that gives it."""
    if not len(values):
        raise MeasurementError("no value to compare")
    distances = [abs(value - reference) for value in values]
    worst = int(np.argmax(distances))
    return distances[worst], values[worst]
