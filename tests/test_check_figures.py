import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "check_figures.py"
spec = importlib.util.spec_from_file_location("check_figures", SCRIPT)
check_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_figures)

DECK = "* a block bench\n* expects: delay_ns idd_ua\n.include x.spice\n.end\n"


def run(tmp_path, deck, log):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "deck.log").write_text(log)
    return check_figures.main([str(tmp_path / "deck.sp"), str(tmp_path / "deck.log")])


def test_every_expected_figure_is_read():
    log = "Doing analysis\ndelay_ns = 184.98\nt_on                =  2.768999e-05\nidd_ua = 6.62407\n"
    values = check_figures.check(DECK, log)
    assert values == {"delay_ns": pytest.approx(184.98), "idd_ua": pytest.approx(6.62407)}


def test_meas_lines_with_trailing_fields():
    deck = "* expects: idd\n"
    values = check_figures.check(deck, "idd                 =  6.624074e-06 from=  8.0e-06 to=  1.0e-05\n")
    assert values["idd"] == pytest.approx(6.624074e-06)


def test_names_on_several_expects_lines():
    deck = "* expects: a\n* expects: b\n"
    assert check_figures.check(deck, "b = 2\na = 1\n") == {"a": 1.0, "b": 2.0}


@pytest.mark.parametrize("log, problem", [
    ("delay_ns = 184.98\n", "idd_ua missing"),
    ("delay_ns = 184.98\nidd_ua = $&idd_ua\n", "idd_ua is not a number"),
    ("delay_ns = 184.98\nidd_ua =\n", "idd_ua is not a number"),
    ("delay_ns = nan\nidd_ua = 6.6\n", "delay_ns is not a number"),
    ("", "delay_ns missing"),
])
def test_missing_or_garbled_figure_fails(log, problem):
    with pytest.raises(check_figures.CheckError, match=problem):
        check_figures.check(DECK, log)


def test_deck_without_expects_line_fails():
    with pytest.raises(check_figures.CheckError, match="expects"):
        check_figures.check("* old deck\n", "dm_pm_deg = 61.0\n")


def test_exit_status(tmp_path, capsys):
    assert run(tmp_path, DECK, "delay_ns = 184.98\nidd_ua = 6.62407\n") == 0
    assert "delay_ns = 184.98" in capsys.readouterr().out
    assert run(tmp_path, DECK, "delay_ns = 184.98\n") == 1
    assert check_figures.main([str(tmp_path / "none.sp"), str(tmp_path / "deck.log")]) == 1
    assert check_figures.main([]) == 2


def test_budgets_judged_in_either_order():
    from tools.closure import Check, Limit
    checks = {"deck": {"delay_ns": Check("ns", limits=[Limit("budget", high=60)]),
                       "idd_ua": Check("uA", limits=[Limit("budget", high=15)])}}
    for values in ({"delay_ns": 51.0, "idd_ua": 16.0}, {"idd_ua": 16.0, "delay_ns": 51.0}):
        found = check_figures.judge("deck", values, checks)
        assert [(name, met) for name, _, _, met in found] == [("delay_ns", True), ("idd_ua", False)]
    assert check_figures.judge("other", {"delay_ns": 99.0}, checks) == []
    with pytest.raises(check_figures.CheckError, match="budget"):
        check_figures.judge("deck", {"delay_ns": 51.0}, checks)


def test_missed_budget_fails_the_deck(tmp_path, capsys):
    deck = "* slicer\n* expects: delay_on_ns delay_off_ns slice_mv hysteresis_mv kick_mv idd_ua\n"
    log = "delay_on_ns = 51\ndelay_off_ns = 120\nslice_mv = 130\nhysteresis_mv = 20\nkick_mv = 0.1\nidd_ua = 14\n"
    (tmp_path / "slice_slicer.sp").write_text(deck)
    (tmp_path / "slice_slicer.log").write_text(log)
    assert check_figures.main([str(tmp_path / "slice_slicer.sp"), str(tmp_path / "slice_slicer.log")]) == 1
    assert "delay_off_ns 120: MISSED" in capsys.readouterr().out
