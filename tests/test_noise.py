# ----------------------------------------------------------------------------
# test_noise.py - comparator noise estimate over the integration window
# ----------------------------------------------------------------------------

import importlib.util
import math
import os

import numpy as np
import pytest

from gwabs import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
noise_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_bench)


def flat(density, low=1e3, high=1e13, per_decade=400):
    frequency = np.logspace(math.log10(low), math.log10(high),
                            int(per_decade * math.log10(high / low)) + 1)
    return frequency, np.full_like(frequency, density)


# known answers
def test_flat_density_gives_half_over_t_bandwidth():
    frequency, density = flat(10e-9)
    sigma = model.comparator_noise_spectrum(frequency, density, 1e-9)
    assert sigma == pytest.approx(10e-9 / math.sqrt(2e-9), rel=0.02)


def test_longer_integration_lowers_the_noise():
    frequency, density = flat(10e-9)
    short = model.comparator_noise_spectrum(frequency, density, 0.5e-9)
    long = model.comparator_noise_spectrum(frequency, density, 2e-9)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_band_above_the_window_is_filtered():
    # all of the noise at 100 GHz and above, against a 1 ns window
    frequency, density = flat(10e-9, low=1e11)
    sigma = model.comparator_noise_spectrum(frequency, density, 1e-9)
    assert sigma < 0.1 * 10e-9 / math.sqrt(2e-9)


def test_falling_frequencies_fail():
    with pytest.raises(model.ModelError):
        model.comparator_noise_spectrum([1e6, 1e5], [1e-8, 1e-8], 1e-9)


def test_negative_density_fails():
    with pytest.raises(model.ModelError):
        model.comparator_noise_spectrum([1e5, 1e6], [1e-8, -1e-8], 1e-9)


# spectrum file
def test_density_file_read():
    frequency, density = noise_bench.read_density(os.path.join(CASES, "noise_density.txt"))
    assert frequency[0] == 1e3 and frequency[-1] == 1e12
    assert density[4] == pytest.approx(2.535014e-08)


def test_garbled_density_file_fails():
    with pytest.raises(SystemExit):
        noise_bench.read_density(os.path.join(CASES, "noise_density_garbled.txt"))


def test_missing_density_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        noise_bench.read_density(str(tmp_path / "density.txt"))
