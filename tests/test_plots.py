import numpy as np
import pytest

from clamp.measure import MeasurementError
from tests import synthetic
from tools import plots

LINE = synthetic.LINE
LEAD = 2e-6
CORE_CELLS = "".join(f"* {cell}, extracted by Magic\n.subckt {cell} A B\n.ends\n" for cell in plots.CORE)


def leads(count):
    return [LEAD + n * LINE for n in range(count)]


def keys_for(lead_list):
    return [(lead + 0.15e-6, lead + 1.55e-6) for lead in lead_list]


def run_folder(folder, bench, columns, cells=CORE_CELLS):
    folder.mkdir(parents=True)
    synthetic.write(folder / f"{bench}.txt", columns)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
    return folder


def white(lead_list):
    return [(lead + 10.5e-6, lead + 61.2e-6, 0.7) for lead in lead_list]


@pytest.mark.parametrize("tip, error_mv", [(-0.497, 3.0), (-0.5035, -3.5)])
def test_held_tips_against_the_target(tmp_path, tip, error_mv):
    syncs = leads(6)
    folder = run_folder(tmp_path / "tt", "lockin",
                        synthetic.table(6 * LINE + 2e-6, syncs, flat=white(syncs), keys=keys_for(syncs), tip=tip))
    lines, tips, target = plots.held_tips(folder, "lockin")
    assert list(lines) == [1, 2, 3, 4, 5, 6]
    assert target == pytest.approx(-0.5)
    assert (tips - target) * 1e3 == pytest.approx([error_mv] * 6, abs=0.01)


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_held_tips_follow_a_step_that_is_never_clamped(tmp_path, step):
    syncs = leads(5)
    grey = [(lead + 10.5e-6, lead + 61.2e-6, 0.5) for lead in syncs]
    folder = run_folder(tmp_path / "tt_vstep_0.5", "recovery",
                        synthetic.table(5 * LINE + 2e-6, syncs, flat=grey, keys=keys_for(syncs[:1]),
                                        step=(LEAD + 40e-6, step)))
    lines, tips, _ = plots.held_tips(folder, "recovery")
    assert list(lines) == [1, 2, 3, 4, 5]
    assert (tips - tips[0]) * 1e3 == pytest.approx([0] + [860 * step] * 4, abs=0.5)


def test_held_tips_of_a_missing_or_garbled_run_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        plots.held_tips(tmp_path, "lockin")
    (tmp_path / "lockin.txt").write_text("time v(sync)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(MeasurementError):
        plots.held_tips(tmp_path, "lockin")


@pytest.mark.parametrize("phase, margin", [(-120.0, 60.0), (-200.0, -20.0)])
def test_phase_margin_at_a_known_crossover(phase, margin):
    frequency = np.logspace(3, 9, 241)
    gain = 20 * np.log10(1e6 / frequency)
    crossover, found = plots.phase_margin(frequency, gain, np.full_like(frequency, phase))
    assert crossover == pytest.approx(1e6, rel=1e-6)
    assert found == pytest.approx(margin, abs=1e-9)


def test_phase_margin_of_a_one_pole_loop():
    frequency = np.logspace(-2, 9, 441)
    loop = 1000 / (1 + 1j * frequency / 1e3)
    crossover, margin = plots.phase_margin(frequency, 20 * np.log10(abs(loop)), np.degrees(np.angle(loop)))
    assert crossover == pytest.approx(1e3 * np.sqrt(1000**2 - 1), rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000**2 - 1))), abs=0.01)


def test_phase_margin_takes_the_first_fall_and_needs_one():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    gain = np.array([-5.0, 10.0, -10.0, 10.0, -30.0])
    phase = np.array([0.0, -90.0, -130.0, -150.0, -170.0])
    crossover, margin = plots.phase_margin(frequency, gain, phase)
    assert crossover == pytest.approx(55.0)
    assert margin == pytest.approx(180 - 110.0)
    with pytest.raises(MeasurementError, match="never falls"):
        plots.phase_margin(frequency, gain + 40, phase)


def test_loop_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        plots.loop_table(tmp_path)
    (tmp_path / "loop.txt").write_text("frequency dm_db dm_phase_deg cm_db\n1 60 0 80\n10 40 -90 60\n")
    with pytest.raises(MeasurementError, match="no column cm_phase_deg"):
        plots.loop_table(tmp_path)


def test_netlist_of_the_runs(tmp_path):
    folders = []
    for name, cells in [("a", CORE_CELLS), ("b", CORE_CELLS), ("c", "* bias_gen\n"),
                        ("d", "* clamp_ota, extracted by Magic\n")]:
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cells.spice").write_text(cells)
        folders.append(folder)
    assert plots.netlist(folders[:2]) == "core extracted"
    assert plots.netlist(folders[2:3]) == "schematic"
    with pytest.raises(MeasurementError, match="mix"):
        plots.netlist(folders[:3])
    with pytest.raises(MeasurementError, match="only clamp_ota"):
        plots.netlist(folders[3:])
    with pytest.raises(MeasurementError, match="no such file"):
        plots.netlist([tmp_path])


def test_lockin_plot_from_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(plots, "PLOTS", tmp_path / "plots")
    assert plots.main(["lockin"]) == 1

    syncs = leads(6)
    for corner in ("tt", "ss_cold", "ff_hot"):
        run_folder(tmp_path / "runs" / "lockin" / "spec" / "lockin" / f"{corner}_first_sync_20u", "lockin",
                   synthetic.table(6 * LINE + 2e-6, syncs, flat=white(syncs), keys=keys_for(syncs)))
    assert plots.main(["lockin"]) == 1
    (tmp_path / "runs" / "lockin.command").write_text("signoff sim signoff/sync_clamp.toml lockin\n")
    assert plots.main(["lockin"]) == 0
    assert 0 < (tmp_path / "plots" / "lockin.png").stat().st_size < plots.LARGEST_PNG
    assert plots.main(["nothing"]) == 2


def test_tip_figures_read_the_run_temperature_and_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    folder = run_folder(tmp_path / "sweep" / "spec" / "tip" / "tt_temp_-40.0", "tip",
                        synthetic.table(25e-6, [LEAD], flat=[(LEAD + 10.5e-6, LEAD + 22e-6, 0.5)],
                                        keys=keys_for([LEAD]), tip=-0.503, az=synthetic.tip_autozero(LEAD)))
    (folder / "run.sp").write_text("* run at tt, 3.3 V, -40 C\n.temp -40.0\n.param vdd=3.3\n")
    [(corner, supply, degrees, error)] = plots.tip_figures("sweep")
    assert (corner, supply, degrees) == ("tt", 3.3, -40.0)
    assert error == pytest.approx(-3.0, abs=0.01)
    (folder / "run.sp").write_text("* run at tt, 3.3 V, -40 C\n.param vdd=3.3\n")
    with pytest.raises(MeasurementError, match="no temperature"):
        plots.tip_figures("sweep")


def test_inline_styles_of_an_xschem_svg():
    svg = ('<style type="text/css">\n.l0{\n  fill: #ffffff;\n  stroke: #ffffff;\n}\n.l4{\n  fill: #88dd00; '
           'fill-opacity: 0.5;\n  stroke-width: 0.4;\n}\n</style>\n<rect class="l0" x="0"/>\n<path class="l4" d="M0 0L1 1"/>')
    written = plots.inline_styles(svg)
    assert '<rect fill="#ffffff" stroke="#ffffff" x="0"/>' in written
    assert '<path fill="#88dd00" fill-opacity="0.5" stroke-width="0.4" d="M0 0L1 1"/>' in written
    with pytest.raises(MeasurementError, match="l7"):
        plots.inline_styles(svg + '<path class="l7" d="M0 0"/>')
