"""Control-current noise source tests."""

import math

import numpy as np
import pytest

from kevco import model, noise

WHITE_DENSITY = 2.08e-12
FLICKER_K = 1.67e-20
EDGES = (0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1000.0)

# Step, sections left out from the top, steps and the bands that the run covers. A coarse run
# keeps the sections whose corners lie below a twentieth of its sample rate. The run at 1 us
# is four times longer, because its only band is its lowest, whose estimate scatters by about
# 0.4 dB rms over seeds at 2^18 steps.
RUNS = (
    (1e-2, 7, 1 << 18, EDGES[0:5]),
    (1e-4, 3, 1 << 18, EDGES[4:9]),
    (1e-6, 0, 1 << 20, EDGES[8:10]),
)


def fit_density(frequency):
    return WHITE_DENSITY ** 2 + FLICKER_K / frequency


@pytest.mark.parametrize("step, left_out, steps, edges", RUNS)
def test_source_follows_the_fit_from_0_03_hz_to_1_khz(tmp_path, step, left_out, steps, edges):
    """The SV source follows S_w + K / f within 1 dB in bands from 0.03 Hz to 1 kHz.

    kevco_control_noise, the module that the model instantiates, runs alone in kevco_noise_bench
    at three steps, with S_w and K near the fit at tt: 10 ms for 2^18 steps for the bands from
    0.03 Hz to 3 Hz, 100 us for 2^18 steps from 3 Hz to 300 Hz, and the model's own 1 us for
    2^20 steps from 300 Hz to 1 kHz, with all 13 sections. The 10 ms run leaves out the 7
    sections from 10 Hz up and the 100 us run the 3 from 1 kHz up. Their share in those bands
    is computed from the corners and variances that the bench lists, as continuous first-order
    sections, and added to what was measured, so below 300 Hz those sections are computed,
    not run. Each band's mean Welch density, with that share, must lie within 1 dB of the fit's
    mean over the same bins. The model's own draws at its clock edges are not part of this
    test."""
    print(f"running the noise source at a step of {step:g} s for {steps} steps, {left_out} sections left out")
    samples, sections = noise.record(tmp_path, WHITE_DENSITY, FLICKER_K, step, steps, left_out)
    assert len(sections) == 13 and [section.kept for section in sections].count(False) == left_out
    for frequency, measured in noise.band_densities(samples, step, edges):
        expected = float(np.mean(fit_density(frequency)))
        share = float(np.mean(sum(section.density(frequency) for section in sections if not section.kept)))
        miss = 10 * math.log10((measured + share) / expected)
        print(f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz, {len(frequency)} bins: {miss:+.2f} dB against the fit, "
              f"of which {share / expected:.1%} computed for the sections left out")
        assert len(frequency) >= 40
        assert abs(miss) <= 1.0


def test_sections_start_from_their_stationary_spread(tmp_path):
    """256 sources with their own seeds, drawn once before any section has stepped, spread as
    the sum of the sections' variances, so a short run is as noisy as a long one."""
    binary = model.compile_bench("kevco_noise_start_bench", {"FLICKER_K": FLICKER_K}, tmp_path, noise.SOURCES)
    print("drawing once from 256 noise sources")
    text = model.run_bench(binary, [], tmp_path, tmp_path / "start.log", 60, "noise")
    first = np.array([row[1] for row in model.tagged(text, "noise_first", 2)])
    total = sum(row[2] for row in model.tagged(text, "noise_section", 4))
    print(f"first draws spread {first.var() / total:.3f} times the sections' variance")
    assert len(first) == 256
    assert total == pytest.approx(FLICKER_K * math.log(math.sqrt(10)) * (11 + 2 * math.sqrt(10) / (math.sqrt(10) - 1)), rel=1e-6, abs=0)
    assert first.var() == pytest.approx(total, rel=0.3)


def test_garbled_or_short_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1.0e-10\n2.0e-10\n")
    with pytest.raises(model.ModelError, match="not 3"):
        noise.read_samples(path, 3)
    path.write_text("1.0e-10\n2.0e-1x\n3.0e-10\n")
    with pytest.raises(model.ModelError):
        noise.read_samples(path, 3)
    with pytest.raises(model.ModelError, match="missing"):
        noise.read_samples(tmp_path / "none.txt", 3)
