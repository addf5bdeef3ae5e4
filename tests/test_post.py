import pytest

from clamp import post
from tests import synthetic

LINE = synthetic.LINE
LEAD = 2e-6


def leads(count):
    return [LEAD + n * LINE for n in range(count)]


def keys_for(lead_list):
    return [(lead + 0.15e-6, lead + 1.55e-6) for lead in lead_list]


def run(tmp_path, bench, columns):
    synthetic.write(tmp_path / f"{bench}.txt", columns)
    return post.figures(bench, tmp_path)


def staircase(lead_list, level=0.7):
    return [(lead + 51e-6, lead + 61.2e-6, level) for lead in lead_list]


def test_tip_against_the_open_circuit_target(tmp_path):
    columns = synthetic.table(25e-6, [LEAD], flat=[(LEAD + 10.5e-6, LEAD + 22e-6, 0.5)],
                              keys=keys_for([LEAD]), tip=-0.497, cm_tip=1.112, az=synthetic.tip_autozero(LEAD))
    figures = run(tmp_path, "tip", columns)
    assert figures["error_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(12.0, abs=0.01)

    # a target source of -0.49 V open circuit moves the error, whatever the pins show
    columns = synthetic.table(25e-6, [LEAD], flat=[(LEAD + 10.5e-6, LEAD + 22e-6, 0.5)],
                              keys=keys_for([LEAD]), tip=-0.497, target=(0.85, 1.34), vcm=1.124,
                              az=synthetic.tip_autozero(LEAD))
    figures = run(tmp_path, "tip", columns)
    assert figures["error_mv"] == pytest.approx(-7.0, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(-24.0, abs=0.01)


@pytest.mark.parametrize("keys", [[], [(LEAD + 0.15e-6, LEAD + 0.6e-6), (LEAD + 0.9e-6, LEAD + 1.5e-6)],
                                  [(LEAD + 0.15e-6, LEAD + 4.2e-6)]])
def test_tip_without_one_clean_key_fails(tmp_path, keys):
    columns = synthetic.table(25e-6, [LEAD], flat=[(LEAD + 10.5e-6, LEAD + 22e-6, 0.5)], keys=keys)
    with pytest.raises(post.MeasurementError, match="single clean key"):
        run(tmp_path, "tip", columns)


def test_channel_locked(tmp_path):
    syncs = leads(4)
    columns = synthetic.table(4 * LINE + 3e-6, syncs, flat=staircase(syncs), keys=keys_for(syncs),
                              csync=[(lead + 100e-9, lead + 4.05e-6) for lead in syncs])
    figures = run(tmp_path, "channel", columns)
    assert figures["line_errors"] == 0
    assert figures["idd_ua"] == pytest.approx(80.0)
    assert figures["sync_delay_ns"] == pytest.approx(100.0, abs=2)


def test_channel_cut_inside_a_sync(tmp_path):
    # the run ends 2 us into a fifth sync, whose key and CSYNC have begun
    syncs = leads(5)
    cut = syncs[4] + 2e-6
    columns = synthetic.table(cut, syncs, flat=staircase(syncs[:4]), keys=keys_for(syncs),
                              csync=[(lead + 100e-9, lead + 4.05e-6) for lead in syncs])
    assert run(tmp_path, "channel", columns)["line_errors"] == 0

    # a key on the front porch before the cut sync is still a fault
    porch = (syncs[4] - 1.5e-6, syncs[4] - 1.0e-6)
    columns = synthetic.table(cut, syncs, flat=staircase(syncs[:4]), keys=keys_for(syncs) + [porch],
                              csync=[(lead + 100e-9, lead + 4.05e-6) for lead in syncs])
    assert run(tmp_path, "channel", columns)["line_errors"] == 1


def test_channel_counts_errors_after_the_first_line(tmp_path):
    syncs = leads(4)
    # no key in the first and third lines, CSYNC 500 ns late in the fourth
    csync = [(lead + 100e-9, lead + 4.05e-6) for lead in syncs[:3]] + [(syncs[3] + 500e-9, syncs[3] + 4.05e-6)]
    columns = synthetic.table(4 * LINE + 3e-6, syncs, flat=staircase(syncs),
                              keys=keys_for([syncs[1], syncs[3]]), csync=csync)
    figures = run(tmp_path, "channel", columns)
    assert figures["line_errors"] == 2
    assert figures["sync_delay_ns"] == pytest.approx(500.0, abs=2)


def test_channel_tip_off_target(tmp_path):
    syncs = leads(4)
    columns = synthetic.table(4 * LINE + 3e-6, syncs, flat=staircase(syncs), keys=keys_for(syncs), tip=-0.52)
    figures = run(tmp_path, "channel", columns)
    assert figures["line_errors"] == 3
    assert figures["worst_tip_error_mv"] == pytest.approx(-20.0, abs=0.01)


def test_lockin_settled(tmp_path):
    syncs = leads(6)
    white = [(lead + 10.5e-6, lead + 61.2e-6, 0.7) for lead in syncs]
    columns = synthetic.table(6 * LINE + 2e-6, syncs, flat=white, keys=keys_for(syncs))
    figures = run(tmp_path, "lockin", columns)
    assert figures["key_errors"] == 0
    assert figures["settle_mv"] == pytest.approx(0.0, abs=0.01)


def test_recovery_that_never_keys_again_fails(tmp_path):
    syncs = leads(5)
    grey = [(lead + 10.5e-6, lead + 61.2e-6, 0.5) for lead in syncs]
    columns = synthetic.table(5 * LINE + 2e-6, syncs, flat=grey, keys=keys_for(syncs[:1]),
                              step=(LEAD + 40e-6, 0.5))
    figures = run(tmp_path, "recovery", columns)
    assert figures["settle_mv"] == pytest.approx(430.0, abs=0.5)
    assert figures["key_errors"] == 2


def test_recovery_locked(tmp_path):
    syncs = leads(5)
    grey = [(lead + 10.5e-6, lead + 61.2e-6, 0.5) for lead in syncs]
    columns = synthetic.table(5 * LINE + 2e-6, syncs, flat=grey, keys=keys_for(syncs))
    figures = run(tmp_path, "recovery", columns)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["key_errors"] == 0


@pytest.mark.parametrize("rate", [2e-3 / 60e-6, -3e-3 / 60e-6])
def test_droop_either_sign(tmp_path, rate):
    columns = synthetic.table(70e-6, [LEAD], keys=keys_for([LEAD]), droop=rate)
    figures = run(tmp_path, "droop", columns)
    assert figures["droop_mv"] == pytest.approx(abs(rate) * 60e-6 * 1e3, rel=1e-3)


def test_missing_or_garbled_run_fails(tmp_path, capsys):
    assert post.main(["tip", str(tmp_path)]) == 1
    (tmp_path / "tip.txt").write_text("time v(sync)\n0 0\n")
    assert post.main(["tip", str(tmp_path)]) == 1
    assert post.main(["nobench", str(tmp_path)]) == 2
