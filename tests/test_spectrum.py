"""Spectrum figure tests."""

import math

import numpy as np
import pytest

from kevco import spectrum

RATE = 1e4
FIN = 100.0
BAND = 1000.0
LENGTH = 2 ** 16
AMPLITUDE = 0.5
SIGMA = 0.01
HARMONIC_AMPLITUDES = {2: 0.004, 3: 0.003, 4: 0.002, 5: 0.001}

CLOCK = 1e6
CLOCKS = 2 ** 18
GAIN_HZ_PER_V = 625e3
LOW_HZ = 8.0
LOW_SIGMA = 1.4e-3

KNOWN_SNR_DB = 60.0
KNOWN_TOLERANCE_DB = 0.1


def tone(harmonics=None, seed=1):
    """A sine of AMPLITUDE at FIN between bins, white noise of SIGMA and the given harmonics."""
    time = np.arange(LENGTH) / RATE
    samples = AMPLITUDE * np.sin(2 * np.pi * FIN * time + 0.3)
    for order, amplitude in (harmonics or {}).items():
        samples += amplitude * np.sin(2 * np.pi * order * FIN * time + 0.7 * order)
    return samples + np.random.default_rng(seed).normal(0.0, SIGMA, LENGTH)


def noise_in_band():
    return SIGMA ** 2 * BAND / (RATE / 2)


def accumulator_sd():
    """SD of an ideal phase accumulator driven by the full-span 100 Hz sine."""
    time = np.arange(CLOCKS + 1) / CLOCK
    volts = 0.25 + 0.15 * np.sin(2 * np.pi * 100.0 * time)
    phase = np.cumsum(GAIN_HZ_PER_V * volts / CLOCK)
    square = np.floor(2 * phase) % 2
    return np.abs(np.diff(square))


@pytest.fixture(scope="module")
def sd():
    return accumulator_sd()


def write_lines(path, values):
    path.write_text("".join(f"{value}\n" for value in values))
    return path


def test_sine_amplitude_and_snr():
    figures = spectrum.tone_figures(tone(), RATE, FIN, BAND)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / noise_in_band())
    assert figures["amplitude"] == pytest.approx(AMPLITUDE, rel=0.01)
    assert figures["snr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["signal_bin"] == round(FIN / (RATE / LENGTH))


def test_snr_ignores_harmonics_and_sndr_counts_them():
    plain = spectrum.tone_figures(tone(), RATE, FIN, BAND)
    figures = spectrum.tone_figures(tone(HARMONIC_AMPLITUDES), RATE, FIN, BAND)
    harmonic_power = sum(amplitude ** 2 / 2 for amplitude in HARMONIC_AMPLITUDES.values())
    expected = 10 * math.log10(1 + harmonic_power / noise_in_band())
    assert figures["snr_db"] == pytest.approx(plain["snr_db"], abs=0.5)
    assert figures["snr_db"] - figures["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_harmonics_above_the_band_are_left_out():
    figures = spectrum.tone_figures(tone({2: 0.004}), RATE, FIN, 150.0)
    assert figures["harmonic_power"] == 0
    assert figures["snr_db"] == figures["sndr_db"]


def test_bits_and_counts_are_read(tmp_path):
    bits = spectrum.read_bits(write_lines(tmp_path / "sd.txt", [0, 1, 1, 0]), expected=4)
    counts = spectrum.read_counts(write_lines(tmp_path / "counts.txt", [0, 64, 256]), least=3)
    assert bits.tolist() == [0.0, 1.0, 1.0, 0.0]
    assert counts.tolist() == [0.0, 64.0, 256.0]


def test_truncated_sd_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="cut short"):
        spectrum.read_bits(write_lines(tmp_path / "sd.txt", [0, 1] * 100), expected=256)


@pytest.mark.parametrize("line", ["2", "0.5", "x", "", " 1", "1 0"])
def test_garbled_sd_line_fails(tmp_path, line):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(write_lines(tmp_path / "sd.txt", ["0", "1", line, "0"]))


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="missing"):
        spectrum.read_bits(tmp_path / "none.txt")
    with pytest.raises(spectrum.SpectrumError, match="empty"):
        spectrum.read_counts(write_lines(tmp_path / "counts.txt", []))


@pytest.mark.parametrize("line", ["257", "-1", "12.0", "abc", ""])
def test_bad_count_line_fails(tmp_path, line):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_counts(write_lines(tmp_path / "counts.txt", ["12", line, "40"]))


@pytest.mark.parametrize("full", [1024, 4096, 16384])
def test_counts_up_to_the_window_length_are_read(tmp_path, full):
    path = write_lines(tmp_path / "counts.txt", [0, 257, full])
    assert spectrum.read_counts(path, full=full).tolist() == [0.0, 257.0, float(full)]
    write_lines(path, [0, 257, full + 1])
    with pytest.raises(spectrum.SpectrumError, match=f"from 0 to {full}"):
        spectrum.read_counts(path, full=full)


def test_short_count_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="fewer than"):
        spectrum.read_counts(write_lines(tmp_path / "counts.txt", [10] * 1000), least=1023)


def test_accumulator_snr_on_the_count(sd):
    counts = sd.reshape(-1, spectrum.WINDOW).sum(axis=1)
    figures = spectrum.tone_figures(counts, CLOCK / spectrum.WINDOW, 100.0, 1000.0)
    print(f"count snr_db = {figures['snr_db']:.2f}")
    assert 43.0 <= figures["snr_db"] <= 48.0


def test_accumulator_amplitude_on_sd(sd):
    figures = spectrum.tone_figures(sd, CLOCK, 100.0, 1000.0)
    assert figures["amplitude"] == pytest.approx(2 * GAIN_HZ_PER_V * 0.15 / CLOCK, rel=0.01)


# The accumulator advances exactly 3125 half cycles in every 10 ms period of the sine, so its
# quantization error repeats and lands on harmonics of 100 Hz in the band. It gives 63.70 dB
# with the noise scaled to the whole band, and 62.6 to 73.2 dB as the start phase moves.
@pytest.mark.xfail(strict=True, reason="listed miss: the ideal accumulator at 625 kHz/V gives 63.70 dB on SD, "
                                       "under the 65 dB of the design review's case, because its quantization pattern repeats")
def test_accumulator_snr_on_sd(sd):
    figures = spectrum.tone_figures(sd, CLOCK, 100.0, 1000.0)
    print(f"sd snr_db = {figures['snr_db']:.2f}")
    assert figures["snr_db"] >= 65.0


def test_command_prints_the_figures(tmp_path, sd, capsys):
    sd_file = write_lines(tmp_path / "sd.txt", sd.astype(int))
    count_file = write_lines(tmp_path / "counts.txt", sd.reshape(-1, spectrum.WINDOW).sum(axis=1).astype(int)[:-1])
    argv = [str(sd_file), "--rate", "1e6", "--fin", "100", "--band", "1000",
            "--counts", str(count_file), "--clocks", str(CLOCKS)]
    assert spectrum.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["snr_db", "sndr_db", "count_snr_db"]
    assert all(len(line.split(".")[-1]) == 2 for line in lines)


def test_command_refuses_a_truncated_file(tmp_path, sd, capsys):
    sd_file = write_lines(tmp_path / "sd.txt", sd.astype(int)[:-5])
    assert spectrum.main([str(sd_file), "--clocks", str(CLOCKS)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and "cut short" in captured.err


def test_plot_is_a_small_png(tmp_path, sd):
    path = tmp_path / "sd.png"
    spectrum.plot(path, sd, CLOCK, 100.0, 1000.0, "SD, ideal accumulator")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000


def clock_tone(offset=0.0, low_amplitude=0.0, seed=3):
    """A 100 Hz sine of AMPLITUDE between bins at the clock rate, white noise of LOW_SIGMA, an
    offset and a tone at LOW_HZ that stands for noise under the old 19 Hz start of the sum."""
    time = np.arange(CLOCKS) / CLOCK
    samples = offset + AMPLITUDE * np.sin(2 * np.pi * 100.0 * time + 0.3)
    samples += low_amplitude * np.sin(2 * np.pi * LOW_HZ * time + 1.0)
    return samples + np.random.default_rng(seed).normal(0.0, LOW_SIGMA, CLOCKS)


def test_noise_from_4_to_19_hz_lowers_the_snr():
    plain = spectrum.tone_figures(clock_tone(), CLOCK, 100.0, 1000.0)
    # Size the tone so that, scaled to the band as the kept bins are, it equals the band's noise
    low_power = plain["noise_power"] * plain["noise_bins"] / plain["band_bins"]
    figures = spectrum.tone_figures(clock_tone(low_amplitude=math.sqrt(2 * low_power)), CLOCK, 100.0, 1000.0)
    drop = plain["snr_db"] - figures["snr_db"]
    print(f"an {LOW_HZ:g} Hz tone of the band's noise power lowers the SNR by {drop:.2f} dB")
    assert figures["noise_power"] - plain["noise_power"] == pytest.approx(plain["noise_power"], rel=0.1)
    assert drop == pytest.approx(10 * math.log10(2), abs=0.3)


# One record of 262 noise bins spreads by about 0.43 dB, so only the change is checked here
# and the level is left to the tests of a known SNR.
@pytest.mark.parametrize("offset", [0.4, 5.0, -5.0])
def test_large_offset_leaves_the_snr(offset):
    plain = spectrum.tone_figures(clock_tone(), CLOCK, 100.0, 1000.0)
    figures = spectrum.tone_figures(clock_tone(offset), CLOCK, 100.0, 1000.0)
    print(f"offset {offset:g}: snr_db {figures['snr_db']:.2f}, {plain['snr_db']:.2f} without")
    assert figures["snr_db"] == pytest.approx(plain["snr_db"], abs=0.01)


def white_tone(length, rate, snr_db, seed, harmonic_share=0.0):
    """A 100 Hz sine of AMPLITUDE between bins in white noise that gives snr_db in the 1 kHz band,
    with harmonics 2 to 5 that hold harmonic_share of that noise between them."""
    noise = AMPLITUDE ** 2 / 2 / 10 ** (snr_db / 10)
    time = np.arange(length) / rate
    samples = AMPLITUDE * np.sin(2 * np.pi * FIN * time + 0.3)
    harmonic_amplitude = math.sqrt(2 * harmonic_share * noise / len(spectrum.HARMONICS))
    for order in spectrum.HARMONICS:
        samples += harmonic_amplitude * np.sin(2 * np.pi * order * FIN * time)
    sigma = math.sqrt(noise * (rate / 2) / BAND)
    return samples + np.random.default_rng(seed).normal(0.0, sigma, length), noise


def test_known_snr_of_a_long_record():
    samples, _ = white_tone(2 ** 20, RATE, KNOWN_SNR_DB, seed=5)
    figures = spectrum.tone_figures(samples, RATE, FIN, BAND)
    error = figures["snr_db"] - KNOWN_SNR_DB
    print(f"{figures['band_bins']} band bins: snr_db {figures['snr_db']:.3f} against {KNOWN_SNR_DB:g}")
    assert abs(error) < KNOWN_TOLERANCE_DB
    assert abs(error + 0.5) > KNOWN_TOLERANCE_DB and abs(error - 0.5) > KNOWN_TOLERANCE_DB


# The count's record has the layout of the model's: 262 bins in the band, of which the lobes of
# the tone and harmonics 2 to 5 take 45. Summing the kept bins alone reads 0.82 dB high there,
# which one record's 0.43 dB spread would hide, so the noise is averaged over 128 records.
def test_known_snr_and_sndr_with_the_lobes_of_the_model_record():
    rate = CLOCK / spectrum.WINDOW
    noise, distortion, signal = [], [], []
    for seed in range(128):
        samples, expected_noise = white_tone(1024, rate, KNOWN_SNR_DB, seed, harmonic_share=1.0)
        figures = spectrum.tone_figures(samples, rate, FIN, BAND)
        noise.append(figures["noise_power"])
        distortion.append(figures["noise_power"] + figures["harmonic_power"])
        signal.append(figures["signal_power"])
    assert (figures["noise_bins"], figures["band_bins"]) == (217, 262)

    snr_db = 10 * math.log10(np.mean(signal) / np.mean(noise))
    sndr_db = 10 * math.log10(np.mean(signal) / np.mean(distortion))
    expected_sndr_db = 10 * math.log10(AMPLITUDE ** 2 / 2 / (2 * expected_noise))
    print(f"mean of 128 records: snr_db {snr_db:.3f} against {KNOWN_SNR_DB:g}, "
          f"sndr_db {sndr_db:.3f} against {expected_sndr_db:.3f}")
    for found, expected in ((snr_db, KNOWN_SNR_DB), (sndr_db, expected_sndr_db)):
        assert abs(found - expected) < 0.15
        assert abs(found + 0.5 - expected) > 0.15 and abs(found - 0.5 - expected) > 0.15


def test_density_of_white_noise():
    noise = np.random.default_rng(2).normal(0.0, SIGMA, LENGTH)
    frequency, density = spectrum.density_db(noise, RATE)
    assert frequency[-1] == pytest.approx(RATE / 2)
    assert np.mean(10 ** (density[10:-10] / 10)) == pytest.approx(SIGMA ** 2 / (RATE / 2), rel=0.03)


@pytest.mark.parametrize("fin, band", [
    (1500.0, 1000.0),
    (999.8, 1000.0),
    (0.5, 1000.0),
    (100.0, 6000.0),
    (float("nan"), 1000.0),
])
def test_tone_outside_the_band_fails(fin, band):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_figures(tone(), RATE, fin, band)


def test_short_record_and_bad_samples_fail():
    with pytest.raises(spectrum.SpectrumError, match="too short"):
        spectrum.tone_figures(tone()[:256], RATE, 500.0, BAND)
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.tone_figures(np.append(tone(), np.nan), RATE, FIN, BAND)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.tone_figures(np.ones(LENGTH), RATE, FIN, BAND)
