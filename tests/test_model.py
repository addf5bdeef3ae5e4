import dataclasses
import math

import pytest

from clamp import model

NOMINAL = model.Parameters(
    target=-0.5, gain=1000.0, offset=0.0, reference_shift=0.0, start=0.05, window=1.4e-6,
    tau=0.2e-6, charge_p=0.0, charge_n=0.0, cap_p=10e-12, cap_n=10e-12, leak_p=0.0,
    leak_n=0.0, leak_white_p=0.0, leak_white_n=0.0, coupling_sync=0.86, coupling_flat=0.86,
    sync_amplitude=0.3, hold=5e-6, noise=40e-6, temperature=300.0, az_ratio=8.0, az_step_p=0.0,
    az_step_n=0.0, az_shift=0.0)


def with_(**changes):
    return dataclasses.replace(NOMINAL, **changes)


def test_finite_gain_leaves_the_distance_over_one_plus_gain_without_a_correction():
    assert model.unzeroed_error(NOMINAL) == pytest.approx(0.5e-3, rel=0.002)
    assert model.unzeroed_error(with_(target=0.5)) == pytest.approx(-0.5e-3, rel=0.002)
    assert model.unzeroed_error(with_(gain=2000.0)) == pytest.approx(0.25e-3, rel=0.002)


def test_offset_and_reference_shift_pass_at_the_loop_gain_without_a_correction():
    stiff = with_(gain=1e6, offset=2e-3)
    assert model.unzeroed_error(stiff) == pytest.approx(2e-3, rel=0.001)
    stiff = with_(gain=1e6, offset=-2e-3, reference_shift=0.5e-3)
    assert model.unzeroed_error(stiff) == pytest.approx(-1.5e-3, rel=0.001)


def test_sample_phase_nulls_the_offset_and_the_finite_gain_but_not_the_reference_shift():
    assert model.static_error(with_(offset=2e-3)) == pytest.approx(0.0, abs=1e-12)
    assert model.static_error(with_(target=0.5)) == pytest.approx(0.0, abs=1e-12)
    assert model.static_error(with_(gain=1e6, reference_shift=0.5e-3)) == pytest.approx(0.5e-3, rel=0.001)


def test_hold_steps_pass_through_the_auxiliary_pairs():
    assert model.autozero_residual(with_(az_step_p=8e-6)) == pytest.approx(-1e-6, rel=1e-9)
    assert model.autozero_residual(with_(az_step_n=8e-6)) == pytest.approx(1e-6, rel=1e-9)
    assert model.autozero_residual(with_(az_step_p=8e-6, az_ratio=16.0)) == pytest.approx(-0.5e-6, rel=1e-9)
    assert model.autozero_residual(with_(az_step_p=8e-6, az_step_n=8e-6)) == pytest.approx(0.0, abs=1e-15)


def test_output_shift_passes_over_the_gain():
    assert model.autozero_residual(with_(az_shift=1e-3)) == pytest.approx(1e-6, rel=1e-9)
    assert model.autozero_residual(with_(az_shift=-1e-3, gain=2000.0)) == pytest.approx(-0.5e-6, rel=1e-9)
    both = with_(az_shift=1e-3, az_step_p=8e-6, reference_shift=0.2e-3)
    assert model.static_error(both) == pytest.approx(1000 / 1001 * 0.2e-3 + 1e-6 - 1e-6, rel=1e-9)


def test_settling_left_at_the_end_of_the_window():
    assert model.settling(NOMINAL) == pytest.approx(0.05 * math.exp(-7), rel=1e-9)
    assert model.settling(with_(start=-0.05)) < 0
    assert model.settling(with_(tau=0.4e-6)) == pytest.approx(0.05 * math.exp(-3.5), rel=1e-9)


def test_charge_into_either_node_moves_d_its_own_way():
    assert model.injection(with_(charge_p=1e-15)) == pytest.approx(0.1e-3, rel=1e-9)
    assert model.injection(with_(charge_n=1e-15)) == pytest.approx(-0.1e-3, rel=1e-9)
    assert model.injection(with_(charge_p=1e-15, cap_p=20e-12)) == pytest.approx(0.05e-3, rel=1e-9)


def test_coupling_gain_that_falls_with_level_raises_the_tip():
    assert model.coupling(with_(coupling_sync=0.87)) == pytest.approx(3e-3, rel=1e-6)
    assert model.coupling(with_(coupling_flat=0.87)) == pytest.approx(-3e-3, rel=1e-6)


def test_leakage_over_the_hold_and_droop():
    leaky = with_(leak_p=1e-12, leak_white_n=2e-12)
    assert model.leakage(leaky) == pytest.approx(0.5e-6, rel=1e-9)
    assert model.leakage(with_(leak_n=1e-12)) == pytest.approx(-0.5e-6, rel=1e-9)
    assert model.droop(leaky) == pytest.approx(12e-6, rel=1e-9)


def test_terms_add_up():
    p = with_(offset=1e-3, charge_p=1e-15, coupling_sync=0.87, leak_p=1e-12)
    parts = model.static_error(p) + model.settling(p) + model.injection(p)
    assert model.held_error(p) == pytest.approx(parts, rel=1e-12)
    assert model.tip_error(p) == pytest.approx(parts + 3e-3 + 0.5e-6, rel=1e-12)


def test_ktc_noise_of_the_two_nodes():
    assert model.ktc_noise(with_(cap_p=1e-12, cap_n=1e-12)) == pytest.approx(91.0e-6, rel=0.005)


def test_effective_hold():
    # drift raises the porch by r * 7.5 us and the read coupling gain by r * 7 us / 0.5 V
    assert model.effective_hold(1.5e-6, 9e-6, 16e-6, 0.3, 0.5) == pytest.approx(3.3e-6, rel=1e-9)
    with pytest.raises(ValueError):
        model.effective_hold(10e-6, 9e-6, 16e-6, 0.3, 0.5)
    with pytest.raises(ValueError):
        model.effective_hold(1.5e-6, 16e-6, 9e-6, 0.3, 0.5)


@pytest.mark.parametrize("name", ["gain", "tau", "window", "cap_p", "cap_n", "temperature", "az_ratio"])
def test_parameters_that_must_be_positive(name):
    with pytest.raises(ValueError):
        with_(**{name: 0.0})
    with pytest.raises(ValueError):
        with_(**{name: float("nan")})
