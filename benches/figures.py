"""Bench figures from ngspice data"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class BadData(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file, by name; a repeated name is the imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadData(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise BadData(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BadData(f"{path}: rows do not match the {len(names)} named columns, or hold a non-finite number")

    # Pair repeated names into complex columns
    table = {}
    for index, name in enumerate(names):
        if name in table:
            table[name] = table[name] + 1j * data[:, index]
        else:
            table[name] = data[:, index].astype(complex) if names.count(name) > 1 else data[:, index]
    return table


def column(table, name):
    if name not in table:
        raise BadData(f"no column {name}; the data has {', '.join(table)}")
    return table[name]


def tone(time, signal, frequency):
    """Complex peak amplitude of one tone, by a single-bin DFT over a window of whole periods."""
    time, signal = np.asarray(time, float), np.asarray(signal)
    steps = np.diff(time)
    if len(time) < 8 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise BadData("the window is not a uniform grid of rising times")
    periods = frequency * (time[-1] - time[0])
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1) or round(periods) < 1:
        raise BadData(f"the window holds {periods:.6f} periods of {frequency:g} Hz, not a whole number")

    # Leave out the closing point, which repeats the first
    kept = slice(0, len(time) - 1)
    phasor = np.exp(-2j * np.pi * frequency * (time[kept] - time[0]))
    return 2 * np.mean(signal[kept] * phasor)


# Harmonics of the LO whose power into the antenna lo_leakage_dbm takes the largest of
LO_HARMONICS = (1, 2, 3, 4)

# A harmonic that cancels to exactly zero reads this floor rather than minus infinity
FLOOR_DBM = -300.0


def lo_leakage(time, rfin, f_lo, source_ohms, harmonics=LO_HARMONICS):
    """Power that the chain sends into the antenna at each LO harmonic, in dBm, and the largest.

    The source holds none of these frequencies, so the power into its resistor is |V_k|^2 / (2 R)
    with V_k the complex peak amplitude of v(rfin) at k f_lo from a single-bin DFT over the window.
    """
    if source_ohms <= 0:
        raise BadData(f"the source resistance {source_ohms:g} ohm is not positive")
    found = {}
    for harmonic in harmonics:
        watts = abs(tone(time, rfin, harmonic * f_lo)) ** 2 / (2 * source_ohms)
        found[f"lo_h{harmonic}_dbm"] = 10 * math.log10(watts / 1e-3) if watts > 0 else FLOOR_DBM
    if all(value == FLOOR_DBM for value in found.values()):
        raise BadData("rfin holds none of the LO harmonics, not even numerical noise")
    found["lo_leakage_dbm"] = max(max(found.values()), FLOOR_DBM)
    return found


def lo_ripple_mv(table):
    """Peak-to-peak ripple of vdd_lo less vss_lo over the window, in mV."""
    supply_lo = column(table, "supply_lo").real
    if np.min(supply_lo) <= 0:
        raise BadData("vdd_lo less vss_lo is not positive over the window")
    return float(np.ptp(supply_lo)) * 1e3


def chain(table, vdd, f_lo, f_rf, source_ohms=50.0):
    time = column(table, "time").real
    differential = column(table, "bb_p") - column(table, "bb_n")
    rf = column(table, "rfin")
    current = column(table, "isupply").real
    baseband = abs(tone(time, differential, f_rf - f_lo))
    antenna = abs(tone(time, rf, f_rf))
    if antenna == 0 or baseband == 0:
        raise BadData("a tone is exactly zero")
    kept = slice(0, len(time) - 1)

    # Count supply current into the circuit as positive
    drawn = -np.mean(current[kept])
    if drawn <= 0:
        raise BadData(f"the supply delivers no current ({drawn:g} A); check the sign of isupply")
    return {"cg_db": 20 * math.log10(baseband / antenna), "power_mw": vdd * drawn * 1e3,
            "offset_lo_mv": float(np.mean(differential[kept].real)) * 1e3,
            "vdd_lo_ripple_mv": lo_ripple_mv(table)} | lo_leakage(time, rf.real, f_lo, source_ohms)


def emission(table, f_lo, source_ohms=50.0):
    time = column(table, "time").real
    rf = column(table, "rfin").real
    return lo_leakage(time, rf, f_lo, source_ohms) | {"vdd_lo_ripple_mv": lo_ripple_mv(table)}


def band_points(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise BadData(f"fewer than two points in {low:g} to {high:g} Hz")
    return inside


def at_frequency(frequency, values, wanted):
    index = int(np.argmin(abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise BadData(f"no point at {wanted:g} Hz")
    return values[index]


def signed_balance(plus, minus):
    """Signed amplitude imbalance (dB) and phase error from 180 degrees of two antiphase outputs."""
    if np.any(np.asarray(minus) == 0):
        raise BadData("an LNA output is exactly zero")
    ratio = np.asarray(plus) / np.asarray(minus)
    return 20 * np.log10(abs(ratio)), np.degrees(np.angle(-ratio))


def lna_curves(ac, noise, source_ohms):
    """S11, signed imbalance and phase error at each frequency of the .ac run, and NF at each of the .noise run."""
    frequency = column(ac, "frequency").real
    source, rfin = column(ac, "src"), column(ac, "rfin")
    plus, minus = column(ac, "lna_p"), column(ac, "lna_n")
    if np.any(source == 0) or np.any(minus == 0):
        raise BadData("a node voltage is exactly zero")

    # Reflection from the port voltage: Gamma = 2 v(rfin) / v(src) - 1
    gamma = 2 * rfin / source - 1
    imbalance, phase_error = signed_balance(plus, minus)

    # Source resistor is noiseless in the deck, so its 290 K noise is added here
    referred = column(noise, "inoise_spectrum").real
    factor = 1 + referred ** 2 / (4 * BOLTZMANN * T0 * source_ohms)
    return {"frequency": frequency, "s11_db": 20 * np.log10(abs(gamma)), "imbalance_db": imbalance,
            "phase_error_deg": phase_error, "noise_frequency": column(noise, "frequency").real,
            "nf_db": 10 * np.log10(factor)}


def lna(ac, noise, source_ohms, low, high, spots):
    curves = lna_curves(ac, noise, source_ohms)
    frequency = curves["frequency"]
    inside = band_points(frequency, low, high)
    figures = {"s11_db": float(np.max(curves["s11_db"][inside])),
               "imbalance_db": float(np.max(abs(curves["imbalance_db"][inside]))),
               "phase_error_deg": float(np.max(abs(curves["phase_error_deg"][inside])))}
    for spot in spots:
        label = f"{spot / 1e7:.0f}"
        figures[f"imbalance_{label}_db"] = float(at_frequency(frequency, curves["imbalance_db"], spot))
        figures[f"phase_error_{label}_deg"] = float(at_frequency(frequency, curves["phase_error_deg"], spot))
    inside = band_points(curves["noise_frequency"], low, high)
    figures["nf_db"] = float(np.max(curves["nf_db"][inside]))
    return figures


def settle(table, vdd, reference_name, common_names, targets, run_us):
    """Time from vdd crossing 90 % to the last instant that any quantity is out of tolerance."""
    time = column(table, "time").real
    supply = column(table, "supply").real
    crossed = np.nonzero(supply >= 0.9 * vdd)[0]
    if len(crossed) == 0:
        raise BadData("vdd never reaches 90 %")
    start = crossed[0]

    # Reference within 5 % of its started value, common modes within 5 % of vdd
    wrong = abs(column(table, reference_name).real - targets[reference_name]) > 0.05 * abs(targets[reference_name])
    for name in common_names:
        wrong |= abs(column(table, name).real - targets[name]) > 0.05 * vdd
    wrong = wrong[start:]
    if wrong[-1]:
        return run_us
    if not wrong.any():
        return 0.0
    last = start + int(np.nonzero(wrong)[0][-1]) + 1
    return (time[last] - time[start]) * 1e6


def phase_margin(table, name="loop"):
    """Angle between T and -1 at the only unity crossing of a loop gain T (closed loop 1 / (1 + T))."""
    frequency = column(table, "frequency").real
    gain = column(table, name)
    if not np.iscomplexobj(gain):
        raise BadData("the loop gain has no imaginary part")
    if abs(np.degrees(np.angle(gain[0]))) > 90:
        raise BadData("the loop gain starts away from 0 deg, so the feedback is not negative")
    magnitude = abs(gain)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise BadData(f"the loop gain crosses unity {len(crossings)} times")
    index = crossings[0]

    # Interpolate T in log magnitude, then take its angle at the crossing
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = low / (low - high)
    turn = np.angle(gain[index + 1] / gain[index])
    angle = np.angle(gain[index] * np.exp(1j * share * turn))
    return 180 - abs(np.degrees(angle))


def loops(folder):
    """Phase margin of each loop gain column (loop, loop_NAME) in the files loop*.txt."""
    figures = {}
    for path in sorted(Path(folder).glob("loop*.txt")):
        table = read_table(path)
        for name in (name for name in table if name.startswith("loop")):
            figures[f"pm{name[4:]}_deg"] = phase_margin(table, name)
    if "pm_deg" not in figures:
        raise BadData(f"no loop gain named loop in {folder}/loop*.txt")
    return figures


def cascade(values, source_ohms, mixer_factor):
    """DSB noise figure of the chain from static-phase .noise and .ac, an estimate.

    The mixer factor is the one of the model (mixer_factor below), taken with the LO running, because
    a static phase times 2 / pi leaves out the IF that the voltage-mode mixer holds on its load.
    """
    # Average the two LO phases
    baseband = (values["baseband_ratio_a"] + values["baseband_ratio_b"]) / 2
    baseband_noise = (values["baseband_psd_a"] + values["baseband_psd_b"]) / 2
    gain = mixer_factor * baseband
    factor = dsb_noise_factor(values["lna_from_source"], values["lna_added_psd"], baseband_noise, gain, source_ohms)
    return {"nf_dsb_db": 10 * math.log10(factor), "cg_estimate_db": 20 * math.log10(gain * values["lna_ratio"])}


def dsb_noise_factor(lna_from_source, lna_added_psd, baseband_psd, gain, source_ohms):
    """DSB noise factor from the LNA's added noise and the baseband noise over the gain from the LNA output."""
    source = 4 * BOLTZMANN * T0 * source_ohms * lna_from_source ** 2
    if source <= 0:
        raise BadData("the source noise at the LNA output is not positive")
    if gain <= 0:
        raise BadData("the conversion gain from the LNA output is not positive")

    # Source noise reaches the output from both sidebands
    return 1 + lna_added_psd / source + baseband_psd / (2 * gain ** 2 * source)


def norton(values, frequency):
    """Norton equivalent of the LNA output: current per volt at rfin, and the shunt R and C."""
    current = complex(values["short_circuit_re"], values["short_circuit_im"])
    admittance = complex(values["admittance_re"], values["admittance_im"])
    if current == 0:
        raise BadData("the LNA gives no short-circuit current")
    if admittance.real <= 0 or admittance.imag <= 0:
        raise BadData(f"the LNA output admittance {admittance:.4g} S is not a resistor and a capacitor")
    return {"siemens": abs(current), "ohms": 1 / admittance.real,
            "farads": admittance.imag / (2 * math.pi * frequency)}


def mixer_factor(values, table, f_lo, f_rf):
    """IF amplitude with the LO running over the LNA-output amplitude that the same drive gives with the LO static."""
    static = abs(complex(values["static_lna_re"], values["static_lna_im"]))
    if static == 0:
        raise BadData("the static LNA output is exactly zero")
    time = column(table, "time").real
    running = abs(tone(time, column(table, "if"), f_rf - f_lo))
    lna_running = abs(tone(time, column(table, "lna"), f_rf))
    return {"mixer_factor": running / static, "lna_running_over_static": lna_running / static}


def two_tone(time, signal, f_one, f_two):
    """Complex amplitudes of two tones and of their third-order products 2 f_one - f_two and 2 f_two - f_one."""
    lower, upper = 2 * f_one - f_two, 2 * f_two - f_one
    if min(f_one, f_two, lower, upper) <= 0 or f_one == f_two:
        raise BadData(f"tones at {f_one:g} and {f_two:g} Hz have no two positive third-order products")
    return {"one": tone(time, signal, f_one), "two": tone(time, signal, f_two),
            "lower": tone(time, signal, lower), "upper": tone(time, signal, upper)}


def intercept(drive, output):
    """Third-order intercept amplitude referred to the drive, from the larger of the two products.

    drive and output are two_tone() results at the input and the output. With a1 x + a3 x^3 and two
    equal tones of amplitude A, each product is 3/4 a3 A^3 and each tone a1 A, so the intercept
    amplitude sqrt(4/3 |a1 / a3|) is A sqrt(tone / product).
    """
    level, carried, product = tone_levels(drive, output)
    return level * math.sqrt(carried / product)


def tone_levels(drive, output):
    """Mean tone amplitude at the drive and at the output, and the larger third-order product."""
    level = (abs(drive["one"]) + abs(drive["two"])) / 2
    carried = (abs(output["one"]) + abs(output["two"])) / 2
    product = max(abs(output["lower"]), abs(output["upper"]))
    if level <= 0 or carried <= 0:
        raise BadData("a tone is exactly zero")
    if product <= 0:
        raise BadData("the third-order products are exactly zero")
    return level, carried, product


def midband_and_pole(frequency, gain):
    """Largest gain of a sweep, and the frequency above it where the gain falls 3 dB (log interpolation)."""
    frequency, magnitude = np.asarray(frequency, float), abs(np.asarray(gain))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise BadData("the sweep does not rise in frequency")
    peak = int(np.argmax(magnitude))
    midband = magnitude[peak]
    below = np.nonzero(magnitude[peak:] < midband / math.sqrt(2))[0]
    if len(below) == 0:
        raise BadData("the gain never falls 3 dB below its largest value within the sweep")
    index = peak + int(below[0])
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = (low - np.log(midband / math.sqrt(2))) / (low - high)
    pole = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return float(midband), pole


def balance(frequency, plus, minus, low, high):
    """Worst amplitude imbalance (dB) and phase error from 180 degrees over a band."""
    inside = band_points(np.asarray(frequency, float), low, high)
    imbalance, phase_error = signed_balance(np.asarray(plus)[inside], np.asarray(minus)[inside])
    return {"imbalance_db": float(np.max(abs(imbalance))), "phase_error_deg": float(np.max(abs(phase_error)))}


def chain_intercept(table, f_lo, f_one, f_two, source_ohms):
    """Input IIP3 of the chain in dBm of available power, from a two-tone transient.

    The source amplitude is read from v(src), the open-circuit voltage behind the source resistor, and
    the output products from v(bb_p) - v(bb_n) at the baseband images of the tones.
    """
    time = column(table, "time").real
    source = two_tone(time, column(table, "src"), f_one, f_two)
    output = two_tone(time, column(table, "bb_p") - column(table, "bb_n"), f_one - f_lo, f_two - f_lo)
    level, carried, product = tone_levels(source, output)
    amplitude = level * math.sqrt(carried / product)
    return {"iip3_dbm": 10 * math.log10(amplitude ** 2 / (8 * source_ohms) / 1e-3),
            "tone_dbm": 10 * math.log10(level ** 2 / (8 * source_ohms) / 1e-3),
            "im3_dbc": 20 * math.log10(product / carried)}


def read_values(path):
    """Lines 'name = number' written by the deck."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, number = line.partition("=")
        try:
            found[name.strip()] = float(number)
        except ValueError:
            raise BadData(f"{path}: can't read '{line.strip()}'") from None
        if not equals or not math.isfinite(found[name.strip()]):
            raise BadData(f"{path}: can't read '{line.strip()}'")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a bench run, from the data that its deck wrote")
    parser.add_argument("bench", choices=["chain", "emission", "lna", "startup", "loop"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    if not math.isfinite(args.vdd) and args.bench in ("chain", "startup"):
        print("figures: vdd is unknown (set SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 1
    try:
        if args.bench == "chain":
            figures = chain(read_table(folder / "chain.txt"), args.vdd, 2.44e9, 2.46e9)
        elif args.bench == "emission":
            figures = emission(read_table(folder / "emission.txt"), 2.44e9)
        elif args.bench == "lna":
            figures = lna(read_table(folder / "lna_ac.txt"), read_table(folder / "lna_noise.txt"), 50.0,
                          2.40e9, 2.48e9, (2.40e9, 2.44e9, 2.48e9))
        elif args.bench == "startup":
            targets = read_values(folder / "started.txt")
            run_us = targets.pop("run_us")
            common = sorted(name for name in targets if name.startswith("cm_"))
            figures = {"settle_us": settle(read_table(folder / "startup.txt"), args.vdd, "ref", common, targets, run_us)}
        else:
            figures = loops(folder)
    except (BadData, KeyError) as error:
        print(f"figures {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
