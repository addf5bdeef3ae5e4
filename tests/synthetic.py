"""Synthetic bench waveforms with known answers."""

import numpy as np

from clamp.post import COLUMNS, OTA_COLUMNS

LINE = 63.5e-6
STEP = 10e-9
SUPPLY = 3.3


def edge(t, start, duration):
    """0 before start, 1 after start + duration, linear between."""
    return np.clip((t - start) / duration, 0.0, 1.0)


def sync_component(t, leads, amplitude=0.3):
    """Sync pulses whose leading-edge 50% points are leads, 4.0 us wide at 50%, 200 ns edges."""
    v = np.zeros_like(t)
    for lead in leads:
        v -= amplitude * (edge(t, lead - 100e-9, 200e-9) - edge(t, lead + 3.9e-6, 200e-9))
    return v


def logic(t, intervals, high=SUPPLY, rise=2e-9):
    v = np.zeros_like(t)
    for start, end in intervals:
        v += high * (edge(t, start - rise / 2, rise) - edge(t, end - rise / 2, rise))
    return v


def autozero_after(keys, delay=10e-6, length=6e-6):
    """Auto-zero input phases that follow each key as key_timing gives them."""
    return [(start + delay, start + delay + length) for start, _ in keys]


def tip_autozero(lead, length=1.5e-6):
    """The input phase of a tip run that auto-zeroes first and ends 0.2 us before the lead."""
    return [(lead - 0.2e-6 - length, lead - 0.2e-6)]


def table(duration, leads, flat=(), keys=(), csync=None, gain=0.86, tip=-0.5, cm_tip=1.1,
          target=(0.85, 1.35), vcm=1.1, current=80e-6, step=None, droop=0.0, az=None, ota=None):
    """Columns of a locked channel: D sits at tip during each sync and follows the source with gain.

    flat: (start, end, level) pulses of luma above blanking, in absolute time. step: (time, volts)
    on the source, which the pair follows as a clamp that never keys again would. droop: V/s on D.
    az: auto-zero input phase intervals, by default those that follow each key. ota: the OTA's
    differential output as a function of time, by default the target.
    """
    t = np.arange(0.0, duration, STEP)
    sync = sync_component(t, leads)
    luma = np.zeros_like(t)
    for start, end, level in flat:
        luma += level * (edge(t, start - 100e-9, 200e-9) - edge(t, end - 100e-9, 200e-9))
    source = 0.6 + sync + luma
    if step:
        source += step[1] * edge(t, step[0], 200e-9)

    # the pair follows the source above the sync tip
    above_tip = source - (0.6 - 0.3)
    d = tip + gain * above_tip + droop * t
    outp_swing = gain * above_tip + droop * t
    outp = cm_tip + tip / 2 + outp_swing
    outn = outp - d

    if csync is None:
        csync = [(lead, lead + 4.0e-6) for lead in leads]
    inputs = autozero_after(keys) if az is None else az
    ota_d = np.full_like(t, target[0] - target[1]) if ota is None else ota(t)
    columns = {
        "time": t,
        "v(sync)": sync,
        "v(cvbs_o)": source,
        "v(outp)": outp,
        "v(outn)": outn,
        "v(xdut.key)": logic(t, keys),
        "v(csync)": SUPPLY - logic(t, csync),
        "v(vdd)": np.full_like(t, SUPPLY),
        "i(vsupply)": np.full_like(t, -current),
        "v(vtp_o)": np.full_like(t, target[0]),
        "v(vtn_o)": np.full_like(t, target[1]),
        "v(vcm_o)": np.full_like(t, vcm),
        "v(xdut.azi)": logic(t, inputs),
        "v(xdut.xcore.oap)": vcm + ota_d / 2,
        "v(xdut.xcore.oan)": vcm - ota_d / 2,
    }
    return columns


def write(path, columns):
    names = ["time", *COLUMNS, *OTA_COLUMNS]
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in data:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
