"""Channel model tests."""

import math
import subprocess

import numpy as np
import pytest

from kevco import model, posts

CUBIC = (1.0e3, 600.0e3, 40.0e3, -20.0e3)
NOISE_LOG = """control_band 4 1000
control_current 1.26286E-06
control_transconductance 5.05117E-06
control_density 2.21665E-11 1.70673E-12
control_band_rms 1.06139E-10
"""


def cubic(vin):
    return sum(coefficient * vin ** power for power, coefficient in enumerate(CUBIC))


def sweep_log(duty=0.52, first=0.37, skip=None, extra=""):
    lines = []
    for vin in posts.SWEEP_INPUTS:
        if vin == skip:
            continue
        lines += [f"osc_point {vin:g} {cubic(vin):.6f}", f"osc_shape {vin:g} {duty} {first}"]
    return "\n".join(lines) + "\n" + extra


def parameters(**changes):
    points, shapes = model.sweep_figures(sweep_log())
    fitted = model.fit("tt", points, shapes, model.noise_figures(NOISE_LOG))
    for name, value in changes.items():
        assert hasattr(fitted, name)
        setattr(fitted, name, value)
    return fitted


def write_fm(path, frequency, periods, duty=0.5, step=10e-9, start=20e-6):
    time = np.arange(0, start + (periods + 0.7) / frequency, step)
    phase = np.clip((time - start) * frequency, 0, None)
    level = np.where((time >= start) & (phase % 1 < duty), 1.2, 0.0)
    path.write_text("time fm\n" + "".join(f"{t:.12e} {v:.4e}\n" for t, v in zip(time, level)))
    return path


def test_fit_recovers_the_cubic():
    fitted = parameters()
    assert fitted.coefficients == pytest.approx(CUBIC, rel=1e-6)
    assert fitted.frequency(0.25) == pytest.approx(cubic(0.25), rel=1e-9)
    assert fitted.span() == pytest.approx(cubic(0.4) - cubic(0.1), rel=1e-9)


def test_fit_takes_duty_and_rest_phase():
    fitted = parameters()
    assert fitted.duty == pytest.approx(0.52)
    assert fitted.rest_phase == pytest.approx(0.63)


WHITE = 2.1e-12 ** 2
FLICKER = 1.7e-20


def noise_log(white=WHITE, flicker=FLICKER, band_scale=1.0):
    """A control_noise log whose densities at 4 Hz and 1 kHz follow white + flicker / f."""
    low, high = (math.sqrt(white + flicker / frequency) for frequency in model.BAND_HZ)
    band_rms = band_scale * math.sqrt(white * 996 + flicker * math.log(250))
    return (f"control_band 4 1000\ncontrol_current 1.26286E-06\ncontrol_transconductance 5.05117E-06\n"
            f"control_density {low:.6E} {high:.6E}\ncontrol_band_rms {band_rms:.6E}\n")


def test_fit_gives_back_the_white_and_flicker_parts():
    points, shapes = model.sweep_figures(sweep_log())
    fitted = model.fit("tt", points, shapes, model.noise_figures(noise_log()))
    print(fitted.describe())
    assert fitted.white_density ** 2 == pytest.approx(WHITE, rel=1e-4, abs=0)
    assert fitted.flicker_k == pytest.approx(FLICKER, rel=1e-5, abs=0)
    assert fitted.flicker_corner() == pytest.approx(FLICKER / WHITE, rel=1e-4)
    assert fitted.band_miss_db() == pytest.approx(0.0, abs=1e-4)
    assert fitted.transconductance == pytest.approx(5.05117e-6)
    assert "K = 1.7e-20 A^2" in fitted.describe()


def test_fit_of_the_recorded_log_is_within_the_band_total():
    fitted = parameters()
    assert fitted.band_rms == pytest.approx(1.06139e-10, rel=1e-5, abs=0)
    assert abs(fitted.band_miss_db()) <= model.BAND_TOLERANCE_DB


@pytest.mark.parametrize("scale_db, fails", [(0.9, False), (-0.9, False), (1.1, True), (-1.1, True)])
def test_fit_that_misses_the_band_total_by_more_than_1_db_fails(scale_db, fails):
    # A band total scale_db above the fit's leaves the fit that far below it
    text = noise_log(band_scale=10 ** (scale_db / 20))
    if fails:
        with pytest.raises(model.ModelError, match="more than 1 dB"):
            model.flicker_fit(model.noise_figures(text)["density"], model.noise_figures(text)["band_rms"])
    else:
        found = model.noise_figures(text)
        white, flicker = model.flicker_fit(found["density"], found["band_rms"])
        assert flicker == pytest.approx(FLICKER, rel=1e-5)


@pytest.mark.parametrize("white, flicker", [(WHITE, -1e-24), (-1e-24, FLICKER)])
def test_fit_with_a_negative_part_fails(white, flicker):
    found = model.noise_figures(noise_log(white, flicker))
    with pytest.raises(model.ModelError, match="negative"):
        model.flicker_fit(found["density"], found["band_rms"])


@pytest.mark.parametrize("line", ["control_density 2.21665E-11", "control_density 2.21665E-11 1.7O673E-12",
                                  "control_density 2.21665E-11 1.70673E-12 3.0E-12", "control_density -2.21665E-11 1.70673E-12"])
def test_garbled_density_line_fails(line):
    with pytest.raises(model.ModelError):
        model.noise_figures(NOISE_LOG.replace("control_density 2.21665E-11 1.70673E-12", line))


def test_noise_over_another_band_fails():
    with pytest.raises(model.ModelError, match="signal band"):
        model.noise_figures(NOISE_LOG.replace("control_band 4 1000", "control_band 1 1000"))


@pytest.mark.parametrize("line", ["control_band_rms", "control_current", "control_density"])
def test_missing_noise_line_fails(line):
    text = "\n".join(row for row in NOISE_LOG.splitlines() if not row.startswith(line + " "))
    with pytest.raises(model.ModelError):
        model.noise_figures(text)


def test_garbled_noise_line_fails():
    with pytest.raises(model.ModelError, match="unreadable"):
        model.noise_figures(NOISE_LOG.replace("1.26286E-06", "1.26286E-06x"))


def test_missing_sweep_input_fails():
    with pytest.raises(model.ModelError, match="0.2 V"):
        model.sweep_figures(sweep_log(skip=0.2))


def test_garbled_shape_line_fails():
    with pytest.raises(model.ModelError, match="unreadable"):
        model.sweep_figures(sweep_log(extra="osc_shape 0.25 0.5\n"))


def test_a_rest_with_fm_high_fails():
    points, shapes = model.sweep_figures(sweep_log(duty=0.52, first=0.6))
    with pytest.raises(model.ModelError, match="FM is high"):
        model.fit("tt", points, shapes, model.noise_figures(NOISE_LOG))


def test_fm_frequency_of_a_known_square(tmp_path):
    found = model.fm_frequency(write_fm(tmp_path / "fm.txt", 62.5e3, 8), 6)
    assert found == pytest.approx(62.5e3, rel=1e-4)


def test_fm_frequency_needs_enough_periods(tmp_path):
    with pytest.raises(model.ModelError, match="fewer than 6"):
        model.fm_frequency(write_fm(tmp_path / "fm.txt", 62.5e3, 4), 6)


def test_fm_frequency_of_a_cut_file_fails(tmp_path):
    path = write_fm(tmp_path / "fm.txt", 62.5e3, 8)
    path.write_text(path.read_text()[:-15])
    with pytest.raises(posts.counts.WaveformError):
        model.fm_frequency(path, 6)


BENCH_LOG = """model_run clocks 16384 fin 0 middle 0.25 amplitude 0 seed 1
model_fm_periods 2559 0.0163776
model_frequency 156250
"""


def test_fm_periods_give_the_mean_frequency():
    assert model.fm_periods(BENCH_LOG, "log") == pytest.approx(2559 / 0.0163776, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (BENCH_LOG.replace("model_fm_periods 2559 0.0163776\n", ""), "0 lines model_fm_periods"),
    (BENCH_LOG.replace("2559 0.0163776", "0 0"), "fewer than 6"),
    (BENCH_LOG.replace("2559 0.0163776", "5 0.0001"), "fewer than 6"),
    (BENCH_LOG.replace("2559 0.0163776", "2559"), "unreadable"),
    (BENCH_LOG.replace("2559 0.0163776", "2559 0.01637x"), "unreadable"),
    (BENCH_LOG + "model_fm_periods 2559 0.0163776\n", "2 lines"),
])
def test_missing_or_garbled_fm_periods_fail(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.fm_periods(text, "log")


def test_first_count_is_the_first_line(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("79\n80\n80\n")
    assert model.first_count(path) == 79


@pytest.mark.parametrize("text", ["", "7x\n80\n", "512\n", "-3\n"])
def test_garbled_or_empty_count_file_fails(tmp_path, text):
    path = tmp_path / "counts.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.first_count(path)


def test_missing_count_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.first_count(tmp_path / "counts.txt")


def test_model_counts_the_edges_of_its_fm(tmp_path):
    linear = parameters(coefficients=(0.0, 625.0e3, 0.0, 0.0), white_density=0.0, flicker_k=0.0)
    print("running the model at 0.25 V for 16384 clocks")
    sd, counts_file, frequency = model.simulate(linear, tmp_path, 1 << 14, 0.0, 0.25, 0.0)
    bits = np.loadtxt(sd)
    windows = np.loadtxt(counts_file)
    assert frequency == pytest.approx(156.25e3, rel=1e-6)
    assert abs(bits.sum() - 2 * 156.25e3 * len(bits) * 1e-6) <= 1
    assert np.all(np.abs(windows - 80) <= 1)


def test_model_first_window_starts_from_the_rest_phase(tmp_path):
    # The ring starts at phase 0.63 on the edge on which RUN rises, and the window covers FM
    # over the next 255 clock periods: edges at phases 1, 1.52, ... up to 0.63 + 255 us f.
    linear = parameters(coefficients=(0.0, 400.0e3, 0.0, 0.0), white_density=0.0, flicker_k=0.0)
    print("running the model at 0.1 V for 1024 clocks")
    _, counts_file, frequency = model.simulate(linear, tmp_path, 1 << 10, 0.0, 0.1, 0.0)
    end = 0.63 + 40.0e3 * 255e-6
    expected = math.floor(end) + math.floor(end - 0.52)
    assert frequency == pytest.approx(40.0e3, rel=1e-6)
    assert model.first_count(counts_file) == expected == 20


def test_model_places_fm_edges_between_clock_edges(tmp_path):
    # 123 kHz gives a period of 8.13 us. FM that moved only at clock edges would put each rising
    # edge up to 1 us late, which moves the frequency over this run's 24 periods by up to 0.5%.
    linear = parameters(coefficients=(0.0, 123.0e3 / 0.25, 0.0, 0.0), white_density=0.0, flicker_k=0.0)
    print("running the model at 0.25 V for 200 clocks")
    _, _, frequency = model.simulate(linear, tmp_path, 200, 0.0, 0.25, 0.0)
    assert frequency == pytest.approx(123.0e3, rel=1e-6)


def test_a_model_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module kevco_channel_model; endmodule\n")
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.simulate(parameters(), tmp_path, 100, 0.0, 0.25, 0.0,
                       sources=[model.SOURCES[0], broken, *model.SOURCES[2:]])


def test_bench_argument_that_icarus_cannot_read_fails(tmp_path):
    source = tmp_path / "argument.sv"
    source.write_text("module argument;\n    real x;\n    initial begin\n"
                      "        if (!$value$plusargs(\"x=%f\", x)) x = 0.0;\n        $display(\"x %g\", x);\n"
                      "        $finish;\n    end\nendmodule\n")
    binary = tmp_path / "argument.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source)], check=True)
    assert "x 0.1" in model.run_bench(binary, ["+x=0.1"], tmp_path, tmp_path / "good.log", 10, "argument")
    with pytest.raises(model.ModelError, match="could not read"):
        model.run_bench(binary, ["+x=np.float64(0.1)"], tmp_path, tmp_path / "bad.log", 10, "argument")
