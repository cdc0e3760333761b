"""Loop-mode noise reader and fit."""

import math

import pytest

from kevco import loop_noise, model

VDD = 1.2
SLOPE = 1.25e-6
DAC = 1.14e-6
BAND = model.BAND_HZ

# pytest.approx takes any two values within 1e-12 as equal unless abs is given, and every
# figure here is far smaller, so each comparison below passes abs=0.

# S_w in A^2/Hz and K in A^2 of each path at SUM
INPUT_PATH = (0.5e-24, 4.0e-22)
DAC_PATH = (2.0e-24, 5.6e-21)


def density(path, frequency):
    white, flicker = path
    return math.sqrt(white + flicker / frequency)


def power(path):
    return model.band_power(*path)


def device_lines(powers, total=None):
    """An integrated noise plot as ngspice prints it, each device split into two sources."""
    lines = [f"onoise_total = {math.sqrt(sum(powers.values())) if total is None else total:.10e}"]
    for element, value in powers.items():
        lines.append(f"onoise_total_{element} = 1.0e-05")
        lines.append(f"onoise_total_{element}_flicker = 0.0")
        lines.append(f"onoise_total_{element}_flicker = {math.sqrt(0.8 * value):.10e}")
        lines.append(f"onoise_total_{element}_idid = {math.sqrt(0.2 * value):.10e}")
        lines.append(f"inoise_total_{element} = {math.sqrt(value) / SLOPE:.10e}")
    return lines


def noise_log(inputs=(0.1, 0.25, 0.4), swap=False, skip=None, extra=(), input_device="n.xloop.xl3.nsg13_lv_pmos",
              dac_device="n.xdac.xsteer.xm3.nsg13_lv_pmos"):
    """A loop_noise log with the two paths above, each held by one device."""
    lines = [f"loop_noise_band {BAND[0]:g} {BAND[1]:g}", f"loop_noise_supply {VDD}"]
    for vin in inputs:
        duty = vin / (0.75 * VDD)
        copy = SLOPE * vin
        lines.append(f"loop_noise_balance {vin:g} {copy:.6e} {copy / duty:.6e} {SLOPE:.6e} 1.2 0.01")
        for level in (1, 0):
            if (vin, level) == skip:
                continue
            paths = [INPUT_PATH, DAC_PATH] if (level == 1) != swap else [INPUT_PATH]
            powers = {input_device: power(INPUT_PATH)}
            if len(paths) == 2:
                powers[dac_device] = power(DAC_PATH)
            total = math.sqrt(sum(powers.values()))
            low, high = (math.sqrt(sum(density(path, frequency) ** 2 for path in paths)) for frequency in BAND)
            lines.append(f"loop_noise_devices {vin:g} {level}")
            lines += device_lines(powers)
            lines.append(f"loop_noise_devices_end {vin:g} {level}")
            lines.append(f"loop_noise_state {vin:g} {level} {total:.10e} {low:.10e} {high:.10e} {SLOPE:.6e}")
    return "\n".join([*lines, *extra]) + "\n"


def test_known_paths_give_back_their_white_level_and_flicker_constant():
    print("reading a log with S_w and K known for both paths")
    for found in loop_noise.estimates("tt", noise_log()):
        duty = found.vin / (0.75 * VDD)
        white = INPUT_PATH[0] + duty ** 2 * DAC_PATH[0]
        flicker = INPUT_PATH[1] + duty ** 2 * DAC_PATH[1]
        print(f"{found.vin:g} V: S_w {found.white:.4e} against {white:.4e}, K {found.flicker_k:.4e} against {flicker:.4e}")
        assert found.input_fit == pytest.approx(INPUT_PATH, rel=0.01, abs=0)
        assert found.dac_fit == pytest.approx(DAC_PATH, rel=0.01, abs=0)
        assert found.white == pytest.approx(white, rel=0.01, abs=0)
        assert found.flicker_k == pytest.approx(flicker, rel=0.01, abs=0)
        assert found.white_density == pytest.approx(math.sqrt(white), rel=0.01, abs=0)


def test_dac_path_is_weighted_by_the_square_of_the_density():
    found = loop_noise.estimates("tt", noise_log())[2]
    duty = 0.4 / 0.9
    print(f"sum {found.sum_power:.4e} A^2 at the duty {duty:.4f}")
    assert found.duty == pytest.approx(duty, rel=1e-6, abs=0)
    assert found.sum_power == pytest.approx(power(INPUT_PATH) + duty ** 2 * power(DAC_PATH), rel=1e-6, abs=0)
    expected = math.sqrt(power(INPUT_PATH) + duty ** 2 * power(DAC_PATH)) / SLOPE
    assert found.referred(found.sum_power) == pytest.approx(expected, rel=1e-6, abs=0)
    assert found.devices["xdac.xsteer.xm3"] == pytest.approx(duty ** 2 * power(DAC_PATH), rel=1e-6, abs=0)
    assert found.devices["xloop.xl3"] == pytest.approx(power(INPUT_PATH), rel=1e-6, abs=0)


def test_op_amps_alone_are_summed_from_both_op_amps():
    found = loop_noise.estimates("tt", noise_log(input_device="n.xamp.xm1.nsg13_lv_pmos"))[1]
    duty = 0.25 / 0.9
    text = found.describe()
    print(text)
    alone = math.sqrt(power(INPUT_PATH)) / SLOPE * 1e6
    assert f"the two op-amps alone {alone:.2f} uV" in text
    both = loop_noise.estimates("tt", noise_log(input_device="n.xamp.xm1.nsg13_lv_pmos",
                                                dac_device="n.xdac.xamp.xm2.nsg13_lv_pmos"))[1]
    alone = math.sqrt(power(INPUT_PATH) + duty ** 2 * power(DAC_PATH)) / SLOPE * 1e6
    assert f"the two op-amps alone {alone:.2f} uV" in both.describe()


def test_swapped_levels_fail():
    print("reading a log whose SD levels are swapped")
    with pytest.raises(model.ModelError, match="no noisier"):
        loop_noise.estimates("tt", noise_log(swap=True))


@pytest.mark.parametrize("extra", [("loop_noise_state 0.25 1 1.2e-10 x 3e-12 1.25e-06",),
                                   ("loop_noise_balance 0.25 3e-07",)])
def test_garbled_line_fails(extra):
    print(f"reading a log with the line {extra[0]!r}")
    with pytest.raises(model.ModelError):
        loop_noise.estimates("tt", noise_log(extra=extra))


def test_missing_state_fails():
    print("reading a log without the run at 0.25 V with SD low")
    with pytest.raises(model.ModelError, match="0.25 V"):
        loop_noise.estimates("tt", noise_log(skip=(0.25, 0)))


def test_missing_input_fails():
    with pytest.raises(model.ModelError, match="0.4 V"):
        loop_noise.estimates("tt", noise_log(inputs=(0.1, 0.25)))


def test_empty_or_cut_device_table_fails():
    print("reading device tables with no sources, and one whose end line is missing")
    with pytest.raises(model.ModelError):
        loop_noise.device_powers(["onoise_total = 1e-10"])
    cut = noise_log().replace("loop_noise_devices_end 0.1 1\n", "")
    with pytest.raises(model.ModelError, match="device table"):
        loop_noise.estimates("tt", cut)


def test_device_sources_must_sum_to_the_total():
    lines = device_lines({"n.xamp.xm1.nsg13_lv_pmos": 1e-20}, total=2e-10)
    with pytest.raises(model.ModelError, match="sum to"):
        loop_noise.device_powers(lines)


def test_devices_are_summed_from_their_sources():
    lines = device_lines({"n.xamp.xm1.nsg13_lv_pmos": 4e-20, "rsensor": 1e-20, "n.xvi.xr1.nr1": 2e-22})
    lines.append("onoise_total_n.xvi.xr1.nr1_body 1/f noise = 1.0e-11")
    lines[0] = f"onoise_total = {math.sqrt(4e-20 + 1e-20 + 2e-22 + 1e-22):.10e}"
    powers = loop_noise.device_powers(lines)
    print(powers)
    assert powers["xamp.xm1"] == pytest.approx(4e-20, rel=1e-6, abs=0)
    assert powers["rsensor"] == pytest.approx(1e-20, rel=1e-6, abs=0)
    assert powers["xvi.xr1"] == pytest.approx(3e-22, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [("a.x1", "b.x2", "c.x3"), ("c.x3", "b.x2", "a.x1")])
def test_largest_shares_in_either_order(order):
    shares = {"a.x1": 1.0, "b.x2": 3.0, "c.x3": 2.0}
    values = {name: shares[name] for name in order}
    print(f"shares in the order {order}")
    assert loop_noise.largest(values, 2) == [("b.x2", 3.0), ("c.x3", 2.0)]
    assert loop_noise.largest({"a.x1": 5.0, "b.x2": 1.0}, 1) == [("a.x1", 5.0)]
    assert loop_noise.largest({"a.x1": 1.0, "b.x2": 5.0}, 1) == [("b.x2", 5.0)]


def test_source_interpolates_between_the_inputs():
    found = loop_noise.estimates("tt", noise_log())
    white, flicker = loop_noise.source(found, 0.175)
    print(f"source at 0.175 V: S_w {white:.4e}, K {flicker:.4e}")
    assert white == pytest.approx((found[0].white + found[1].white) / 2, rel=1e-6, abs=0)
    assert flicker == pytest.approx((found[0].flicker_k + found[1].flicker_k) / 2, rel=1e-6, abs=0)
    assert loop_noise.source(found, 0.4) == (found[2].white, found[2].flicker_k)
    with pytest.raises(model.ModelError, match="covers"):
        loop_noise.source(found, 0.45)
