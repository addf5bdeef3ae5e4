"""Figures of the whole-channel benches, from the waveforms that each deck writes.

Run as `python3 -m clamp.post BENCH [FOLDER]`. The folder defaults to $SIGNOFF_DIR, and the
deck writes BENCH.txt there with wrdata.
"""

import os
import sys

import numpy as np

from clamp import measure
from clamp.measure import MeasurementError

COLUMNS = ["v(sync)", "v(cvbs_o)", "v(outp)", "v(outn)", "v(xdut.key)", "v(csync)",
           "v(vdd)", "i(vsupply)", "v(vtp_o)", "v(vtn_o)", "v(vcm_o)", "v(xdut.azi)"]

# the OTA's outputs, which the tip bench also writes for their shift between auto-zero and key
OTA_COLUMNS = ["v(xdut.xcore.oap)", "v(xdut.xcore.oan)"]
EXTRA_COLUMNS = {"tip": OTA_COLUMNS}

# windows after each sync's leading-edge 50% point, in seconds
PORCH = (8.4e-6, 10.2e-6)
TIP = (1.0e-6, 3.5e-6)
FLAT = {
    "channel": (51.5e-6, 60.5e-6),
    "tip": (12e-6, 20e-6),
    "lockin": (30e-6, 58e-6),
    "recovery": (12e-6, 30e-6),
    "pal": (53e-6, 61e-6),
    "ntsc": (53e-6, 61e-6),
    "bars_pal": (12e-6, 16e-6),
    "bars_ntsc": (11e-6, 15e-6),
    "sync80": (52e-6, 60.5e-6),
    "references": (12e-6, 20e-6),
}

# the NTSC active line starts 9.4 us after the leading edge
OWN_PORCH = {"ntsc": (8.0e-6, 9.2e-6), "bars_ntsc": (8.0e-6, 9.2e-6)}

TIP_LIMIT = 15e-3
RECOVERY_STEP = 40e-6
DROOP_START = 5e-6
DROOP_HOLD = 60e-6
DROOP_AVERAGE = 0.5e-6


class Run:
    def __init__(self, table, porch=PORCH):
        self.table = table
        self.porch = porch
        self.t = table["time"]
        self.d = table["v(outp)"] - table["v(outn)"]
        self.cm = 0.5 * (table["v(outp)"] + table["v(outn)"])
        self.source = table["v(cvbs_o)"]
        self.current = -table["i(vsupply)"]
        self.target = np.mean(table["v(vtp_o)"] - table["v(vtn_o)"])
        self.target_cm = np.mean(table["v(vcm_o)"])
        self.syncs, judged_end = measure.sync_record(self.t, table["v(sync)"])
        if not self.syncs:
            raise MeasurementError("no complete sync in the run")

        supply = table["v(vdd)"]
        half = 0.5 * np.mean(supply[len(supply) // 2:])
        keys = measure.pulses(self.t, table["v(xdut.key)"], half)
        csync_low = measure.pulses(self.t, table["v(csync)"], half, low=True)
        self.keys = [key for key in keys if key.start < judged_end]
        self.csync_low = [pulse for pulse in csync_low if pulse.start < judged_end]
        self.azi = measure.pulses(self.t, table["v(xdut.azi)"], half)

    def shifted(self, index, window):
        lead = self.syncs[index].lead50
        return lead + window[0], lead + window[1]

    def held(self, index, flat):
        return measure.held_at_tip(self.t, self.d, self.cm, self.source, self.syncs[index],
                                   self.shifted(index, self.porch), self.shifted(index, flat),
                                   self.shifted(index, TIP))

    def measurable_lines(self, flat):
        return [i for i in range(len(self.syncs)) if self.syncs[i].lead50 + flat[1] <= self.t[-1]]


def report(label, faults):
    for kind, when in faults:
        print(f"# {label}: {kind} at {when * 1e6:.2f} us", file=sys.stderr)


def channel(run):
    lines = run.measurable_lines(FLAT["channel"])[1:]
    if not lines:
        raise MeasurementError("no measurable line after the first")
    tip_errors = [run.held(i, FLAT["channel"]).tip - run.target for i in lines]
    key = measure.key_faults(run.syncs, run.keys, 1)
    csync = measure.csync_faults(run.syncs, run.csync_low, 1)
    tips = [error for error in tip_errors if abs(error) > TIP_LIMIT]
    report("line error", key + csync)

    leads = [sync.lead50 for sync in run.syncs]
    full = [(a, b) for a, b in zip(leads, leads[1:])]
    if not full:
        raise MeasurementError("no full line for the supply current")

    delays = []
    for sync in run.syncs[1:]:
        falls = [p.start for p in run.csync_low if sync.lead50 - 300e-9 <= p.start <= sync.trail50]
        if falls:
            delays.append(falls[0] - sync.lead50)

    figures = {
        "line_errors": len(key) + len(csync) + len(tips),
        "idd_ua": measure.mean_current(run.t, run.current, *full[-1]) * 1e6,
        "worst_tip_error_mv": max(tip_errors, key=abs) * 1e3,
    } | autozero(run)
    if len(delays) == len(run.syncs) - 1:
        figures["sync_delay_ns"] = max(delays) * 1e9
    else:
        print("# sync_delay_ns not measured: a sync has no CSYNC pulse", file=sys.stderr)
    return figures


def tip(run):
    # a run whose operating point failed loses its preset and keys at random, so its held level
    # measures nothing
    faults = measure.key_faults(run.syncs, run.keys, 0)
    if faults:
        report("key fault", faults)
        raise MeasurementError("the tip run has no single clean key in its sync")
    held = run.held(0, FLAT["tip"])
    return {
        "error_mv": (held.tip - run.target) * 1e3,
        "cm_error_mv": (held.common_mode - run.target_cm) * 1e3,
        "coupling_gain": held.gain,
        "keys": len(run.keys),
        "az_shift_mv": autozero_shift(run) * 1e3,
    }


def autozero_shift(run):
    """Shift of the OTA's differential output from the end of the last auto-zero input phase
    before the key to 20 ns before the key closes."""
    key = run.keys[0].start
    before = [phase for phase in run.azi if phase.end < key]
    if not before:
        raise MeasurementError("no auto-zero phase ends before the key")
    output = run.table["v(xdut.xcore.oap)"] - run.table["v(xdut.xcore.oan)"]
    at = np.interp([before[-1].end, key - 20e-9], run.t, output)
    return at[1] - at[0]


def lockin(run):
    lines = run.measurable_lines(FLAT["lockin"])
    if len(lines) < 6:
        raise MeasurementError(f"{len(lines)} measurable lines, 6 expected")
    tips = [run.held(i, FLAT["lockin"]).tip for i in lines[2:]]
    settle, _ = measure.largest_distance(tips, tips[-1])
    faults = measure.key_faults(run.syncs, run.keys, 2)
    report("key fault", faults)
    return {
        "key_errors": len(faults),
        "settle_mv": settle * 1e3,
        "final_error_mv": (tips[-1] - run.target) * 1e3,
    }


def recovery(run):
    step = run.syncs[0].lead50 + RECOVERY_STEP
    after = [i for i, sync in enumerate(run.syncs) if sync.lead50 > step]
    if len(after) < 3:
        raise MeasurementError(f"{len(after)} syncs after the step, 3 needed")
    third = after[2]
    lines = [i for i in run.measurable_lines(FLAT["recovery"]) if i >= third]
    if not lines:
        raise MeasurementError("no measurable line from the third sync after the step")
    locked = run.held(0, FLAT["recovery"]).tip
    settle, _ = measure.largest_distance([run.held(i, FLAT["recovery"]).tip for i in lines], locked)
    faults = measure.key_faults(run.syncs, run.keys, third)
    report("key fault", faults)
    return {
        "settle_mv": settle * 1e3,
        "key_errors": len(faults),
        "locked_error_mv": (locked - run.target) * 1e3,
    }


def droop(run):
    if len(run.syncs) != 1:
        raise MeasurementError(f"{len(run.syncs)} syncs, one expected")
    start = run.syncs[0].lead50 + DROOP_START
    end = start + DROOP_HOLD
    half = 0.5 * DROOP_AVERAGE
    before = measure.window_mean(run.t, run.d, start - half, start + half)
    after = measure.window_mean(run.t, run.d, end - half, end + half)
    keys = [key for key in run.keys if key.end > start - half]
    if keys:
        raise MeasurementError(f"a key at {keys[0].start * 1e6:.2f} us falls in the hold")
    return {"droop_mv": abs(after - before) * 1e3}


def line_errors(run, flat):
    """Line errors after the first line of a run from near lock, by kind, with the worst held tip."""
    lines = run.measurable_lines(flat)[1:]
    if not lines:
        raise MeasurementError("no measurable line after the first")
    tip_errors = [run.held(i, flat).tip - run.target for i in lines]
    key = measure.key_faults(run.syncs, run.keys, 1)
    csync = measure.csync_faults(run.syncs, run.csync_low, 1)
    tips = [(error, run.syncs[i].lead50) for error, i in zip(tip_errors, lines) if abs(error) > TIP_LIMIT]
    report("key fault", key)
    report("CSYNC fault", csync)
    report("tip error", [(f"{error * 1e3:.2f} mV", when) for error, when in tips])
    figures = {
        "line_errors": len(key) + len(csync) + len(tips),
        "key_errors": len(key),
        "csync_errors": len(csync),
        "tip_errors": len(tips),
        "worst_tip_error_mv": max(tip_errors, key=abs) * 1e3,
    }
    return figures | csync_edges(run)


def autozero(run):
    """Auto-zero input phases that overlap a key, and the shortest time from one to the next key."""
    if not run.azi:
        raise MeasurementError("no auto-zero phase in the run")
    overlapping, gap = measure.autozero_clearance(run.azi, run.keys)
    report("auto-zero over a key", [("phase", phase.start) for phase in overlapping])
    figures = {"az_phases": len(run.azi), "az_overlaps": len(overlapping)}
    if np.isfinite(gap):
        figures["az_gap_us"] = gap * 1e6
    return figures


def csync_edges(run):
    """Worst CSYNC edge offsets from the input's 50% points, over the syncs after the first."""
    offsets = measure.csync_offsets(run.syncs, run.csync_low, 1)
    if not offsets:
        print("# CSYNC edges not measured: no sync after the first has one CSYNC pulse", file=sys.stderr)
        return {}
    _, lead = measure.largest_distance([lead for lead, _ in offsets], 0.0)
    _, trail = measure.largest_distance([trail for _, trail in offsets], 0.0)
    return {"csync_lead_ns": lead * 1e9, "csync_trail_ns": trail * 1e9}


def vertical(run):
    if len(run.syncs) < 2:
        raise MeasurementError(f"{len(run.syncs)} syncs, at least 2 expected")
    key = measure.key_faults(run.syncs, run.keys, 1)
    csync = measure.csync_faults(run.syncs, run.csync_low, 1)
    report("key fault", key)
    report("CSYNC fault", csync)
    figures = {"key_errors": len(key), "csync_errors": len(csync), "syncs": len(run.syncs)}
    return figures | csync_edges(run) | autozero(run)


def references(loose, stiff):
    """Held tip with the usual 1 kohm reference sources and with 1 ohm ones."""
    held = [run.held(0, FLAT["references"]) for run in (loose, stiff)]
    errors = [h.tip - run.target for h, run in zip(held, (loose, stiff))]
    cm_errors = [h.common_mode - run.target_cm for h, run in zip(held, (loose, stiff))]
    return {
        "error_mv": errors[0] * 1e3,
        "error_stiff_mv": errors[1] * 1e3,
        "reference_move_mv": (errors[1] - errors[0]) * 1e3,
        "cm_error_mv": cm_errors[0] * 1e3,
        "cm_error_stiff_mv": cm_errors[1] * 1e3,
    }


def standard(bench):
    return lambda run: line_errors(run, FLAT[bench])


BENCHES = {"channel": channel, "tip": tip, "lockin": lockin, "recovery": recovery, "droop": droop,
           "pal": standard("pal"), "ntsc": standard("ntsc"), "bars_pal": standard("bars_pal"),
           "bars_ntsc": standard("bars_ntsc"), "sync80": standard("sync80"), "vertical": vertical}

# the references deck runs twice and writes a table for each run
REFERENCE_RUNS = ("references", "references_stiff")
NAMES = (*BENCHES, "references")


def figures(bench, folder):
    if bench == "references":
        runs = [Run(measure.read_table(os.path.join(folder, f"{name}.txt"), COLUMNS)) for name in REFERENCE_RUNS]
        return references(*runs)
    table = measure.read_table(os.path.join(folder, f"{bench}.txt"), COLUMNS + EXTRA_COLUMNS.get(bench, []))
    return BENCHES[bench](Run(table, OWN_PORCH.get(bench, PORCH)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in NAMES:
        print(f"usage: python3 -m clamp.post {{{','.join(NAMES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        results = figures(argv[0], folder)
    except MeasurementError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
