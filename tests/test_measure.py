import numpy as np
import pytest

from clamp import measure
from clamp.measure import MeasurementError, Pulse, Sync
from tests import synthetic

LEAD = 2e-6


def one_sync():
    return [Sync(lead50=LEAD, trail10=LEAD + 3.92e-6, trail50=LEAD + 4.0e-6)]


def test_crossings_by_direction():
    t = np.linspace(0, 1, 101)
    v = np.where(t < 0.5, t, 1 - t)
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([0.75])


def test_sync_edges():
    t = np.arange(0, 20e-6, 10e-9)
    found, judged_end = measure.sync_record(t, synthetic.sync_component(t, [LEAD, LEAD + 8e-6]))
    assert len(found) == 2
    assert judged_end == np.inf
    assert found[0].lead50 == pytest.approx(LEAD, abs=1e-9)
    assert found[0].trail50 == pytest.approx(LEAD + 4.0e-6, abs=1e-9)
    # 10% of the way up from the tip, 80 ns into the 200 ns trailing edge
    assert found[0].trail10 == pytest.approx(LEAD + 3.92e-6, abs=1e-9)


def test_sync_cut_by_the_run_is_dropped():
    t = np.arange(0, 4e-6, 10e-9)
    found, judged_end = measure.sync_record(t, synthetic.sync_component(t, [LEAD]))
    assert found == []
    assert judged_end == pytest.approx(LEAD - 300e-9, abs=1e-9)


def test_pulses_high_and_low():
    t = np.arange(0, 10e-6, 10e-9)
    v = synthetic.logic(t, [(2e-6, 3e-6)])
    high = measure.pulses(t, v, 1.65)
    assert len(high) == 1
    assert high[0].start == pytest.approx(2e-6, abs=1e-9)
    assert high[0].end == pytest.approx(3e-6, abs=1e-9)
    low = measure.pulses(t, 3.3 - v, 1.65, low=True)
    assert (low[0].start, low[0].end) == pytest.approx((high[0].start, high[0].end))


def test_correct_key_is_no_fault():
    keys = [Pulse(LEAD + 0.15e-6, LEAD + 1.55e-6)]
    assert measure.key_faults(one_sync(), keys, 0) == []


@pytest.mark.parametrize("keys", [
    [],
    [Pulse(LEAD + 0.15e-6, LEAD + 0.8e-6), Pulse(LEAD + 1.0e-6, LEAD + 1.5e-6)],
    [Pulse(LEAD - 0.05e-6, LEAD + 1.4e-6)],
    [Pulse(LEAD + 0.15e-6, LEAD + 3.95e-6)],
])
def test_missing_doubled_early_or_late_key(keys):
    assert len(measure.key_faults(one_sync(), keys, 0)) == 1


def test_key_outside_every_sync():
    keys = [Pulse(LEAD + 0.15e-6, LEAD + 1.55e-6), Pulse(LEAD + 20e-6, LEAD + 21e-6)]
    assert measure.key_faults(one_sync(), keys, 0) == [("stray key", LEAD + 20e-6)]


def test_key_faults_before_the_first_counted_sync_are_left_out():
    syncs = [Sync(LEAD + n * 64e-6, LEAD + n * 64e-6 + 3.92e-6, LEAD + n * 64e-6 + 4e-6) for n in range(3)]
    keys = [Pulse(LEAD + 20e-6, LEAD + 21e-6)] + [Pulse(s.lead50 + 0.2e-6, s.lead50 + 1.6e-6) for s in syncs[1:]]
    assert len(measure.key_faults(syncs, keys, 0)) == 2
    assert measure.key_faults(syncs, keys, 1) == []


def test_csync_edges():
    good = [Pulse(LEAD + 0.1e-6, LEAD + 4.1e-6)]
    late = [Pulse(LEAD + 0.4e-6, LEAD + 4.1e-6)]
    doubled = [Pulse(LEAD + 0.1e-6, LEAD + 1e-6), Pulse(LEAD + 2e-6, LEAD + 4.1e-6)]
    # a CSYNC that is high during sync is low everywhere else
    inverted = [Pulse(0, LEAD), Pulse(LEAD + 4.0e-6, LEAD + 60e-6)]
    assert measure.csync_faults(one_sync(), good, 0) == []
    assert len(measure.csync_faults(one_sync(), late, 0)) == 1
    assert len(measure.csync_faults(one_sync(), doubled, 0)) == 1
    assert len(measure.csync_faults(one_sync(), inverted, 0)) >= 1
    assert len(measure.csync_faults(one_sync(), [], 0)) == 1


def test_window_mean_weights_time():
    t = np.array([0.0, 1.0, 1.1, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.window_mean(t, v, 0.0, 3.0) == pytest.approx((0.05 + 1.9) / 3)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, v, 2.0, 4.0)


def held(gain, tip, cm_tip=1.1):
    columns = synthetic.table(30e-6, [LEAD], flat=[(LEAD + 10.5e-6, LEAD + 25e-6, 0.5)],
                              gain=gain, tip=tip, cm_tip=cm_tip)
    t = columns["time"]
    d = columns["v(outp)"] - columns["v(outn)"]
    cm = 0.5 * (columns["v(outp)"] + columns["v(outn)"])
    return measure.held_at_tip(t, d, cm, columns["v(cvbs_o)"], one_sync()[0],
                               (LEAD + 8.4e-6, LEAD + 10.2e-6), (LEAD + 12e-6, LEAD + 20e-6),
                               (LEAD + 1e-6, LEAD + 3.5e-6))


def test_held_tip_takes_the_gain_from_the_line():
    for gain in (0.86, 0.43):
        result = held(gain, -0.493, cm_tip=1.112)
        assert result.gain == pytest.approx(gain, rel=1e-4)
        assert result.tip == pytest.approx(-0.493, abs=1e-5)
        assert result.common_mode == pytest.approx(1.112, abs=1e-5)


def test_held_tip_needs_two_levels():
    columns = synthetic.table(30e-6, [LEAD])
    t = columns["time"]
    d = columns["v(outp)"] - columns["v(outn)"]
    with pytest.raises(MeasurementError):
        measure.held_at_tip(t, d, d, columns["v(cvbs_o)"], one_sync()[0],
                            (LEAD + 8.4e-6, LEAD + 10.2e-6), (LEAD + 12e-6, LEAD + 20e-6),
                            (LEAD + 1e-6, LEAD + 3.5e-6))


def test_largest_distance_in_either_order():
    assert measure.largest_distance([0.001, -0.004, 0.002], 0.0) == pytest.approx((0.004, -0.004))
    assert measure.largest_distance([0.002, -0.004, 0.001], 0.0) == pytest.approx((0.004, -0.004))
    assert measure.largest_distance([-0.004, 0.002, 0.001], 0.0) == pytest.approx((0.004, -0.004))
    with pytest.raises(MeasurementError):
        measure.largest_distance([], 0.0)


def test_read_table_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_table(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "short.txt"
    path.write_text("time v(a)\n0 1\n1e-9 1\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["v(b)"])
    path.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["v(a)"])
    path.write_text("time v(a)\n0 1\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["v(a)"])
    path.write_text("time v(a)\n0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["v(a)"])


def test_read_table_over_frequency(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency dm_db\n1 60\n10 40\n100 20\n")
    table = measure.read_table(path, ["dm_db"], scale="frequency")
    assert list(table["frequency"]) == [1, 10, 100] and list(table["dm_db"]) == [60, 40, 20]
    with pytest.raises(MeasurementError, match="no column time"):
        measure.read_table(path, ["dm_db"])
    path.write_text("frequency dm_db\n1 60\n100 40\n10 20\n")
    with pytest.raises(MeasurementError, match="frequency runs backwards"):
        measure.read_table(path, ["dm_db"], scale="frequency")

def test_csync_offsets_by_edge_and_sign():
    syncs = [Sync(LEAD + n * 64e-6, LEAD + n * 64e-6 + 3.92e-6, LEAD + n * 64e-6 + 4e-6) for n in range(3)]
    csync = [Pulse(s.lead50 + 0.1e-6, s.trail50 - 0.05e-6) for s in syncs]
    offsets = measure.csync_offsets(syncs, csync, 1)
    assert np.array(offsets) == pytest.approx(np.array([(0.1e-6, -0.05e-6)] * 2), abs=1e-12)


def test_csync_offsets_leave_out_missing_and_doubled_pulses():
    syncs = [Sync(LEAD + n * 64e-6, LEAD + n * 64e-6 + 3.92e-6, LEAD + n * 64e-6 + 4e-6) for n in range(3)]
    csync = [Pulse(syncs[1].lead50, syncs[1].lead50 + 1e-6), Pulse(syncs[1].lead50 + 2e-6, syncs[1].trail50),
             Pulse(syncs[2].lead50 + 0.2e-6, syncs[2].trail50 + 0.25e-6)]
    offsets = measure.csync_offsets(syncs, csync, 0)
    assert np.array(offsets) == pytest.approx(np.array([(0.2e-6, 0.25e-6)]), abs=1e-12)
    with pytest.raises(MeasurementError):
        measure.csync_offsets(syncs, csync, 3)


def test_autozero_clearance_in_either_order():
    keys = [measure.Pulse(2e-6, 3.4e-6), measure.Pulse(34e-6, 35.4e-6), measure.Pulse(66e-6, 67.4e-6)]
    phases = [measure.Pulse(12e-6, 18e-6), measure.Pulse(44e-6, 52e-6)]
    for order in (phases, phases[::-1]):
        overlapping, gap = measure.autozero_clearance(order, keys)
        assert overlapping == [] and gap == pytest.approx(14e-6)
    late = measure.Pulse(60e-6, 66.5e-6)
    overlapping, gap = measure.autozero_clearance(phases + [late], keys)
    assert overlapping == [late] and gap == pytest.approx(14e-6)
    assert measure.autozero_clearance([measure.Pulse(70e-6, 72e-6)], keys)[1] == float("inf")


def test_tip_shift_of_the_ota_output(tmp_path):
    from clamp import post
    from tests import synthetic
    lead = 12e-6
    inputs = synthetic.tip_autozero(lead)
    # the output sits 20 mV off the target while the phase samples, and returns after it
    def output(t):
        return -0.5 + 0.02 * ((t > inputs[0][0]) & (t < inputs[0][1] + 0.1e-6))
    columns = synthetic.table(35e-6, [lead], flat=[(lead + 10.5e-6, lead + 22e-6, 0.5)],
                              keys=[(lead + 0.15e-6, lead + 1.55e-6)], az=inputs, ota=output)
    synthetic.write(tmp_path / "tip.txt", columns)
    assert post.figures("tip", tmp_path)["az_shift_mv"] == pytest.approx(-20.0, abs=0.1)
    late = synthetic.table(35e-6, [lead], flat=[(lead + 10.5e-6, lead + 22e-6, 0.5)],
                           keys=[(lead + 0.15e-6, lead + 1.55e-6)], az=[(20e-6, 24e-6)])
    synthetic.write(tmp_path / "tip.txt", late)
    with pytest.raises(measure.MeasurementError, match="before the key"):
        post.figures("tip", tmp_path)
