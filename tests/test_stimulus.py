# ----------------------------------------------------------------------------
# test_stimulus.py  burst and noise sources
# ----------------------------------------------------------------------------
import math
import subprocess

import numpy as np
import pytest

from kansrd import stimulus


def test_noise_rms_is_exact_over_one_period():
    time = np.arange(0, 200e-9, 5e-12)
    value = stimulus.noise_value("trim", time)
    assert math.sqrt(np.mean(value**2)) == pytest.approx(8e-3, rel=1e-3)


def test_noise_band_edges():
    frequencies, amplitudes, _ = stimulus.noise_tones("verify")
    assert len(frequencies) == 400
    assert frequencies[0] > 3e9 and frequencies[-1] < 5e9
    assert np.all(np.diff(frequencies) == pytest.approx(5e6))
    assert np.all(amplitudes > 0)


def test_named_seeds_repeat_and_differ():
    time = np.linspace(0, 50e-9, 2001)
    trim = stimulus.noise_value("trim", time)
    assert np.array_equal(trim, stimulus.noise_value("trim", time))
    verify = stimulus.noise_value("verify", time)
    assert abs(np.corrcoef(trim, verify)[0, 1]) < 0.2


def test_unknown_seed_fails():
    with pytest.raises(ValueError):
        stimulus.noise_tones("nosuchseed")


def test_burst_shape():
    onset = 10e-9
    time = np.arange(0, 20e-9, 1e-12)
    value = stimulus.burst_value(time, 40e-3, onset)
    assert np.max(np.abs(value)) == pytest.approx(40e-3, rel=1e-3)
    alive = time[np.abs(value) > 1e-6]
    assert alive[0] == pytest.approx(onset, abs=30e-12)
    assert alive[-1] == pytest.approx(onset + 5e-9, abs=30e-12)
    # starts at a zero crossing and rises
    assert value[np.searchsorted(time, onset + 0.05e-9)] > 0


def test_burst_expression_in_ngspice(tmp_path):
    onset = 3e-9
    deck = "\n".join([
        "burst expression",
        f"B1 a 0 V = {stimulus.burst_expression(20e-3, onset)}",
        "R1 a 0 1k",
        ".control",
        "tran 2p 10n 0 2p",
        "wrdata wave.txt v(a)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "b.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "b.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "wave.txt")
    expected = stimulus.burst_value(data[:, 0], 20e-3, onset)
    assert np.max(np.abs(data[:, 1] - expected)) < 2e-4


def test_negative_burst_fails():
    with pytest.raises(ValueError):
        stimulus.burst_expression(-1e-3, 0)


def test_source_is_differential():
    lines = stimulus.source_lines([(40e-3, 25e-9)], noise="trim")
    text = "\n".join(lines)
    assert "BSP SP 0 V = 0.5*(v(SB)+v(SZ))" in text
    assert "BSN SN 0 V = -0.5*(v(SB)+v(SZ))" in text
    assert sum(line.startswith("+ + ") for line in lines) == 400


def test_long_burst_length():
    time = np.arange(0, 1.2e-6, 20e-12)
    value = stimulus.burst_value(time, 40e-3, 10e-9, 1e-6)
    alive = time[np.abs(value) > 1e-6]
    assert alive[-1] == pytest.approx(1.01e-6, abs=40e-12)
    with pytest.raises(ValueError):
        stimulus.burst_expression(40e-3, 0, 0.5e-9)


def test_device_record_density():
    density = 2e-12
    lines = stimulus.device_noise_lines("a", "b", density)
    assert lines[0].startswith("BDEVICE a b I")
    frequencies, amplitudes, _ = stimulus.noise_tones("device", 1.0, stimulus.DEVICE_LOW_HZ,
                                                      stimulus.DEVICE_TONES)
    assert frequencies[0] < 5e6 and frequencies[-1] < 1e9
    rms = density * math.sqrt(1e9)
    total = math.sqrt(sum(float(line.split("*")[0].split()[-1]) ** 2 for line in lines[1:]) / 2)
    assert total == pytest.approx(rms, rel=1e-3)


def test_device_record_negative_density_fails():
    with pytest.raises(ValueError):
        stimulus.device_noise_lines("a", "b", -1e-12)


def test_sampled_record_matches_its_tones():
    step = 10e-12
    samples = stimulus.noise_samples("sweep", 7, step, 50e-9)
    time = np.arange(len(samples)) * step
    frequencies, amplitudes, phases = stimulus.noise_tones("sweep", index=7)
    levels = amplitudes / np.sinc(frequencies * step) ** 2
    expected = np.sum(levels[:, None] * np.sin(2 * math.pi * frequencies[:, None] * time[None, :]
                                               + phases[:, None]), axis=0)
    assert len(samples) == 5001
    assert np.max(np.abs(samples - expected)) < 1e-9


def test_indexed_records_repeat_and_differ():
    first = stimulus.noise_samples("listen", 0, 10e-12, 200e-9)
    assert np.array_equal(first, stimulus.noise_samples("listen", 0, 10e-12, 200e-9))
    second = stimulus.noise_samples("listen", 1, 10e-12, 200e-9)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.2
    assert not np.allclose(stimulus.noise_tones("listen")[1], stimulus.noise_tones("listen", index=0)[1])


@pytest.mark.parametrize("index", [-1, 1.5, "3"])
def test_bad_record_index_fails(index):
    with pytest.raises(ValueError):
        stimulus.noise_tones("sweep", index=index)


@pytest.mark.parametrize("step", [7e-12, 150e-12])
def test_sample_step_off_the_grid_fails(step):
    with pytest.raises(ValueError):
        stimulus.noise_samples("sweep", 0, step, 10e-9)


def test_source_plays_the_indexed_record():
    named = stimulus.source_lines(noise="trim")
    first = stimulus.source_lines(noise="trim", index=0)
    assert named != first
    frequencies, amplitudes, phases = stimulus.noise_tones("trim", index=0)
    assert f"+ + {amplitudes[0]:.6e}*sin({2 * math.pi * frequencies[0]:.10e}*time+{phases[0]:.6f})" in first
    assert first == stimulus.source_lines(noise="trim", index=0)


def test_band_record_level_and_band():
    frequencies, amplitudes, phases = stimulus.band_tones(2002)
    assert len(frequencies) == 400
    assert np.sqrt(np.sum(amplitudes**2) / 2) == pytest.approx(8e-3, rel=1e-12)
    assert np.all(amplitudes == amplitudes[0])
    assert frequencies.min() >= 3e9 and frequencies.max() <= 5e9
    assert phases.min() >= 0 and phases.max() <= 2 * np.pi


def test_band_record_follows_its_seed():
    rng = np.random.default_rng(2025)
    frequencies = rng.uniform(3e9, 5e9, 400)
    phases = rng.uniform(0, 2 * np.pi, 400)
    record = stimulus.band_tones(2025)
    assert np.array_equal(record[0], frequencies) and np.array_equal(record[2], phases)
    assert not np.array_equal(stimulus.band_tones(2028)[0], frequencies)


@pytest.mark.parametrize("seed", [-1, 2.0, "2002", True])
def test_bad_band_seed_fails(seed):
    with pytest.raises(ValueError):
        stimulus.band_tones(seed)


def test_source_plays_the_band_record():
    lines = stimulus.source_lines(band=2002)
    frequencies, amplitudes, phases = stimulus.band_tones(2002)
    tones = [line for line in lines if line.startswith("+ + ")]
    assert len(tones) == 400
    assert f"{2 * np.pi * frequencies[5]:.10e}" in tones[5] and f"{phases[5]:.6f}" in tones[5]
    assert not any(line.startswith("VNOISE") for line in lines)


def test_source_takes_one_noise_record():
    with pytest.raises(ValueError):
        stimulus.source_lines(noise="verify", band=2002)
