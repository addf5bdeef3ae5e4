import numpy as np
import pytest

from clamp import measure, model_bench
from clamp.measure import MeasurementError


def test_figures_read_once_each():
    log = "Circuit: x\ngain_loop = 1638.01\nheld_v = -4.99705E-01\nDoing analysis at TEMP = 27\n"
    assert measure.printed_figures(log, ["gain_loop", "held_v"]) == {"gain_loop": 1638.01, "held_v": -0.499705}


@pytest.mark.parametrize("log", [
    "gain_loop = 1638.01\n",
    "gain_loop = 1638.01\nheld_v = \n",
    "gain_loop = 1638.01\nheld_v = nan\n",
    "gain_loop = 1638.01\nheld_v = 1.2.3\n",
    "gain_loop = 1638.01\nheld_v = 1\nheld_v = 2\n",
])
def test_figures_missing_garbled_or_twice_fail(log):
    with pytest.raises(MeasurementError):
        measure.printed_figures(log, ["gain_loop", "held_v"])


def settling(tau, amplitude, final=-0.4995):
    t = np.linspace(0, 7e-6, 1401)
    return t, final + amplitude * np.exp(-t / tau)


@pytest.mark.parametrize("amplitude", [0.05, -0.05])
def test_tail_time_constant(amplitude):
    t, d = settling(250e-9, amplitude)
    assert model_bench.tail_time_constant(t, d, 0.0, (0.5e-6, 1.5e-6)) == pytest.approx(250e-9, rel=0.01)
    t, d = settling(125e-9, amplitude)
    assert model_bench.tail_time_constant(t, d, 0.0, (0.5e-6, 1.5e-6)) == pytest.approx(125e-9, rel=0.01)


def test_tail_that_crosses_or_grows_fails():
    t, d = settling(250e-9, 0.05)
    ringing = d + 0.01 * np.sin(2 * np.pi * t / 0.3e-6) * (t < 6e-6)
    with pytest.raises(MeasurementError):
        model_bench.tail_time_constant(t, ringing, 0.0, (0.5e-6, 1.5e-6))
    growing = np.where(t < 2e-6, -0.4995 + 1e-3 * t / 1e-6, -0.4995)
    with pytest.raises(MeasurementError):
        model_bench.tail_time_constant(t, growing, 0.0, (0.5e-6, 1.5e-6))
    with pytest.raises(MeasurementError):
        model_bench.tail_time_constant(t, d, 0.0, (8e-6, 9e-6))


def test_opening_charge_flows_into_the_node():
    t = np.linspace(0, 1e-6, 1001)
    # 1 uA out of the node for 10 ns is 10 fC taken from it
    current = np.where((t >= 0.5e-6) & (t < 0.51e-6), 1e-6, 0.0)
    assert model_bench.opening_charge(t, current, (0.4e-6, 0.9e-6)) == pytest.approx(-10e-15, rel=0.02)
    assert model_bench.opening_charge(t, -current, (0.4e-6, 0.9e-6)) == pytest.approx(10e-15, rel=0.02)
    with pytest.raises(MeasurementError):
        model_bench.opening_charge(t, current, (2e-6, 3e-6))


def coupled(sync_gain, flat_gain):
    t = np.linspace(0, 20e-6, 4001)
    cvbs = 0.3 + 0.3 * (t > 14e-6) + 0.5 * (t > 17e-6)
    d = -0.4995 + sync_gain * 0.3 * (t > 14e-6) + flat_gain * 0.5 * (t > 17e-6)
    return t, d, cvbs


def test_coupling_gains_in_both_orders():
    windows = ((12.5e-6, 13.9e-6), (15.5e-6, 16.9e-6), (18.5e-6, 19.9e-6))
    t, d, cvbs = coupled(0.86, 0.85)
    assert model_bench.coupling_gains(t, d, cvbs, *windows) == pytest.approx((0.86, 0.85), abs=1e-9)
    t, d, cvbs = coupled(0.85, 0.86)
    assert model_bench.coupling_gains(t, d, cvbs, *windows) == pytest.approx((0.85, 0.86), abs=1e-9)
    with pytest.raises(MeasurementError):
        model_bench.coupling_gains(t, d, np.full_like(t, 0.3), *windows)


def test_current_at_a_level():
    levels = np.array([0.85, 0.9, 0.95])
    currents = np.array([1e-12, 2e-12, 4e-12])
    assert model_bench.current_at(0.925, levels, currents) == pytest.approx(3e-12)
    with pytest.raises(MeasurementError):
        model_bench.current_at(1.2, levels, currents)


def test_missing_inputs_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    with pytest.raises(MeasurementError):
        model_bench.Workspace(tmp_path, header, tmp_path / "cells.spice")


def test_a_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nxmissing a b no_such_cell\nvsource a 0 1\n"
                    ".control\nop\n.endc\n.end\n")
    space = model_bench.Workspace(tmp_path, header, netlist)
    with pytest.raises(MeasurementError):
        space.simulate(deck)


def test_main_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1


def noise_table(path, columns, spectrum, frequency=None):
    frequency = np.linspace(0, 1e6, 101) if frequency is None else frequency
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum", *columns]
    rows = [[f, f, 0.0, spectrum, *columns.values()] for f in frequency]
    text = " ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def test_noise_floor_of_finite_sources(tmp_path):
    a, b = 1e-8, 2e-8
    columns = {"onoise.m.x1.msky130_fd_pr__nfet_g5v0d10v5": a, "onoise.m.x1.msky130_fd_pr__nfet_g5v0d10v5.id": a,
               "onoise_r.x2.rbody": b, "onoise_r.x2.rbody_thermal": b}
    path = noise_table(tmp_path / "noise.txt", columns, np.hypot(a, b))
    total, floor, estimate, skipped = model_bench.noise_floor(path)
    assert total == pytest.approx(np.sqrt(5e-16 * 1e6), rel=1e-6)
    assert floor == pytest.approx(total, rel=1e-6)
    assert estimate == pytest.approx(total, rel=1e-6)
    assert skipped == []


def test_noise_floor_above_a_total_that_a_negative_density_lowers(tmp_path):
    a, b, c = 1e-8, 2e-8, 1e-8
    columns = {"onoise_r.x2.rbody": b, "onoise.m.x1.msky130_fd_pr__nfet_g5v0d10v5.id": float("nan"),
               "onoise.m.x1.msky130_fd_pr__nfet_g5v0d10v5.rd": a}
    path = noise_table(tmp_path / "noise.txt", columns, np.sqrt(a * a + b * b - c * c))
    total, floor, estimate, skipped = model_bench.noise_floor(path)
    assert floor == pytest.approx(np.sqrt(5e-16 * 1e6), rel=1e-6)
    assert total == pytest.approx(np.sqrt(4e-16 * 1e6), rel=1e-6)
    assert estimate == pytest.approx(floor, rel=1e-6)
    assert skipped == ["onoise.m.x1.msky130_fd_pr__nfet_g5v0d10v5.id"]


def test_noise_estimate_where_the_spectrum_goes_negative(tmp_path):
    # above 0.5 MHz the negative density exceeds the others and ngspice writes nan for the
    # spectrum, so the estimate takes the finite sources there and the spectrum below
    frequency = np.linspace(0, 1e6, 101)
    b = 2e-8
    path = noise_table(tmp_path / "noise.txt", {"onoise_r.x2.rbody": b,
                                                "onoise.m.x1.msky130_fd_pr__nfet_g5v0d10v5.id": float("nan")}, 3e-8)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row, f in zip(rows, frequency):
        row[3] = "nan" if f > 0.5e6 else row[3]
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    total, floor, estimate, _ = model_bench.noise_floor(path)
    assert total == pytest.approx(np.sqrt(9e-16 * 0.5e6 + 9e-16 * 0.5e4), rel=1e-3)
    assert floor == pytest.approx(np.sqrt(4e-16 * 1e6), rel=1e-6)
    assert estimate == pytest.approx(np.sqrt(9e-16 * 0.5e6 + 4e-16 * 0.5e6), rel=2e-2)
    assert floor < estimate


def test_noise_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.noise_floor(tmp_path / "none.txt")
    path = noise_table(tmp_path / "noise.txt", {"onoise_r.x2.rbody": 1e-8}, 1e-8)
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(MeasurementError):
        model_bench.noise_floor(path)
    path = noise_table(tmp_path / "noise.txt", {"onoise_r.x2.rbody": 1e-8}, 1e-8)
    path.write_text(path.read_text().replace("1e-08", "1e-0x", 1))
    with pytest.raises(MeasurementError):
        model_bench.noise_floor(path)
    path = noise_table(tmp_path / "noise.txt", {"onoise_r.x2.rbody": 1e-8}, 1e-8, frequency=np.linspace(1e6, 0, 101))
    with pytest.raises(MeasurementError):
        model_bench.noise_floor(path)
    path = noise_table(tmp_path / "noise.txt", {}, 1e-8)
    with pytest.raises(MeasurementError):
        model_bench.noise_floor(path)
    path = noise_table(tmp_path / "noise.txt", {"onoise_r.x2.rbody": float("inf")}, 1e-8)
    with pytest.raises(MeasurementError):
        model_bench.noise_floor(path)
