import numpy as np
import pytest

from clamp import post
from clamp.measure import MeasurementError
from tests import synthetic

LEAD = 2e-6
PAL = 64e-6


def leads(count, line=PAL):
    return [LEAD + n * line for n in range(count)]


def keys_for(lead_list):
    return [(lead + 0.15e-6, lead + 1.55e-6) for lead in lead_list]


def staircase(lead_list):
    return [(lead + 51e-6, lead + 61.2e-6, 0.7) for lead in lead_list]


def run(tmp_path, bench, columns, name=None):
    synthetic.write(tmp_path / f"{name or bench}.txt", columns)
    return post.figures(bench, tmp_path)


def test_pal_locked_with_csync_edges(tmp_path):
    syncs = leads(4)
    columns = synthetic.table(4 * PAL + 1.5e-6, syncs, flat=staircase(syncs), keys=keys_for(syncs),
                              csync=[(lead + 100e-9, lead + 4.05e-6) for lead in syncs])
    figures = run(tmp_path, "pal", columns)
    assert figures["line_errors"] == 0
    assert figures["csync_lead_ns"] == pytest.approx(100.0, abs=2)
    assert figures["csync_trail_ns"] == pytest.approx(50.0, abs=2)
    assert figures["worst_tip_error_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("order", [(250e-9, -280e-9), (-280e-9, 250e-9)])
def test_worst_trailing_edge_in_either_order(tmp_path, order):
    syncs = leads(4)
    trails = [50e-9, order[0], order[1], 0.0]
    csync = [(lead + 100e-9, lead + 4.0e-6 + trail) for lead, trail in zip(syncs, trails)]
    columns = synthetic.table(4 * PAL + 1.5e-6, syncs, flat=staircase(syncs), keys=keys_for(syncs), csync=csync)
    figures = run(tmp_path, "sync80", columns)
    assert figures["csync_trail_ns"] == pytest.approx(-280.0, abs=2)
    assert figures["line_errors"] == 0


def test_trailing_edge_past_the_rule_is_a_line_error(tmp_path):
    syncs = leads(4)
    csync = [(lead + 100e-9, lead + 4.0e-6 - (350e-9 if n == 2 else 0)) for n, lead in enumerate(syncs)]
    columns = synthetic.table(4 * PAL + 1.5e-6, syncs, flat=staircase(syncs), keys=keys_for(syncs), csync=csync)
    figures = run(tmp_path, "sync80", columns)
    assert figures["line_errors"] == 1
    assert figures["csync_errors"] == 1
    assert figures["csync_trail_ns"] == pytest.approx(-350.0, abs=2)


def test_ntsc_tip_off_target_on_its_own_porch(tmp_path):
    line = 63.556e-6
    syncs = leads(4, line)
    columns = synthetic.table(4 * line + 1.5e-6, syncs, flat=staircase(syncs), keys=keys_for(syncs), tip=-0.52)
    figures = run(tmp_path, "ntsc", columns)
    assert figures["tip_errors"] == 3
    assert figures["line_errors"] == 3
    assert figures["worst_tip_error_mv"] == pytest.approx(-20.0, abs=0.01)


def test_bars_count_a_key_on_the_back_porch(tmp_path):
    syncs = leads(4)
    white = [(lead + 10.5e-6, lead + 17e-6, 0.7) for lead in syncs]
    porch_key = (syncs[2] + 6e-6, syncs[2] + 7.4e-6)
    columns = synthetic.table(4 * PAL + 1.5e-6, syncs, flat=white, keys=keys_for(syncs) + [porch_key])
    figures = run(tmp_path, "bars_pal", columns)
    assert figures["key_errors"] == 1
    assert figures["line_errors"] == 1


def vertical_columns(pulses, keys, csync):
    """A run whose syncs are (leading edge, width at 50%) pairs."""
    columns = synthetic.table(pulses[-1][0] + 40e-6, [], keys=keys, csync=csync)
    t = columns["time"]
    sync = np.zeros_like(t)
    for lead, width in pulses:
        sync -= 0.3 * (synthetic.edge(t, lead - 100e-9, 200e-9) - synthetic.edge(t, lead + width - 100e-9, 200e-9))
    columns["v(sync)"] = sync
    columns["v(cvbs_o)"] = 0.6 + sync
    return columns


PULSES = [(LEAD, 4.7e-6), (LEAD + 32e-6, 2.35e-6), (LEAD + 64e-6, 27.3e-6), (LEAD + 96e-6, 27.3e-6),
          (LEAD + 128e-6, 2.35e-6), (LEAD + 192e-6, 4.7e-6)]


def test_vertical_interval_locked(tmp_path):
    keys = keys_for([lead for lead, _ in PULSES])
    csync = [(lead + 100e-9, lead + width + 100e-9) for lead, width in PULSES]
    figures = run(tmp_path, "vertical", vertical_columns(PULSES, keys, csync))
    gap = figures.pop("az_gap_us")
    assert figures == pytest.approx({"key_errors": 0, "csync_errors": 0, "syncs": 6,
                                     "csync_lead_ns": 100.0, "csync_trail_ns": 100.0,
                                     "az_phases": 6, "az_overlaps": 0}, abs=2)
    # each phase starts 10 us after its key and lasts 6 us, so the half-line spacing of the
    # equalizing pulses leaves 32 - 16 us before the next key
    assert gap == pytest.approx(16.0, abs=0.01)


def test_vertical_interval_faults(tmp_path):
    # no key in the first broad pulse, and CSYNC ends on the leading edge of the last equalizing pulse
    keys = keys_for([lead for lead, _ in PULSES[:2] + PULSES[3:]])
    csync = [(lead + 100e-9, lead + width + 100e-9) for lead, width in PULSES]
    csync[4] = (PULSES[4][0] + 100e-9, PULSES[4][0] + 1.0e-6)
    figures = run(tmp_path, "vertical", vertical_columns(PULSES, keys, csync))
    assert figures["key_errors"] == 1
    assert figures["csync_errors"] == 1


def reference_run(tmp_path, name, tip):
    columns = synthetic.table(25e-6, [LEAD], flat=[(LEAD + 10.5e-6, LEAD + 22e-6, 0.5)],
                              keys=keys_for([LEAD]), tip=tip, cm_tip=1.105)
    synthetic.write(tmp_path / f"{name}.txt", columns)


@pytest.mark.parametrize("loose, stiff", [(-0.497, -0.4973), (-0.4973, -0.497)])
def test_reference_move_by_sign(tmp_path, loose, stiff):
    reference_run(tmp_path, "references", loose)
    reference_run(tmp_path, "references_stiff", stiff)
    figures = post.figures("references", tmp_path)
    assert figures["error_mv"] == pytest.approx((loose + 0.5) * 1e3, abs=0.01)
    assert figures["reference_move_mv"] == pytest.approx((stiff - loose) * 1e3, abs=0.01)
    assert figures["cm_error_stiff_mv"] == pytest.approx(5.0, abs=0.01)


def test_missing_or_garbled_robustness_runs_fail(tmp_path):
    reference_run(tmp_path, "references", -0.497)
    assert post.main(["references", str(tmp_path)]) == 1
    (tmp_path / "references_stiff.txt").write_text("time v(sync)\n0 0\n1e-9 x\n")
    assert post.main(["references", str(tmp_path)]) == 1
    assert post.main(["vertical", str(tmp_path)]) == 1
    (tmp_path / "pal.txt").write_text("garbled\n")
    assert post.main(["pal", str(tmp_path)]) == 1


@pytest.mark.parametrize("offsets", [(5e-3, -8e-3), (-8e-3, 5e-3)])
def test_worst_held_tip_in_either_order(tmp_path, offsets):
    syncs = leads(4)
    columns = synthetic.table(4 * PAL + 1.5e-6, syncs, flat=staircase(syncs), keys=keys_for(syncs))
    t = columns["time"]
    for lead, offset in zip(syncs[1:3], offsets):
        columns["v(outp)"] = columns["v(outp)"] + offset * ((t > lead + 5e-6) & (t < lead + 62e-6))
    figures = run(tmp_path, "pal", columns)
    assert figures["worst_tip_error_mv"] == pytest.approx(-8.0, abs=0.01)
    assert figures["line_errors"] == 0


def test_vertical_auto_zero_over_a_key(tmp_path):
    # a phase that runs 20 us into the next equalizing pulse's key, and none at all
    keys = keys_for([lead for lead, _ in PULSES])
    csync = [(lead + 100e-9, lead + width + 100e-9) for lead, width in PULSES]
    inputs = synthetic.autozero_after(keys)
    inputs[0] = (inputs[0][0], keys[1][0] + 0.5e-6)
    columns = vertical_columns(PULSES, keys, csync)
    columns["v(xdut.azi)"] = synthetic.logic(columns["time"], inputs)
    figures = run(tmp_path, "vertical", columns)
    assert figures["az_overlaps"] == 1 and figures["az_phases"] == 6
    columns = vertical_columns(PULSES, keys, csync)
    columns["v(xdut.azi)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="no auto-zero"):
        run(tmp_path, "vertical", columns)
