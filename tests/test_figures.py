"""Bench figure tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"
F_LO, F_RF = 2.44e9, 2.46e9


def window(start=300e-9, length=100e-9, step=1e-12):
    return start + np.arange(round(length / step) + 1) * step


def chain_table(gain, offset, current, swap=False):
    time = window()
    rf = 1e-3 * np.cos(2 * np.pi * F_RF * time + 0.4)
    baseband = 1e-3 * gain * np.cos(2 * np.pi * (F_RF - F_LO) * time - 1.1)
    plus, minus = 0.84 + baseband / 2 + offset / 2, 0.84 - baseband / 2 - offset / 2
    if swap:
        plus, minus = minus, plus
    supply_lo = 1.2 + 4e-3 * np.sin(2 * np.pi * 2 * F_LO * time)
    return {"time": time, "bb_p": plus, "bb_n": minus, "rfin": rf, "isupply": np.full_like(time, current),
            "supply_lo": supply_lo}


def test_tone_gives_the_peak_amplitude_of_each_tone():
    time = window()
    signal = 0.3 * np.cos(2 * np.pi * 20e6 * time + 0.2) + 0.01 * np.sin(2 * np.pi * F_RF * time)
    print("checking two tones on one window")
    assert abs(figures.tone(time, signal, 20e6)) == pytest.approx(0.3, rel=1e-6)
    assert abs(figures.tone(time, signal, F_RF)) == pytest.approx(0.01, rel=1e-4)


def test_tone_refuses_a_window_of_part_periods_or_an_uneven_grid():
    time = window(length=95e-9)
    with pytest.raises(figures.BadData):
        figures.tone(time, np.cos(2 * np.pi * 20e6 * time), 20e6)
    time = window()
    time[10] += 0.3e-12
    with pytest.raises(figures.BadData):
        figures.tone(time, np.cos(2 * np.pi * 20e6 * time), 20e6)


def test_chain_gain_power_and_offset():
    result = figures.chain(chain_table(gain=40, offset=3e-3, current=-5e-3), 1.2, F_LO, F_RF)
    print("chain figures", result)
    assert result["cg_db"] == pytest.approx(20 * math.log10(40), abs=1e-4)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-9)
    assert result["offset_lo_mv"] == pytest.approx(3.0, rel=1e-6)


def test_chain_offset_follows_the_sign_of_the_outputs():
    result = figures.chain(chain_table(gain=40, offset=3e-3, current=-5e-3, swap=True), 1.2, F_LO, F_RF)
    assert result["offset_lo_mv"] == pytest.approx(-3.0, rel=1e-6)
    assert result["cg_db"] == pytest.approx(20 * math.log10(40), abs=1e-4)


def test_chain_refuses_a_supply_that_draws_nothing():
    with pytest.raises(figures.BadData):
        figures.chain(chain_table(gain=40, offset=0, current=+5e-3), 1.2, F_LO, F_RF)


def dbm(amplitude):
    """Power of a peak amplitude into 50 ohm, in dBm"""
    return 10 * math.log10(amplitude ** 2 / (2 * 50.0) / 1e-3)


def leakage_table(amplitudes):
    """The chain's table with LO harmonics of the given peak amplitudes added to v(rfin)."""
    table = chain_table(gain=40, offset=0, current=-5e-3)
    for harmonic, amplitude in amplitudes.items():
        table["rfin"] = table["rfin"] + amplitude * np.cos(2 * np.pi * harmonic * F_LO * table["time"] + 0.3 * harmonic)
    return table


def test_lo_leakage_of_a_known_second_harmonic():
    # 1 mV peak at 2 f_LO into 50 ohm is 10 nW, -50 dBm; a factor of 2 in the power would give -47 or -53 dBm
    result = figures.chain(leakage_table({2: 1e-3}), 1.2, F_LO, F_RF)
    print("leakage of 1 mV at 2 f_LO", result)
    assert result["lo_h2_dbm"] == pytest.approx(-50.0, abs=1e-6)
    assert result["lo_leakage_dbm"] == pytest.approx(-50.0, abs=1e-6)
    # The tone at 2.46 GHz and the other harmonics' bins stay out of it
    assert result["lo_h1_dbm"] < -200 and result["lo_h3_dbm"] < -200 and result["lo_h4_dbm"] < -200
    assert result["cg_db"] == pytest.approx(20 * math.log10(40), abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_lo_leakage_takes_the_largest_harmonic_in_either_order(order):
    amplitudes = dict(zip((1, 2, 3, 4), [0.2e-3, 0.5e-3, 0.1e-3, 2e-3][::order]))
    result = figures.chain(leakage_table(amplitudes), 1.2, F_LO, F_RF)
    for harmonic, amplitude in amplitudes.items():
        assert result[f"lo_h{harmonic}_dbm"] == pytest.approx(dbm(amplitude), abs=1e-6)
    assert result["lo_leakage_dbm"] == pytest.approx(dbm(2e-3), abs=1e-6)


def test_vdd_lo_ripple_is_the_peak_to_peak_over_the_window():
    result = figures.chain(chain_table(gain=40, offset=0, current=-5e-3), 1.2, F_LO, F_RF)
    assert result["vdd_lo_ripple_mv"] == pytest.approx(8.0, rel=1e-3)


def emission_table(amplitudes, periods=10, ripple=4e-3):
    """The emission bench's table: whole LO periods, LO harmonics of the given peak amplitudes on v(rfin)."""
    time = window(start=20e-9, length=periods / F_LO, step=1 / F_LO / 400)
    rfin = np.zeros_like(time)
    for harmonic, amplitude in amplitudes.items():
        rfin = rfin + amplitude * np.cos(2 * np.pi * harmonic * F_LO * time - 0.7 * harmonic)
    supply_lo = 1.2 + ripple / 2 * np.sin(2 * np.pi * 2 * F_LO * time)
    return {"time": time, "rfin": rfin, "supply_lo": supply_lo}


@pytest.mark.parametrize("order", [1, -1])
def test_emission_reads_each_harmonic_and_the_largest_in_either_order(order):
    amplitudes = dict(zip((1, 2, 3, 4), [0.3e-3, 1e-3, 0.05e-3, 0.4e-3][::order]))
    result = figures.emission(emission_table(amplitudes), F_LO)
    print("emission figures", result)
    for harmonic, amplitude in amplitudes.items():
        assert result[f"lo_h{harmonic}_dbm"] == pytest.approx(dbm(amplitude), abs=1e-6)
    assert result["lo_leakage_dbm"] == pytest.approx(-50.0, abs=1e-6)
    assert result["vdd_lo_ripple_mv"] == pytest.approx(4.0, rel=1e-3)


def test_emission_and_chain_measure_a_harmonic_alike():
    chain = figures.chain(leakage_table({4: 0.6e-3}), 1.2, F_LO, F_RF)
    emission = figures.emission(emission_table({4: 0.6e-3}), F_LO)
    print("4 f_LO from the chain", chain["lo_h4_dbm"], "and from the emission bench", emission["lo_h4_dbm"])
    assert emission["lo_h4_dbm"] == pytest.approx(chain["lo_h4_dbm"], abs=1e-6)


def test_emission_refuses_garbled_data(tmp_path):
    table = emission_table({4: 1e-3})
    # A window of part LO periods
    with pytest.raises(figures.BadData):
        figures.emission({name: values[:-37] for name, values in table.items()}, F_LO)
    # A collapsed LO supply
    with pytest.raises(figures.BadData):
        figures.emission(emission_table({4: 1e-3}, ripple=3.0), F_LO)
    # A run without the LO supply, or with no file at all
    del table["supply_lo"]
    with pytest.raises(figures.BadData):
        figures.emission(table, F_LO)
    assert figures.main(["emission", "--dir", str(tmp_path)]) == 1

    # A garbled number in the written file
    write_wrdata(tmp_path / "emission.txt", emission_table({4: 1e-3}))
    assert figures.main(["emission", "--dir", str(tmp_path)]) == 0
    text = (tmp_path / "emission.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "emission.txt").write_text("\n".join(text) + "\n")
    assert figures.main(["emission", "--dir", str(tmp_path)]) == 1


def test_lo_leakage_refuses_garbled_data(tmp_path):
    table = leakage_table({2: 1e-3})
    # A window of part LO periods
    with pytest.raises(figures.BadData):
        figures.lo_leakage(table["time"][:-7], table["rfin"][:-7], F_LO, 50.0)
    # An antenna node without any LO harmonic at all
    time = window()
    with pytest.raises(figures.BadData):
        figures.lo_leakage(time, np.zeros_like(time), F_LO, 50.0)
    # No source resistance
    with pytest.raises(figures.BadData):
        figures.lo_leakage(table["time"], table["rfin"], F_LO, 0.0)
    # A chain run without the LO supply, or with a garbled number in the written file
    del table["supply_lo"]
    with pytest.raises(figures.BadData):
        figures.chain(table, 1.2, F_LO, F_RF)
    write_wrdata(tmp_path / "chain.txt", leakage_table({2: 1e-3}))
    text = (tmp_path / "chain.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "chain.txt").write_text("\n".join(text) + "\n")
    assert figures.main(["chain", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def lna_tables(imbalance_db, phase_deg, gamma, noise_factor):
    frequency = np.linspace(2.36e9, 2.52e9, 17)
    ratio = 10 ** (np.asarray(imbalance_db) / 20) * np.exp(1j * np.radians(180 + np.asarray(phase_deg)))
    minus = -10 * np.exp(-0.7j) * np.ones_like(frequency)
    ac = {"frequency": frequency, "src": np.ones_like(frequency, complex),
          "rfin": (1 + np.asarray(gamma)) / 2 * np.ones_like(frequency, complex),
          "lna_p": ratio * minus, "lna_n": minus}
    referred = np.sqrt((np.asarray(noise_factor) - 1) * 4 * figures.BOLTZMANN * 290 * 50) * np.ones_like(frequency)
    return ac, {"frequency": frequency, "inoise_spectrum": referred}


def run_lna(ac, noise):
    return figures.lna(ac, noise, 50.0, 2.40e9, 2.48e9, (2.40e9, 2.44e9, 2.48e9))


def test_lna_figures_of_a_known_balun():
    ac, noise = lna_tables(0.5, 3.0, 0.2, 2.0)
    result = run_lna(ac, noise)
    print("lna figures", result)
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert result["imbalance_db"] == pytest.approx(0.5, abs=1e-9)
    assert result["phase_error_deg"] == pytest.approx(3.0, abs=1e-9)
    assert result["nf_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-9)
    assert result["imbalance_244_db"] == pytest.approx(0.5, abs=1e-9)
    assert result["phase_error_248_deg"] == pytest.approx(3.0, abs=1e-9)


def test_lna_signed_errors_keep_their_sign():
    ac, noise = lna_tables(-0.4, -2.5, 0.1, 2.0)
    result = run_lna(ac, noise)
    assert result["imbalance_240_db"] == pytest.approx(-0.4, abs=1e-9)
    assert result["phase_error_240_deg"] == pytest.approx(-2.5, abs=1e-9)
    assert result["imbalance_db"] == pytest.approx(0.4, abs=1e-9)
    assert result["phase_error_deg"] == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_lna_takes_the_worst_point_in_the_band_in_either_order(order):
    imbalance = np.zeros(17)
    phase = np.zeros(17)
    factor = np.full(17, 1.5)
    gamma = np.full(17, 0.1)
    # Points 4 and 12 are 2.40 and 2.48 GHz; point 14 lies outside the band
    imbalance[[4, 12]] = [0.3, -0.8][::order]
    phase[[4, 12]] = [-4.0, 1.0][::order]
    factor[[5, 11]] = [2.5, 2.0][::order]
    gamma[[6, 10]] = [0.3, 0.2][::order]
    imbalance[14], phase[14], factor[14], gamma[14] = 3.0, 20.0, 10.0, 0.9
    result = run_lna(*lna_tables(imbalance, phase, gamma, factor))
    assert result["imbalance_db"] == pytest.approx(0.8, abs=1e-9)
    assert result["phase_error_deg"] == pytest.approx(4.0, abs=1e-9)
    assert result["nf_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def startup_table(reference, common, step=10e-9, run=20e-6, vdd=1.2):
    time = np.arange(round(run / step) + 1) * step
    supply = np.minimum(time / 10e-6, 1) * vdd
    return {"time": time, "supply": supply, "ref": reference(time), "cm_out": common(time)}


TARGETS = {"ref": 20e-6, "cm_out": 0.42}


def settle_of(table):
    return figures.settle(table, 1.2, "ref", ["cm_out"], TARGETS, 20.0)


def test_settle_is_zero_when_settled_at_ninety_percent():
    table = startup_table(lambda t: np.full_like(t, 20e-6), lambda t: np.full_like(t, 0.42))
    assert settle_of(table) == 0.0


def test_settle_runs_to_the_last_instant_out_of_tolerance():
    # Passes through its value at 9.4 us, overshoots to 140 %, and returns at 13 us
    def reference(time):
        value = np.where(time < 9.4e-6, 20e-6 * time / 9.4e-6, 28e-6)
        return np.where(time >= 13e-6, 20e-6, value)

    table = startup_table(reference, lambda t: np.full_like(t, 0.42))
    print("overshoot case settles after", settle_of(table), "us")
    assert settle_of(table) == pytest.approx(4.0, abs=0.02)


def test_settle_is_the_run_length_when_a_quantity_never_returns():
    table = startup_table(lambda t: np.where(t < 9.4e-6, 20e-6 * t / 9.4e-6, 28e-6), lambda t: np.full_like(t, 0.42))
    assert settle_of(table) == 20.0
    table = startup_table(lambda t: np.full_like(t, 1e-9), lambda t: np.full_like(t, 0.42))
    assert settle_of(table) == 20.0


def test_settle_watches_the_common_mode_too():
    table = startup_table(lambda t: np.full_like(t, 20e-6), lambda t: np.where(t < 10.5e-6, 0.2, 0.42))
    assert settle_of(table) == pytest.approx(1.5, abs=0.02)


def loop_table(gain, poles, sign=1):
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    loop = sign * gain * np.prod([1 / (1 + s / (2 * np.pi * pole)) for pole in poles], axis=0)
    return {"frequency": frequency, "loop": loop}


def test_phase_margin_of_a_two_pole_loop():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 10 kHz, p2 = 10 MHz: crossing near 7.86 MHz
    poles = (1e4, 1e7)
    frequency = np.logspace(6, 8, 200001)
    magnitude = 1000 / np.sqrt((1 + (frequency / poles[0]) ** 2) * (1 + (frequency / poles[1]) ** 2))
    crossing = frequency[np.argmin(abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / poles[0]) + np.arctan(crossing / poles[1]))
    margin = figures.phase_margin(loop_table(1000, poles))
    print("two-pole margin", margin, "expected", expected)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_refuses_positive_feedback_and_a_loop_without_a_crossing():
    with pytest.raises(figures.BadData):
        figures.phase_margin(loop_table(1000, (1e4, 1e7), sign=-1))
    with pytest.raises(figures.BadData):
        figures.phase_margin(loop_table(0.5, (1e4, 1e7)))


def cascade_values(**changes):
    # Source noise at the LNA output of 1e-16 V2/Hz
    values = {"lna_from_source": math.sqrt(1e-16 / (4 * figures.BOLTZMANN * 290 * 50)), "lna_added_psd": 0.0,
              "baseband_psd_a": 0.0, "baseband_psd_b": 0.0, "baseband_ratio_a": 3.5, "baseband_ratio_b": 3.5,
              "lna_ratio": 10.0}
    return values | changes


def test_phase_margin_counts_the_angle_to_minus_one_past_a_wrap():
    # The phase turns up from 0 through +180 deg and crosses unity at +265 deg, which is -95 deg
    frequency = np.logspace(3, 9, 601)
    share = np.log10(frequency / 1e3) / 6
    magnitude = 28 * 10 ** (-3 * share)
    phase = np.radians(265 * np.log(magnitude / 28) / np.log(1 / 28))
    margin = figures.phase_margin({"frequency": frequency, "loop": magnitude * np.exp(1j * phase)})
    print("margin past a wrap", margin)
    assert margin == pytest.approx(85.0, abs=0.2)


def write_loop(path, name, table):
    rows = [f"frequency {name} {name}"]
    rows += [f"{f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(table["frequency"], table["loop"])]
    path.write_text("\n".join(rows) + "\n")


def test_loops_names_each_margin_by_its_file(tmp_path):
    write_loop(tmp_path / "loop.txt", "loop", loop_table(1000, (1e4, 1e7)))
    write_loop(tmp_path / "loop_vcmi.txt", "loop_vcmi", loop_table(100, (1e4, 1e9)))
    margins = figures.loops(tmp_path)
    print("loop margins", margins)
    assert set(margins) == {"pm_deg", "pm_vcmi_deg"}
    assert 45 < margins["pm_deg"] < 60
    assert margins["pm_vcmi_deg"] > 80
    (tmp_path / "loop.txt").unlink()
    with pytest.raises(figures.BadData):
        figures.loops(tmp_path)


def test_cascade_of_a_noiseless_chain_is_the_lna_alone():
    result = figures.cascade(cascade_values(lna_added_psd=1e-16), 50.0, 0.7)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert result["cg_estimate_db"] == pytest.approx(20 * math.log10(0.7 * 3.5 * 10), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_cascade_adds_baseband_noise_over_twice_the_conversion_gain(order):
    psd = [6e-16, 2e-16][::order]
    values = cascade_values(baseband_psd_a=psd[0], baseband_psd_b=psd[1], baseband_ratio_a=[0.5, 1.5][::order][0],
                            baseband_ratio_b=[0.5, 1.5][::order][1])
    # Mean gain 1, mean baseband noise 4e-16, source noise from both sidebands: F = 1 + 4 / 2
    assert figures.cascade(values, 50.0, 1.0)["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=1e-9)


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(figures.BadData):
        figures.read_table(tmp_path / "absent.txt")
    with pytest.raises(figures.BadData):
        figures.read_table(CASES / "garbled_chain.txt")
    with pytest.raises(figures.BadData):
        figures.read_values(CASES / "garbled_values.txt")
    assert figures.main(["chain", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert figures.main(["chain", "--dir", str(CASES), "--vdd", "nan"]) == 1


def test_read_table_pairs_complex_columns():
    table = figures.read_table(CASES / "complex_ac.txt")
    assert table["a"][1] == pytest.approx(0.5 - 0.25j)
    assert table["frequency"][0] == pytest.approx(1e3)
