"""Receiver model and model bench tests"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import figures  # noqa: E402
import model_bench  # noqa: E402
import rxfe_model  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"
F_LO, F_RF = 2.44e9, 2.46e9
ONE = rxfe_model.Device(10, 0.4)
LOAD = rxfe_model.Device(4, 14)


def blocks(**changes):
    known = dict(lna_gain=10.0, rfin_from_source=0.5, lna_from_source=5.0, lna_added_psd=0.0, imbalance_db=0.1,
                 phase_error_deg=1.0, mixer_factor=0.7, baseband_midband=3.0, baseband_pole_hz=40e6, pair_gain=3.2, baseband_psd=0.0,
                 load_drop=0.36, pair=((ONE,), (ONE,)), loads=((LOAD,), (LOAD,)), lna_iip3=1e6, mixer_iip3=1e6,
                 baseband_iip3=1e6, pair_gm_over_id=3.2 / 0.36)
    return rxfe_model.Blocks(**(known | changes))


def window(length, step=2e-12, start=20e-9):
    return start + np.arange(round(length / step) + 1) * step


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# Model equations

def test_conversion_gain_of_known_blocks():
    # 10 x 0.7 x 3 / |1 + j 20 / 40| = 18.78
    expected = 20 * math.log10(10 * 0.7 * 3 / math.sqrt(1.25))
    result = rxfe_model.model_figures(blocks())
    print("known chain gives", result["cg_db"], "dB against", expected)
    assert result["cg_db"] == pytest.approx(expected, abs=1e-9)
    assert rxfe_model.model_figures(blocks(mixer_factor=1.4))["cg_db"] == pytest.approx(expected + 6.0206, abs=1e-3)


def test_noise_factor_adds_the_lna_and_the_baseband_over_both_sidebands():
    source = 4 * figures.BOLTZMANN * figures.T0 * 50 * 25
    gain = 0.7 * 3 / math.sqrt(1.25)
    assert rxfe_model.noise_factor(blocks()) == pytest.approx(1.0)
    assert rxfe_model.noise_factor(blocks(lna_added_psd=source)) == pytest.approx(2.0)
    assert rxfe_model.noise_factor(blocks(baseband_psd=2 * gain ** 2 * source)) == pytest.approx(2.0)
    assert rxfe_model.noise_factor(blocks(lna_added_psd=source, baseband_psd=2 * gain ** 2 * source)) == pytest.approx(3.0)


def test_offset_of_one_pair_device_and_one_load_a_side():
    # Kit figures for W = 10 um, L = 0.4 um and an rppd of 4 um by 14 um
    threshold = 3.9e-3 / 2
    beta = math.sqrt((0.005 / 2) ** 2 + (0.004 / 10) ** 2 + (0.002 / 0.4) ** 2)
    load = math.sqrt((0.015 / math.sqrt(56)) ** 2 + (0.01 / math.sqrt(14) / 4) ** 2 + (0.01 / 2 / 14) ** 2)
    expected = math.sqrt(2 * (3.2 * threshold) ** 2 + 2 * 0.36 ** 2 * (beta ** 2 + load ** 2))
    print("offset sigma", rxfe_model.offset_sigma(blocks()), "expected", expected)
    assert rxfe_model.offset_sigma(blocks()) == pytest.approx(expected, rel=1e-9)


def test_offset_of_a_degenerated_pair_scales_its_current_factor_with_the_gain():
    # Half the gain at the same gm/Id halves the pair's part, and the loads keep theirs
    bare = blocks(load_drop=0.0)
    half = blocks(load_drop=0.0, pair_gain=1.6)
    assert rxfe_model.offset_sigma(half) == pytest.approx(rxfe_model.offset_sigma(bare) / 2, rel=1e-12)


def test_offset_of_two_tail_devices_adds_their_current_through_the_transimpedance():
    # A 120 um by 0.2 um tail at gm/Id 19 carrying 0.48 mA, seen through 600 ohm
    tail = rxfe_model.Device(120, 0.2)
    threshold = 3.9e-3 / math.sqrt(24)
    beta = math.sqrt((0.005 / math.sqrt(24)) ** 2 + (0.004 / 120) ** 2 + (0.002 / 0.2) ** 2)
    each = 600 * 0.48e-3 * math.hypot(19 * threshold, beta)
    plain = rxfe_model.offset_sigma(blocks())
    found = rxfe_model.offset_sigma(blocks(tails=(tail, tail), tail_ohms=600.0, tail_current=0.48e-3, tail_gm_over_id=19.0))
    print("tail part", each, "offset", found, "without tails", plain)
    assert each == pytest.approx(5.2e-3, rel=0.05)
    assert found == pytest.approx(math.sqrt(plain ** 2 + 2 * each ** 2), rel=1e-9)
    with pytest.raises(figures.BadData):
        blocks(tails=(tail,), tail_ohms=0.0, tail_current=0.48e-3, tail_gm_over_id=19.0)


def test_offset_of_two_source_resistors_adds_their_drop_through_the_pair_gain():
    # A 4 um by 3.15 um rppd with 89 mV across it, seen through the pair gain of 3.2
    resistor = rxfe_model.Device(4, 3.15)
    relative = math.sqrt((0.015 / math.sqrt(12.6)) ** 2 + (0.01 / math.sqrt(3.15) / 4) ** 2 + (0.01 / 2 / 3.15) ** 2)
    each = 3.2 * 0.089 * relative
    plain = rxfe_model.offset_sigma(blocks())
    found = rxfe_model.offset_sigma(blocks(sources=(resistor, resistor), source_drop=0.089))
    print("source part", each, "offset", found, "without sources", plain)
    assert each == pytest.approx(1.4e-3, rel=0.05)
    assert found == pytest.approx(math.sqrt(plain ** 2 + 2 * each ** 2), rel=1e-9)
    with pytest.raises(figures.BadData):
        blocks(sources=(resistor,), source_drop=0.0)


def test_offset_of_four_equal_devices_a_side_halves_their_part():
    four = (ONE,) * 4
    alone = rxfe_model.side_sigmas((ONE,))
    shared = rxfe_model.side_sigmas(four)
    assert shared[0] == pytest.approx(alone[0] / 2, rel=1e-12)
    assert shared[1] == pytest.approx(alone[1] / 2, rel=1e-12)
    assert rxfe_model.offset_sigma(blocks(pair=(four, four), load_drop=0.0)) == pytest.approx(
        rxfe_model.offset_sigma(blocks(load_drop=0.0)) / 2, rel=1e-12)


def test_shorter_loads_raise_their_part_of_the_offset():
    short = rxfe_model.Device(4, 1.4)
    assert rxfe_model.load_sigma((short,)) > 3 * rxfe_model.load_sigma((LOAD,))


def test_intercept_of_each_block_referred_to_rfin():
    assert rxfe_model.iip3_volts(blocks(lna_iip3=0.2)) == pytest.approx(0.2, rel=1e-6)
    assert rxfe_model.iip3_volts(blocks(mixer_iip3=2.0)) == pytest.approx(0.2, rel=1e-6)
    assert rxfe_model.iip3_volts(blocks(baseband_iip3=1.4)) == pytest.approx(0.2, rel=1e-6)

    # Three equal contributions add as powers
    equal = blocks(lna_iip3=0.2, mixer_iip3=2.0, baseband_iip3=1.4)
    assert rxfe_model.iip3_volts(equal) == pytest.approx(0.2 / math.sqrt(3), rel=1e-9)


def test_intercept_in_dbm_of_available_power():
    # 0.1 V at rfin with half the source voltage there: 0.2 V open circuit, 0.04 / 400 W = -10 dBm
    assert rxfe_model.available_dbm(blocks(), 0.1) == pytest.approx(-10.0, abs=1e-9)
    found = rxfe_model.model_figures(blocks(lna_iip3=0.1))
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=1e-6)


def test_blocks_refuse_a_missing_side_or_a_bad_parameter():
    with pytest.raises(figures.BadData):
        blocks(pair=((ONE,), ()))
    with pytest.raises(figures.BadData):
        blocks(mixer_factor=-0.7)
    with pytest.raises(figures.BadData):
        blocks(baseband_pole_hz=float("nan"))


# Netlist reader

def test_netlist_reader_finds_pair_and_loads_of_the_baseband_amplifier():
    pair, loads, tails, resistors = rxfe_model.baseband_devices((CASES / "model_netlist.spice").read_text())
    assert resistors == ()
    assert [(tail.width_um, tail.length_um) for tail in tails] == [(pytest.approx(240), pytest.approx(0.2))]
    assert [device.width_um for device in pair[0]] == [pytest.approx(20)]
    assert [device.width_um for device in pair[1]] == [pytest.approx(10), pytest.approx(10)]
    assert pair[1][0].length_um == pytest.approx(0.4)
    assert [(load.width_um, load.length_um) for side in loads for load in side] == [
        (pytest.approx(4), pytest.approx(14)), (pytest.approx(4), pytest.approx(14))]


def test_netlist_reader_takes_merged_fingers_split_loads_and_source_resistors_of_the_drawn_amplifier():
    pair, loads, tails, resistors = rxfe_model.baseband_devices((CASES / "model_extracted_netlist.spice").read_text())
    assert [(device.width_um, device.multiplier, device.area) for device in pair[0]] == [
        (pytest.approx(5), pytest.approx(2), pytest.approx(4))]
    # The one tail's drain is on neither pair source, so it adds no differential offset
    assert tails == ()
    assert [(resistor.width_um, resistor.length_um) for resistor in resistors] == [(pytest.approx(4), pytest.approx(3.15))] * 2
    assert [len(side) for side in loads] == [2, 2]
    assert rxfe_model.load_sigma(loads[0]) == pytest.approx(rxfe_model.load_sigma((rxfe_model.Device(4, 14),)), rel=0.05)


def test_netlist_reader_refuses_a_missing_cell_or_side():
    text = (CASES / "model_netlist.spice").read_text()
    with pytest.raises(figures.BadData):
        rxfe_model.baseband_devices(text.replace(".subckt bb_amp", ".subckt bb_other"))
    with pytest.raises(figures.BadData):
        rxfe_model.baseband_devices(text.replace("XM5 out_p", "XM5 out_x"))
    with pytest.raises(figures.BadData):
        rxfe_model.spice_number("1.4x u")


# Measurements

def test_norton_gives_resistor_and_capacitor():
    found = figures.norton({"short_circuit_re": 0.03, "short_circuit_im": -0.04, "admittance_re": 1e-3,
                            "admittance_im": 2 * math.pi * 2.46e9 * 0.3e-12}, 2.46e9)
    assert found["siemens"] == pytest.approx(0.05)
    assert found["ohms"] == pytest.approx(1000)
    assert found["farads"] == pytest.approx(0.3e-12)


@pytest.mark.parametrize("admittance", [(-1e-3, 4e-3), (1e-3, -4e-3)])
def test_norton_refuses_a_negative_part(admittance):
    with pytest.raises(figures.BadData):
        figures.norton({"short_circuit_re": 0.03, "short_circuit_im": 0, "admittance_re": admittance[0],
                        "admittance_im": admittance[1]}, 2.46e9)


def mixer_run(factor, static, lna_ratio=0.85, sign=1):
    time = window(100e-9)
    table = {"time": time, "lna": cosine(time, lna_ratio * static, F_RF),
             "if": sign * cosine(time, factor * static, F_RF - F_LO, 0.3), "bb": cosine(time, 0.1, F_RF - F_LO)}
    return {"static_lna_re": static * 0.6, "static_lna_im": -static * 0.8}, table


@pytest.mark.parametrize("sign", [1, -1])
def test_mixer_factor_is_running_if_over_static_lna(sign):
    values, table = mixer_run(0.68, 0.05, sign=sign)
    found = figures.mixer_factor(values, table, F_LO, F_RF)
    print("mixer factor", found)
    assert found["mixer_factor"] == pytest.approx(0.68, rel=1e-6)
    assert found["lna_running_over_static"] == pytest.approx(0.85, rel=1e-6)


def cubic(x, gain, third):
    return gain * x + third * x ** 3


def test_two_tone_intercept_of_a_cubic():
    time = window(100e-9)
    amplitude, gain, third = 0.01, 3.0, -40.0
    drive = cosine(time, amplitude, 20e6) + cosine(time, amplitude, 30e6)
    found = figures.intercept(figures.two_tone(time, drive, 20e6, 30e6),
                              figures.two_tone(time, cubic(drive, gain, third), 20e6, 30e6))

    # Tone a1 A + 9/4 a3 A^3, each product 3/4 a3 A^3
    tone = abs(gain * amplitude + 9 / 4 * third * amplitude ** 3)
    expected = amplitude * math.sqrt(tone / abs(3 / 4 * third * amplitude ** 3))
    print("intercept", found, "expected", expected, "small-signal", math.sqrt(4 / 3 * gain / abs(third)))
    assert found == pytest.approx(expected, rel=1e-6)
    assert figures.intercept(figures.two_tone(time, drive, 20e6, 30e6),
                             figures.two_tone(time, cubic(drive, gain, -third), 20e6, 30e6)) == pytest.approx(
        amplitude * math.sqrt((gain * amplitude - 9 / 4 * third * amplitude ** 3) / abs(3 / 4 * third * amplitude ** 3)),
        rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_intercept_takes_the_larger_product_in_either_order(order):
    products = [1e-4, 4e-4][::order]
    output = {"one": 1.0, "two": -1.0, "lower": products[0], "upper": -products[1]}
    assert figures.intercept({"one": 0.1, "two": 0.1}, output) == pytest.approx(0.1 * math.sqrt(1 / 4e-4))


def test_intercept_refuses_zero_products_or_tones():
    with pytest.raises(figures.BadData):
        figures.intercept({"one": 0.1, "two": 0.1}, {"one": 1.0, "two": 1.0, "lower": 0.0, "upper": 0.0})
    with pytest.raises(figures.BadData):
        figures.two_tone(window(100e-9), window(100e-9), 20e6, 40e6)


def test_midband_and_pole_of_a_band_pass():
    frequency = np.logspace(6, 9, 61)
    gain = 3.0 * (1j * frequency / 1e5) / (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 180e6)
    midband, pole = figures.midband_and_pole(frequency, gain)
    print("midband", midband, "pole", pole)
    assert midband == pytest.approx(3.0, rel=1e-3)
    assert pole == pytest.approx(180e6, rel=0.01)


def test_midband_and_pole_refuses_a_sweep_without_a_fall_or_out_of_order():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(figures.BadData):
        figures.midband_and_pole(frequency, 3.0 / (1 + 1j * frequency / 1e10))
    with pytest.raises(figures.BadData):
        figures.midband_and_pole(frequency[::-1], 3.0 / (1 + 1j * frequency / 1e8))


@pytest.mark.parametrize("order", [1, -1])
def test_balance_takes_the_worst_point_in_either_order(order):
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    imbalance, phase = np.zeros(9), np.zeros(9)
    imbalance[[2, 6]] = [0.3, -0.5][::order]
    phase[[3, 5]] = [-2.0, 4.0][::order]
    minus = 0.1 * np.exp(-0.4j) * np.ones(9)
    plus = -minus * 10 ** (imbalance / 20) * np.exp(1j * np.radians(phase))
    found = figures.balance(frequency, plus, minus, 2.40e9, 2.48e9)
    assert found["imbalance_db"] == pytest.approx(0.5)
    assert found["phase_error_deg"] == pytest.approx(4.0)


def chain_tones(source, gain, third, window_ns=200):
    time = window(window_ns * 1e-9, step=5e-12, start=50e-9)
    src = cosine(time, source, 2.460e9) + cosine(time, source, 2.465e9)

    # The baseband image of the tones through a cubic, after an ideal mixer
    drive = cosine(time, source / 2, 20e6) + cosine(time, source / 2, 25e6)
    output = cubic(drive, gain, third)
    return {"time": time, "src": src, "bb_p": 0.84 + output / 2, "bb_n": 0.84 - output / 2}


def test_chain_intercept_in_dbm_of_available_power():
    source, gain, third = 11.25e-3, 25.0, -2000.0
    found = figures.chain_intercept(chain_tones(source, gain, third), F_LO, 2.460e9, 2.465e9, 50.0)
    rfin = source / 2
    tone = abs(gain * rfin + 9 / 4 * third * rfin ** 3)
    product = abs(3 / 4 * third * rfin ** 3)
    expected = 10 * math.log10((source * math.sqrt(tone / product)) ** 2 / 400 / 1e-3)
    print("chain intercept", found, "expected", expected)
    assert found["iip3_dbm"] == pytest.approx(expected, abs=1e-6)
    assert found["tone_dbm"] == pytest.approx(10 * math.log10(source ** 2 / 400 / 1e-3), abs=1e-6)
    assert found["im3_dbc"] == pytest.approx(20 * math.log10(product / tone), abs=1e-6)


def test_chain_intercept_refuses_a_window_of_part_periods():
    with pytest.raises(figures.BadData):
        figures.chain_intercept(chain_tones(11.25e-3, 25.0, -2000.0, window_ns=150), F_LO, 2.460e9, 2.465e9, 50.0)


# Block runs read back


def write_values(path, values):
    path.write_text("* values\n" + "".join(f"{name} = {value!r}\n" for name, value in values.items()))


KNOWN = {"factor": 0.68, "static": 0.05, "midband": 3.0, "pole": 180e6, "mixer_product": 2e-6,
         "baseband_product": 5e-5, "lna_gain": 12.0, "lna_product": 1e-3, "rfin": 0.01}


def write_runs(folder):
    """Block results of a receiver with known parameters, in the files that the decks write."""
    write_values(folder / "cascade.txt", {
        "supply_volts": 1.2, "bias_vbn": 0.49, "bias_vbp": 0.35, "bias_vmix": 0.3, "bias_vcmi": 0.66, "bias_vbb": 0.5,
        "lna_common": 0.38, "bb_common": 0.84, "lna_from_source": 6.0, "lna_ratio": 12.0, "rfin_from_source": 0.5,
        "lna_added_psd": 4e-17, "baseband_psd_a": 3e-16, "baseband_psd_b": 5e-16, "baseband_ratio_a": 3.0,
        "baseband_ratio_b": 3.0,
        "pair_gm_over_id": 10.0, "tail_current": 0.8e-3, "tail_gm_over_id": 15.0, "tail_ohms": 500.0})
    write_values(folder / "mixer.txt", {"static_lna_re": 0.03, "static_lna_im": -0.04})

    frequency = np.linspace(2.40e9, 2.48e9, 9)
    minus = 0.05 * np.exp(0.3j) * np.ones(9)
    write_wrdata(folder / "lna_band.txt", {"frequency": frequency, "lna_p": -minus * 10 ** (0.2 / 20),
                                           "lna_n": minus})

    sweep = np.logspace(6, 9, 61)
    write_wrdata(folder / "baseband_sweep.txt", {"frequency": sweep, "baseband": 3.0 / (1 + 1j * sweep / 180e6),
                                                 "pair": 3.2 / (1 + 1j * sweep / 180e6)})
    write_wrdata(folder / "mixer_baseband.txt", {"frequency": np.array([10e6, 20e6, 30e6, 40e6]),
                                                 "baseband": np.full(4, 3.0 + 0j)})

    # Mixer output: tones of 0.68 x 0.05, and products that the baseband carries on with its own
    time = window(100e-9)
    tone = KNOWN["factor"] * KNOWN["static"]
    at_if = cosine(time, tone, 20e6) + cosine(time, tone, 30e6)
    at_if += cosine(time, KNOWN["mixer_product"], 10e6, 1.0) + cosine(time, KNOWN["mixer_product"], 40e6, 2.0)
    own = cosine(time, KNOWN["baseband_product"], 10e6, -0.5) + cosine(time, KNOWN["baseband_product"], 40e6, 0.7)
    write_wrdata(folder / "mixer_tran.txt", {"time": time, "lna": cosine(time, 0.04, F_RF), "if": at_if,
                                             "bb": 3.0 * at_if + own})

    # LNA: two tones of 10 mV at rfin, 120 mV out, products of 1 mV
    time = window(50e-9)
    rfin = cosine(time, KNOWN["rfin"], 2.46e9) + cosine(time, KNOWN["rfin"], 2.48e9)
    lna = KNOWN["lna_gain"] * rfin + cosine(time, KNOWN["lna_product"], 2.44e9) + cosine(time, 0.5 * KNOWN["lna_product"], 2.50e9)
    write_wrdata(folder / "lna_tones.txt", {"time": time, "rfin": rfin, "lna": lna})


def test_block_runs_give_the_known_parameters(tmp_path):
    write_runs(tmp_path)
    found = rxfe_model.from_runs(tmp_path, CASES / "model_netlist.spice")
    tone = KNOWN["factor"] * KNOWN["static"]
    print("parameters from the block runs", found)
    assert found.mixer_factor == pytest.approx(KNOWN["factor"], rel=1e-6)
    assert found.baseband_midband == pytest.approx(3.0, rel=1e-3)
    assert found.baseband_pole_hz == pytest.approx(180e6, rel=0.01)
    assert found.pair_gain == pytest.approx(3.2, rel=1e-3)
    assert found.imbalance_db == pytest.approx(0.2, rel=1e-6)
    assert found.baseband_psd == pytest.approx(4e-16)
    assert found.load_drop == pytest.approx(0.36)
    assert (found.pair_gm_over_id, found.tail_ohms, found.tail_current, found.tail_gm_over_id) == (10.0, 500.0, 0.8e-3, 15.0)
    assert len(found.tails) == 1
    assert found.mixer_iip3 == pytest.approx(KNOWN["static"] * math.sqrt(tone / KNOWN["mixer_product"]), rel=1e-5)
    assert found.baseband_iip3 == pytest.approx(tone * math.sqrt(3 * tone / KNOWN["baseband_product"]), rel=1e-5)
    assert found.lna_iip3 == pytest.approx(
        KNOWN["rfin"] * math.sqrt(KNOWN["lna_gain"] * KNOWN["rfin"] / KNOWN["lna_product"]), rel=1e-5)


def test_block_runs_without_the_lna_tones_give_no_intercept(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "lna_tones.txt").unlink()
    found = rxfe_model.from_runs(tmp_path, CASES / "model_netlist.spice", with_lna=False)
    assert found.lna_iip3 is None
    assert "iip3_dbm" not in rxfe_model.model_figures(found)
    assert "cg_db" in rxfe_model.model_figures(found)
    with pytest.raises(figures.BadData):
        rxfe_model.iip3_volts(found)


def test_block_runs_take_the_source_drop_of_the_drawn_amplifier_or_refuse_without_it(tmp_path):
    write_runs(tmp_path)
    with pytest.raises(figures.BadData):
        rxfe_model.from_runs(tmp_path, CASES / "model_extracted_netlist.spice")
    with open(tmp_path / "cascade.txt", "a") as values:
        values.write("source_drop = 0.089\n")
    found = rxfe_model.from_runs(tmp_path, CASES / "model_extracted_netlist.spice")
    assert (found.source_drop, len(found.sources), found.tails) == (0.089, 2, ())


@pytest.mark.parametrize("name", ["cascade.txt", "mixer.txt", "lna_band.txt", "baseband_sweep.txt", "mixer_tran.txt",
                                  "mixer_baseband.txt", "lna_tones.txt"])
def test_block_runs_refuse_a_missing_file(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises((figures.BadData, KeyError)):
        rxfe_model.from_runs(tmp_path, CASES / "model_netlist.spice")


def test_block_runs_refuse_garbled_data_or_a_missing_value(tmp_path):
    write_runs(tmp_path)
    shutil.copy(CASES / "garbled_mixer.txt", tmp_path / "mixer.txt")
    with pytest.raises(figures.BadData):
        rxfe_model.from_runs(tmp_path, CASES / "model_netlist.spice")
    write_runs(tmp_path)
    text = (tmp_path / "cascade.txt").read_text()
    (tmp_path / "cascade.txt").write_text(text.replace("lna_ratio", "lna_rate"))
    with pytest.raises(KeyError):
        rxfe_model.from_runs(tmp_path, CASES / "model_netlist.spice")
    write_runs(tmp_path)
    with pytest.raises(figures.BadData):
        rxfe_model.from_runs(tmp_path, tmp_path / "absent.spice")


def test_cascade_uses_the_mixer_factor_it_is_given():
    values = {"lna_from_source": 6.0, "lna_added_psd": 0.0, "baseband_psd_a": 0.0, "baseband_psd_b": 0.0,
              "baseband_ratio_a": 3.0, "baseband_ratio_b": 3.0, "lna_ratio": 12.0}
    found = figures.cascade(values, 50.0, 0.68)
    assert found["cg_estimate_db"] == pytest.approx(20 * math.log10(12 * 0.68 * 3), abs=1e-9)


# Bench command

def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["blocks"]) == 1


def test_deck_takes_the_header_netlist_and_run_folder_includes(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_TEMP": "27"}
    runs = model_bench.Runs(environment)
    with pytest.raises(model_bench.RunFailed):
        runs.write("model_mixer")
    (tmp_path / "blocks.inc").write_text("* settings\n")
    deck = runs.write("model_mixer").read_text().splitlines()
    assert deck[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    assert f'.include "{ROOT / "spice" / "coil.spice"}"' in deck
    assert f'.include "{tmp_path / "blocks.inc"}"' in deck
    assert deck[-1] == ".end"


@pytest.mark.parametrize("line", ["Error: &f_rf: no such variable.", "Note: Transient op finished successfully",
                                  "Warning, ngspice assumes default parameter(s) for ac simulation",
                                  "doAnalyses: TRAN:  Timestep too small", "Error on line 12 :"])
def test_failed_runs_are_recognised(line):
    assert model_bench.FAILED.search(line)


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Doing analysis at TEMP = 27.000000",
                                  "cg_db = 28.4", "Warning: singular matrix:  check node lna_n"])
def test_ordinary_log_lines_pass(line):
    assert not model_bench.FAILED.search(line)


def test_report_writes_figures_or_the_failure(tmp_path):
    folder = tmp_path / "linearity"
    (folder / "spec" / "linearity" / "tt").mkdir(parents=True)
    write_values(folder / "spec" / "linearity" / "tt" / "figures.txt", {
        "chain_iip3_dbm": -14.5, "model_iip3_dbm": -16.2, "tone_dbm": -35.0, "im3_dbc": -41.0,
        "lna_iip3_dbm": -9.0, "mixer_iip3_dbm": -5.6, "baseband_iip3_dbm": -14.8})
    (folder / "spec" / "linearity" / "tt" / "made.txt").write_text("2026-01-02 at commit abc1234\n")
    target = tmp_path / "linearity.rst"
    assert model_bench.report(folder, 0, target, "make linearity") == 0
    text = target.read_text()
    assert "-14.50" in text and "-16.20" in text and "+1.70 dB" in text
    assert "on 2026-01-02 at commit abc1234" in text
    (tmp_path / "linearity.log").write_text("signoff sim ...\nmodel bench linearity: ngspice failed\n")
    assert model_bench.report(folder, 1, target, "make linearity") == 1
    text = target.read_text()
    assert "The run failed (exit status 1)" in text and "ngspice failed" in text
