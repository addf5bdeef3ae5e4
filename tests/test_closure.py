import json

import pytest

from tools import closure
from tools.closure import Check, Limit, Result

LOG = """\
Doing analysis at TEMP = 125.000000
window1             =  1.413887e-06 targ=  6.416998e-06 trig=  5.003111e-06
watchdog_us_s       =  9.257244e-05 targ=  2.425767e-04 trig=  1.500042e-04
Error: measure  late  when(WHEN) : out of interval
 .meas tran late when v(key)=1.5 rise=9 failed!
window1             =  1.5e-06 targ=  6.416998e-06 trig=  5.003111e-06
slice_mv = -1.295068e+02
Stack = 0 bytes.
"""


def test_figures_take_the_last_value_and_leave_failed_measures_out():
    values, failed = closure.figures(LOG)
    assert values == {"window1": 1.5e-6, "watchdog_us_s": 9.257244e-05, "slice_mv": -129.5068}
    assert failed == ["late"]
    assert closure.errors(LOG) == []


def test_errors_void_a_run():
    assert closure.errors("Error on line 3\nError: no such vector cbad\n") != []
    assert closure.errors("Timestep too small; time = 1e-6\n") != []


def test_limit_bounds_and_text():
    both = Limit("row function", 0, 0)
    assert both.holds(0) and not both.holds(1) and not both.holds(-1)
    assert Limit("row x", -15, 15).text() == "within ±15 (row x)"
    assert Limit("b", high=60).text() == "at most 60 (b)"
    assert Limit("b", low=30).text() == "at least 30 (b)"
    assert Limit("b", 100, 160).text() == "100 to 160 (b)"


def test_judge_scales_and_reports_each_missed_limit():
    check = Check("us", 1e6, [Limit("budget", 64, 127), Limit("other", high=100)])
    result = Result("timing_key", "ss_hot_high", figures={"watchdog_us_s": 121.4e-6})
    text, misses = closure.judge(result, "watchdog_us_s", check)
    assert text == "**121.4 fails**"
    assert len(misses) == 1 and "other" in misses[0]
    result.figures["watchdog_us_s"] = 92.6e-6
    assert closure.judge(result, "watchdog_us_s", check) == ("92.6", [])
    result.figures["watchdog_us_s"] = 50e-6
    assert closure.judge(result, "watchdog_us_s", check)[0] == "**50 fails**"


def test_judge_shows_stretch_missing_failed_and_crashed_runs():
    stretch = Check("ns", limits=[Limit("row sync_delay", high=100, stretch=True)])
    result = Result("channel", "tt_low", figures={"sync_delay_ns": 183.0}, failed=["late"])
    text, misses = closure.judge(result, "sync_delay_ns", stretch)
    assert text == "183 (stretch missed)" and misses[0].startswith("stretch:")
    assert closure.judge(result, "idd_ua", Check())[0] == "**missing**"
    assert closure.judge(result, "late", Check())[0] == "**measure failed**"
    result.fault = "ngspice: Timestep too small"
    assert closure.judge(result, "sync_delay_ns", stretch)[0] == "**run failed**"


def test_watchdog_margin_to_the_second_missed_sync():
    result = Result("timing_key", "ss_hot_high", figures={"watchdog_us": 121.4})
    closure.derive(result)
    assert result.figures["watchdog_margin_us"] == pytest.approx(5.6)
    late = Result("timing_key", "ss_hot_high", figures={"watchdog_us": 130.0})
    closure.derive(late)
    assert late.figures["watchdog_margin_us"] == pytest.approx(-3.0)
    absent = Result("timing_key", "ss_hot_high", failed=["watchdog_us"])
    closure.derive(absent)
    assert "watchdog_margin_us" not in absent.figures


def test_bench_table_counts_every_failure():
    checks = {"line_errors": Check(limits=[Limit("row function", high=0)])}
    runs = [Result("channel", "a", figures={"line_errors": 0}), Result("channel", "b", figures={"line_errors": 2}),
            Result("channel", "c", fault="ngspice: crashed"), Result("channel", "d", figures={"idd_ua": 80})]
    markdown, failures = closure.bench_table("channel", runs, checks)
    # a figure that one run printed and another did not is missing there
    assert [(column, name) for _, column, name, _ in failures] == [
        ("b", "line_errors"), ("d", "line_errors"), ("a", "idd_ua"), ("b", "idd_ua"), ("c", "run")]
    assert "**2 fails**" in markdown and "**run failed**" in markdown and "printed, not judged" in markdown


def test_block_copy_swaps_the_header(tmp_path, monkeypatch):
    monkeypatch.setattr(closure, "ROOT", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include build/corners/tt.spice\nwrdata build/blocks/core/x.txt v(a)\n.end\n")
    text = closure.block_copy(deck, "tt_low", tmp_path / "out" / "tt_low")
    assert text.splitlines()[:3] == ["* title", ".options num_threads=1", ".include build/corners/tt_low.spice"]
    assert "wrdata out/tt_low/files/core/x.txt" in text
    for wrong in ("* title\n.end\n", "* t\n.include build/corners/tt.spice\n.include build/corners/ff_hot.spice\n"):
        deck.write_text(wrong)
        with pytest.raises(closure.Fault):
            closure.block_copy(deck, "tt_low", tmp_path)


def test_judge_log_of_a_block_run():
    deck = ".meas tran late when v(a)=1 rise=9\nlet x = late*2\nprint x\n"
    result = closure.judge_log(Result("d", "c"), LOG, 0, deck)
    assert "late" in result.fault and result.figures == {}
    alone = closure.judge_log(Result("d", "c"), LOG, 0, ".meas tran late when v(a)=1 rise=9\n")
    assert alone.fault == "" and alone.failed == ["late"] and alone.figures["slice_mv"] == pytest.approx(-129.5068)
    crashed = closure.judge_log(Result("d", "c"), LOG, 1, "")
    assert crashed.fault.startswith("ngspice exit code 1")
    assert closure.judge_log(Result("d", "c"), "nothing\n", 0, "").fault == "the deck printed no figure"
    # a measure that the deck names as one that may fail voids nothing, but only in that deck
    counting = "let rise_at = 0\nmeas tran rise_at when v(under)=1.5 rise=2\nif rise_at > 0\n"
    log = LOG + "meas tran rise_at when v(under)=1.5 rise=2 failed!\n"
    expected = closure.judge_log(Result("slice_under", "c"), log, 0, "* may_fail: rise_at\n" + counting)
    assert expected.fault == "" and "rise_at" in expected.failed and expected.figures
    other = closure.judge_log(Result("slice_slicer", "c"), log, 0, "* may_fail: late\n" + counting)
    assert "rise_at" in other.fault and other.figures == {}


REPORT = {"verdict": "PARTIAL", "checks": {"spec": {"status": "fail", "items": [
    {"name": "function", "status": "pass", "text": "0 (at most 0) at tt"},
    {"name": "recovery", "status": "fail", "text": "6.2 mV (at most 5) at ss_hot_high"},
    {"name": "corners", "status": "pass", "text": "tt, ss_hot_high"}],
    "notes": ["stretch row sync_delay, missed: 197 ns (at most 100) at ss_hot_high", "mismatch was simulated"]}}}
VALUES = "row,where,value,unit,netlist\nrecovery,tt,0.04,mV,layout\nrecovery,ss_hot_high,6.2,mV,layout\n" \
         "clamp_error,\"tt, 3sigma of 12 samples\",-8.9,mV,layout\nclamp_error,\"tt, 3sigma of 12 samples\",9.1,mV,layout\n"


def signoff_folder(tmp_path, report=REPORT, values=VALUES):
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    if report is not None:
        (folder / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return folder


def test_run_report_gives_signoff_verdicts_and_values(tmp_path, monkeypatch):
    monkeypatch.setattr(closure, "ROOT", tmp_path)
    verdicts = closure.read_run_report(signoff_folder(tmp_path), "SIGNOFF PARTIAL crossings: spec failed\n", "run")
    assert verdicts.verdict.startswith("SIGNOFF PARTIAL")
    assert [name for name, _, _ in verdicts.items] == ["function", "recovery", "corners"]
    assert verdicts.values["recovery"] == {"tt": [0.04], "ss_hot_high": [6.2]}
    assert verdicts.values["clamp_error"]["tt, 3sigma of 12 samples"] == [-8.9, 9.1]
    failures = verdicts.failures()
    assert [(name, miss.split(":")[0]) for _, _, name, miss in failures] == [("recovery", "fail"),
                                                                           ("stretch", "stretch")]
    text = closure.verdict_section(verdicts, ["tt", "ss_hot_high"])
    assert "| recovery | fail | 6.2 mV (at most 5) at ss_hot_high |" in text
    assert "| recovery | 0.04 | 6.2 |" in text
    assert "clamp_error |" not in text.split("Stretch rows")[1]


def test_run_report_that_cannot_be_read_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(closure, "ROOT", tmp_path)
    with pytest.raises(closure.Fault, match="no such file"):
        closure.read_run_report(signoff_folder(tmp_path, report=None), "SIGNOFF ERROR x\n", "run")
    for case, report in enumerate(("{not json", {"checks": {"lvs": {}}})):
        with pytest.raises(closure.Fault, match="no spec check"):
            closure.read_run_report(signoff_folder(tmp_path / str(case), report=report), "SIGNOFF FAIL\n", "run")
    with pytest.raises(closure.Fault, match="no verdict"):
        closure.read_run_report(signoff_folder(tmp_path / "quiet"), "", "run")
    with pytest.raises(closure.Fault, match="not a number"):
        closure.read_run_report(signoff_folder(tmp_path / "garbled", values=VALUES.replace("6.2", "six")),
                                "SIGNOFF PARTIAL\n", "run")
    with pytest.raises(closure.Fault, match="no such file"):
        closure.read_run_report(signoff_folder(tmp_path / "novalues", values=None), "SIGNOFF PARTIAL\n", "run")


def test_sim_rows_in_either_order_and_stretch(tmp_path, monkeypatch):
    monkeypatch.setattr(closure, "ROOT", tmp_path)
    lines = ["row pal_line_errors, met on the schematic: 0 (at most 0) at tt",
             "row vertical_key_errors, missed on the schematic: 2 (at most 0) at ff_hot",
             "row sync_delay, missed on the schematic (stretch): 150 ns (at most 100) at tt"]
    for order in (lines, lines[::-1]):
        verdicts = closure.read_sim_rows(signoff_folder(tmp_path / str(len(order[0]))), "\n".join(order), "sim")
        assert dict((name, status) for name, status, _ in verdicts.items) == {
            "pal_line_errors": "pass", "vertical_key_errors": "fail"}
        assert [name for _, _, name, _ in verdicts.failures()] == ["vertical_key_errors", "stretch"]
    with pytest.raises(closure.Fault, match="judged no row"):
        closure.read_sim_rows(signoff_folder(tmp_path / "none"), "SIGNOFF ERROR: bad\n", "sim")


def test_folder_results_read_each_run(tmp_path, monkeypatch):
    monkeypatch.setattr(closure, "ROOT", tmp_path)
    bench = tmp_path / "spec" / "startup"
    for name, log in (("tt_ramp_1u", "ibias_ua = 5.0\nidd_bias_ua = 9.1\n"), ("tt_ramp_1m", None)):
        (bench / name).mkdir(parents=True)
        if log:
            (bench / name / "run.log").write_text(log)
    results = closure.folder_results("startup", bench)
    assert [result.corner for result in results] == ["tt_ramp_1m", "tt_ramp_1u"]
    assert results[0].fault == "no log" and results[1].figures == {"ibias_ua": 5.0, "idd_bias_ua": 9.1}
    with pytest.raises(closure.Fault):
        closure.folder_results("startup", tmp_path / "absent")


def test_document_names_its_source_and_lists_failures():
    corners = [{"name": "tt_low", "process": "tt", "vdd": 3.3, "temp": 27, "res": "low", "cap": "low"}]
    failures = [("channel", "tt_low", "line_errors", "2 against at most 0 (row function)"),
                ("channel", "tt_low", "sync_delay_ns", "stretch: 146 ns against at most 100 (row sync_delay, stretch)")]
    text = closure.document("Crossings", "make crossings", "commit 0123456789ab", "Lead.", corners,
                            [("channel", "| table |")], failures)
    lines = text.splitlines()
    assert lines[0] == "# Crossings"
    assert "`make crossings`" in lines[2] and "tools/closure.py" in lines[2] and "commit 0123456789ab" in lines[2]
    assert "1 figure or run fails." in text and "- channel, tt_low, line_errors: 2 against" in text
    assert "- channel, tt_low, sync_delay_ns: 146 ns" in text
    assert "| tt_low | tt | 3.3 | 27 | low |" in text
    assert "No figure or run fails." in closure.document("R", "make r", "c", "", corners, [], [])
