import math

import pytest

from clamp.measure import MeasurementError
from tools import population


def write_sample(spec, corner, seed, text, extracted=("clamp_ota",)):
    folder = spec / "tip" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    (folder / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n" for cell in extracted))


def test_summary_of_a_known_set():
    s = population.summarize([1.0, 2.0, 3.0, 4.0, 5.0])
    assert s.mean == pytest.approx(3.0)
    assert s.sigma == pytest.approx(math.sqrt(2.5))
    assert (s.least, s.greatest) == (1.0, 5.0)
    assert s.high3 == pytest.approx(3.0 + 3 * math.sqrt(2.5))
    assert s.sigma_low < s.sigma < s.sigma_high


def test_tolerance_factor_against_tables():
    # one-sided normal tolerance factors for 99.865% coverage at 95% confidence: about 3.43 for
    # 100 samples and 4.7 for 12, which put 1.42 +- 2.46 mV near 10 mV and 2.25 +- 2.95 mV near 16 mV
    assert population.tolerance_factor(100) == pytest.approx(3.43, abs=0.02)
    assert population.tolerance_factor(12) == pytest.approx(4.72, abs=0.05)
    assert population.tolerance_factor(1000) < population.tolerance_factor(100)
    with pytest.raises(MeasurementError):
        population.tolerance_factor(2)


def test_sigma_interval_against_chi_square():
    # chi-square quantiles of 99 degrees of freedom at 2.5% and 97.5% are 73.36 and 128.42
    assert population.chi2_quantile(0.025, 99) == pytest.approx(73.36, rel=2e-3)
    assert population.chi2_quantile(0.975, 99) == pytest.approx(128.42, rel=2e-3)


def test_worst_bound_is_the_one_farther_from_zero_in_either_sign():
    high = population.summarize([1.0, 2.0, 3.0, 2.0, 1.5])
    low = population.summarize([-1.0, -2.0, -3.0, -2.0, -1.5])
    assert high.worst_bound == high.bound_high > 0
    assert low.worst_bound == low.bound_low < 0
    assert low.worst_bound == pytest.approx(-high.worst_bound)


def test_read_samples(tmp_path):
    for seed, error in enumerate([1.5, -2.5, 0.5], start=1):
        write_sample(tmp_path, "ss_cold", seed, f"error_mv = {error}\ncm_error_mv = 0.1\nkeys = 1\n")
    values, extracted = population.read_samples(tmp_path, "ss_cold", 3)
    assert values["error_mv"] == [1.5, -2.5, 0.5]
    assert extracted == {"clamp_ota"}


def test_missing_sample_garbled_figure_and_mixed_netlists_fail(tmp_path):
    write_sample(tmp_path, "ff_hot", 1, "error_mv = 1\ncm_error_mv = 0\n")
    with pytest.raises(MeasurementError, match="no run folder"):
        population.read_samples(tmp_path, "ff_hot", 2)
    write_sample(tmp_path, "ff_hot", 2, "error_mv = nan.x\ncm_error_mv = 0\n")
    with pytest.raises(MeasurementError):
        population.read_samples(tmp_path, "ff_hot", 2)
    other = tmp_path / "other"
    write_sample(other, "tt", 1, "error_mv = 1\ncm_error_mv = 0\n")
    write_sample(other, "tt", 2, "error_mv = 2\ncm_error_mv = 0\n", extracted=())
    with pytest.raises(MeasurementError, match="other cells"):
        population.read_samples(other, "tt", 2)
    with pytest.raises(MeasurementError):
        population.summarize([1.0, float("nan"), 2.0])
