import shutil

import pytest

from tools import datasheet
from tools.datasheet import Fault

CASE = "tests/cases/datasheet"
CONFIG = f"{CASE}/sync_clamp.toml"
VALUES = datasheet.ROOT / CASE / "spec" / "values.csv"

EXPECTED = [
    "| Held differential tip against the target | clamp_error | mismatch, mean ± 3 sigma of 12 samples | "
    "-7.25 | -6.5 to 10.5 | 11.25 | mV | within ±15 | tip, core extracted |",
    "| Change of the held level over 60 us of hold | droop | ff_hot only | 0.75 |  | 0.75 | mV | at most 8 | "
    "droop, core extracted |",
    "| Phase margin of the differential loop, switches closed | dm_phase_margin |  | 60.25 | 70.12 | 80.5 | deg | "
    "at least 55 | loop, core extracted |",
    "| CSYNC delay after the sync leading edge | sync_delay |  | 142.5 | 159.5 | 178.5 | ns | at most 100, stretch | "
    "channel, core extracted |",
    "| Bias reference current after a supply ramp | bias_startup | supply ramp of 1 us | 4.25 | 5 | 6 | uA | "
    "at least 1 | startup, schematic |",
    "| Bias reference current after a supply ramp | bias_startup | supply ramp of 1 ms | 4.5 | 5.5 | 6.25 | uA | "
    "at least 1 | startup, schematic |",
    "| Model against the transistors on the held tip | model_agreement |  | 0.05 | 0.05 | 0.25 | mV | at most 3 | "
    "model bench, core extracted |",
    "| Held tip error, model | 1.25 | 2.5 | 5 | mV |",
    "| of which charge at the key's opening | -0.03125 | -0.0625 | -0.125 | mV |",
    "| Line-to-line clamp noise, rms, estimate from .noise | 40 | 80 | 160 | uV |",
]


def tables(values=VALUES):
    return datasheet.characteristics(values, "abc1234", "signoff run signoff/x.toml -j 4", CONFIG)


def copy_case(tmp_path):
    shutil.copytree(VALUES.parent, tmp_path / "spec")
    return tmp_path / "spec" / "values.csv"


def test_known_table():
    text = tables()
    for line in EXPECTED:
        assert line in text.splitlines()
    assert "`signoff run signoff/x.toml -j 4` on commit abc1234" in text
    assert text.count("| Phase margin") == 1


def test_extremes_do_not_follow_the_order_of_the_file(tmp_path):
    values = copy_case(tmp_path)
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header, *reversed(lines)]) + "\n")
    assert tables(values) == tables()


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(Fault, match="no such file"):
        tables(tmp_path / "values.csv")
    values = copy_case(tmp_path)
    values.write_text("row,where,value,netlist\ndroop,ff_hot,0.75,schematic\n")
    with pytest.raises(Fault, match="no column unit"):
        tables(values)
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(Fault, match="no figure"):
        tables(values)


@pytest.mark.parametrize("line, message", [
    ("droop,ff_hot,0.7x5,mV,schematic", "not a number"),
    ("droop,ff_hot,nan,mV,schematic", "not finite"),
    ("droop,ff_hot,0.75,mV", "fields expected"),
    ("droop,ff hot!,0.75,mV,schematic", "cannot read"),
    ("droop,tt,0.75,mV,schematic", "does not name"),
    ("droop,ff_hot,0.75,uV,schematic", "unit"),
    ("drop,ff_hot,0.75,mV,schematic", "does not name"),
])
def test_garbled_line_fails(tmp_path, line, message):
    values = copy_case(tmp_path)
    values.write_text(values.read_text().replace("droop,ff_hot,0.75,mV,schematic", line))
    with pytest.raises(Fault, match=message):
        tables(values)


def test_a_row_missing_a_corner_fails(tmp_path):
    values = copy_case(tmp_path)
    values.write_text(values.read_text().replace("bias_startup,ss_cold ramp=1m,4.5,uA,schematic\n", ""))
    with pytest.raises(Fault, match="ramp=1m: no figure at ss_cold"):
        tables(values)


def test_a_row_without_figures_stands_as_not_measured(tmp_path):
    values = copy_case(tmp_path)
    kept = [line for line in values.read_text().splitlines() if not line.startswith("model_agreement,")]
    values.write_text("\n".join(kept) + "\n")
    text = tables(values)
    assert ("| Model against the transistors on the held tip | model_agreement | | | not measured | | mV | "
            "at most 3 | model |") in text.splitlines()
    assert "| Figure |" not in text


@pytest.mark.parametrize("change, message", [
    (lambda log: log.unlink(), "no such file"),
    (lambda log: log.write_text(log.read_text().replace("gain = 6000", "gain = 6e3x")), "not a number"),
    (lambda log: log.write_text(log.read_text().replace("gain = 6000\n", "")), "no gain"),
])
def test_a_missing_or_garbled_model_log_fails(tmp_path, change, message):
    values = copy_case(tmp_path)
    change(tmp_path / "spec" / "model" / "ff_hot" / "command.log")
    with pytest.raises(Fault, match=message):
        tables(values)


def test_a_bench_without_its_cells_fails(tmp_path):
    values = copy_case(tmp_path)
    (tmp_path / "spec" / "loop" / "tt" / "cells.spice").unlink()
    with pytest.raises(Fault, match="cells.spice: no such file"):
        tables(values)


def test_rewrite_keeps_the_text_outside_the_markers(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Title\n\nBefore.\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter.\n")
    datasheet.rewrite(sheet, "new")
    assert sheet.read_text() == f"# Title\n\nBefore.\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nAfter.\n"
    sheet.write_text("# Title\n\nno markers\n")
    with pytest.raises(Fault, match="marker"):
        datasheet.rewrite(sheet, "new")


def test_main_fails_on_a_garbled_run(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    arguments = ["--commit", "abc1234", "--command", "signoff run x", "--config", CONFIG, "--datasheet", str(sheet)]
    assert datasheet.main([str(VALUES), *arguments]) == 0
    assert EXPECTED[0] in sheet.read_text()
    assert datasheet.main([str(tmp_path / "none.csv"), *arguments]) == 1
