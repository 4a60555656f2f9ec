"""Minimum noise measure tests"""

import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import noise_measure as nm  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"
KT0 = nm.BOLTZMANN * nm.T0
BAND = np.linspace(2.40e9, 2.48e9, 9)


def case(name):
    return tomllib.loads((CASES / name).read_text())


def matrix(rows):
    return np.array([[complex(word) for word in row] for row in rows])


def transistor(omega, values):
    """Y and Cy of the section 2.3 transistor (gate and drain ports, source grounded)."""
    s = 1j * omega
    gm, rg, c_mu, c_pi = values["gm"], values["rg"], values["c_mu"], values["c_pi"]
    y = np.array([[(c_pi + c_mu) * s, -c_mu * s],
                  [gm - c_mu * s, (rg * c_pi * s + gm * rg + 1) * c_mu * s]]) / (rg * (c_pi + c_mu) * s + 1)
    drain = np.array([[0, 0], [0, 4 * KT0 * values["gamma"] * gm]])
    gate = y @ np.array([[4 * KT0 * rg, 0], [0, 0]]) @ y.conj().T
    return y, drain + gate


def closed_form(omega, values, sign=1):
    """Both eigenvalues of the section 2.3 characteristic matrix, with gds = 0."""
    gm, rg, c_mu, c_pi = values["gm"], values["rg"], values["c_mu"], values["c_pi"]
    omega_t = gm / (c_mu + c_pi)
    gain = (omega_t / omega) ** 2 / (4 * rg * gm * c_mu / (c_mu + c_pi))
    kappa = values["gamma"] * gm * rg * (omega / omega_t) ** 2
    root = math.sqrt(4 * kappa + (2 * kappa - 1 / (2 * gain)) ** 2)
    return (2 * kappa + 1 / (2 * gain) + sign * root) / (1 - 1 / gain)


def diagonal_network(measures, seed=3):
    """Y and Cy whose characteristic matrix has exactly these eigenvalues, mixed by a fixed congruence."""
    conductance = 1e-3
    y = np.diag([(-conductance if value > 0 else conductance) + 1j * 2e-3 * index for index, value in enumerate(measures)])
    cy = np.diag([4 * KT0 * conductance * abs(value) for value in measures]).astype(complex)
    mixing = np.random.default_rng(seed).normal(size=(len(measures),) * 2) + 1j * np.eye(len(measures))
    return mixing.conj().T @ y @ mixing, mixing.conj().T @ cy @ mixing



def transistor_sp_output(path, values):
    columns = {"frequency": BAND}
    matrices = [transistor(2 * math.pi * frequency, values) for frequency in BAND]
    for label, which in (("Y", 0), ("Cy", 1)):
        for row in range(2):
            for col in range(2):
                columns[f"{label}_{row + 1}_{col + 1}"] = np.array([pair[which][row, col] for pair in matrices])
    write_wrdata(path, columns)


# Single transistor

def test_table_21_does_not_give_its_own_ft_and_fmax():
    # The table's f_T and f_max do not follow from its gm, capacitances and Rg, so the tests below
    # derive omega_T and U from those values with gds = 0 instead of taking the printed ones
    values = case("single_transistor.toml")
    ft = values["gm"] / (values["c_mu"] + values["c_pi"]) / (2 * math.pi)
    fmax = ft / math.sqrt(4 * values["rg"] * values["gm"] * values["c_mu"] / (values["c_mu"] + values["c_pi"]))
    print(f"derived f_T {ft / 1e9:.1f} GHz, f_max {fmax / 1e9:.1f} GHz")
    assert ft == pytest.approx(331.6e9, rel=1e-3) and ft != pytest.approx(values["table_ft"], rel=0.02)
    assert fmax == pytest.approx(478.6e9, rel=1e-3) and fmax != pytest.approx(values["table_fmax"], rel=0.02)


@pytest.mark.parametrize("frequency", [2.44e9, 20e9, 140e9, 300e9])
def test_single_transistor_matches_the_closed_form(frequency):
    values = case("single_transistor.toml")
    omega = 2 * math.pi * frequency
    y, cy = transistor(omega, values)
    measures = nm.noise_measures(nm.characteristic_noise_matrix(y, cy))
    expected = closed_form(omega, values)
    print(f"{frequency / 1e9:g} GHz: eigenvalues {measures}, closed form {expected:.6g}")
    assert nm.minimum_noise_measure(y, cy) == pytest.approx(expected, rel=1e-9)
    assert measures[0] == pytest.approx(closed_form(omega, values, sign=-1), rel=1e-9)
    assert measures[0] < 0


def test_single_transistor_at_low_frequency_follows_the_linear_law():
    values = case("single_transistor.toml")
    omega = 2 * math.pi * 2.44e9
    linear = math.sqrt(4 * values["gamma"] * values["gm"] * values["rg"]) * omega * (values["c_mu"] + values["c_pi"]) / values["gm"]
    measure = nm.minimum_noise_measure(*transistor(omega, values))
    print(f"M_min {measure:.5f} against the low-frequency law {linear:.5f}")
    assert measure == pytest.approx(linear, rel=0.03)


# Three-port balun of section 3.4

def test_printed_characteristic_matrix_gives_the_printed_eigenvalues():
    # The printed eigenvalues are cut, not rounded (0.5668 appears as 0.566), so each may be off by
    # one unit of its last digit
    values = case("balun_three_port.toml")
    measures = nm.noise_measures(matrix(values["characteristic"]))
    print("eigenvalues of the printed N", measures)
    for found, printed in zip(measures, values["eigenvalues"]):
        digits = len(str(printed).split(".")[1])
        assert found == pytest.approx(printed, abs=10.0 ** -digits)
    assert nm.smallest_positive(measures) == pytest.approx(0.566, abs=1e-3)


def test_rounded_y_and_cy_give_the_printed_measure_within_their_rounding():
    values = case("balun_three_port.toml")
    y, correlation = matrix(values["y"]), matrix(values["correlation"])
    measure = nm.minimum_noise_measure(y, 4 * KT0 * correlation)
    print(f"M_min from the rounded matrices {measure:.4f}, printed 0.566")
    assert nm.noise_measures(nm.characteristic_noise_matrix(y, 4 * KT0 * correlation)) == pytest.approx([-6.93, -0.31, 0.601], abs=0.01)

    # Tolerance: the first-order worst case of half a unit in the fourth decimal of every printed
    # entry (real and imaginary parts of Y, and of Cy kept Hermitian), from plain numpy
    def smallest(y, correlation):
        found = np.linalg.eigvals(-2 * np.linalg.solve(y + y.conj().T, correlation)).real
        return found[found > 0].min()

    step, half_unit, base, tolerance = 1e-8, 0.5e-4, smallest(y, correlation), 0.0
    for row in range(3):
        for col in range(3):
            for unit in (1, 1j):
                nudge = np.zeros((3, 3), complex)
                nudge[row, col] = unit * step
                tolerance += abs(smallest(y + nudge, correlation) - base) / step * half_unit
                if col > row:
                    tolerance += abs(smallest(y, correlation + nudge + nudge.conj().T) - base) / step * half_unit
                elif col == row and unit == 1:
                    tolerance += abs(smallest(y, correlation + nudge) - base) / step * half_unit
    print(f"tolerance from the rounding {tolerance:.3f}")
    assert 0.05 < tolerance < 0.566 / 2
    assert measure == pytest.approx(0.566, abs=tolerance)


# Passive networks and the choice of eigenvalue

def test_resistor_network_has_no_positive_measure_and_raises():
    conductance = np.array([[1 / 200 + 1 / 1000, -1 / 1000, 0], [-1 / 1000, 1 / 1000 + 1 / 500, -1 / 500], [0, -1 / 500, 1 / 500 + 1 / 50]])
    for kelvin in (nm.T0, 358.15):
        cy = 4 * nm.BOLTZMANN * kelvin * conductance
        measures = nm.noise_measures(nm.characteristic_noise_matrix(conductance.astype(complex), cy))
        print(f"resistors at {kelvin} K: eigenvalues {measures}")
        assert measures == pytest.approx([-kelvin / nm.T0] * 3, rel=1e-9)
        with pytest.raises(nm.NoiseMeasureError, match="no eigenvalue is positive"):
            nm.minimum_noise_measure(conductance, cy)


@pytest.mark.parametrize("measures", [[0.9, 0.4, -2.0], [-2.0, 0.4, 0.9], [0.4, -2.0, 0.9]])
def test_smallest_positive_eigenvalue_is_picked_in_any_order(measures):
    y, cy = diagonal_network(measures)
    print(f"network built for {measures}")
    assert nm.noise_measures(nm.characteristic_noise_matrix(y, cy)) == pytest.approx(sorted(measures), rel=1e-9)
    assert nm.minimum_noise_measure(y, cy) == pytest.approx(0.4, rel=1e-9)


def test_smallest_positive_refuses_an_all_negative_list_in_both_orders():
    assert nm.smallest_positive([2.5, -1.0, 0.7]) == 0.7
    assert nm.smallest_positive([0.7, -1.0, 2.5]) == 0.7
    for values in ([-0.3, -4.0], [-4.0, -0.3]):
        with pytest.raises(nm.NoiseMeasureError):
            nm.smallest_positive(values)


def test_malformed_matrices_raise():
    y, cy = diagonal_network([0.5, -1.0])
    with pytest.raises(nm.NoiseMeasureError, match="not Hermitian"):
        nm.characteristic_noise_matrix(y, cy + np.array([[0, 1e-25], [0, 0]]))
    with pytest.raises(nm.NoiseMeasureError, match="square"):
        nm.characteristic_noise_matrix(y[:1], cy)
    with pytest.raises(nm.NoiseMeasureError, match="singular"):
        nm.characteristic_noise_matrix(np.array([[1j, 0], [0, 1e-3]]), cy)


# ngspice's Cy

def test_ngspice_cy_is_one_sided_in_a2_per_hz(tmp_path):
    # A resistor R gives 4kT/R at the circuit's 27 C, with the ports' own 50 ohm left out
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the units of Cy can't be checked")
    shutil.copy(CASES / "resistor_ports.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "resistor_ports.sp"], cwd=tmp_path, capture_output=True, text=True)
    print("ngspice exit", done.returncode)
    assert done.returncode == 0, done.stdout[-2000:]
    frequency, y, cy = nm.port_matrices(tmp_path / "resistor_sp.txt")
    four_kt = 4 * nm.BOLTZMANN * 300.15
    assert len(frequency) == 3
    assert y[0] == pytest.approx(np.array([[1 / 200 + 1 / 1000, -1 / 1000], [-1 / 1000, 1 / 1000]]), rel=1e-6, abs=1e-12)
    assert cy[0].real == pytest.approx(four_kt * np.array([[1 / 200 + 1 / 1000, -1 / 1000], [-1 / 1000, 1 / 1000]]), rel=1e-6)
    with pytest.raises(nm.NoiseMeasureError, match="no eigenvalue is positive"):
        nm.minimum_noise_measure(y[0], cy[0])


# Reading .sp and .noise output

def test_table_command_gives_the_transistor_measure_beside_the_noise_figure(tmp_path, capsys):
    values = case("single_transistor.toml")
    transistor_sp_output(tmp_path / "sp.txt", values)
    write_wrdata(tmp_path / "nf.txt", {"frequency": BAND, "inoise_spectrum": np.full(9, math.sqrt(4 * KT0 * 50))})
    assert nm.main(["table", str(tmp_path / "sp.txt"), str(tmp_path / "nf.txt"), "--out", str(tmp_path / "table.txt")]) == 0
    lines = (tmp_path / "table.txt").read_text().splitlines()
    print("\n".join(lines[:3]))
    assert lines[0] == "frequency m_min nf_min_db nf_db" and len(lines) == 10
    frequency, measure, nf_min, nf = map(float, lines[5].split())
    assert frequency == pytest.approx(2.44e9)
    assert measure == pytest.approx(closed_form(2 * math.pi * 2.44e9, values), rel=1e-5)
    assert nf_min == pytest.approx(10 * math.log10(1 + measure), abs=1e-4)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert "2.440 GHz" in capsys.readouterr().out


def test_noise_figure_refers_the_source_to_290_k(tmp_path):
    write_wrdata(tmp_path / "nf.txt", {"frequency": BAND[:2], "inoise_spectrum": [math.sqrt(4 * KT0 * 50), math.sqrt(3 * 4 * KT0 * 50)]})
    _, nf_db = nm.noise_figures_db(tmp_path / "nf.txt")
    assert nf_db == pytest.approx([10 * math.log10(2), 10 * math.log10(4)], abs=1e-6)


@pytest.mark.parametrize("name", ["absent_sp.txt", "garbled_sp.txt", "sp_without_cy.txt", "truncated_sp.txt"])
def test_missing_or_garbled_sp_output_fails(tmp_path, name):
    write_wrdata(tmp_path / "nf.txt", {"frequency": BAND, "inoise_spectrum": np.full(9, 1e-9)})
    with pytest.raises(nm.NoiseMeasureError):
        nm.port_matrices(CASES / name)
    code = nm.main(["table", str(CASES / name), str(tmp_path / "nf.txt")])
    print(f"{name}: exit {code}")
    assert code != 0


def test_command_line_exits_non_zero_on_a_garbled_file(tmp_path):
    write_wrdata(tmp_path / "nf.txt", {"frequency": BAND, "inoise_spectrum": np.full(9, 1e-9)})
    done = subprocess.run([sys.executable, str(ROOT / "model/noise_measure.py"), "table", str(CASES / "garbled_sp.txt"), str(tmp_path / "nf.txt")],
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 1 and "garbled_sp.txt" in done.stderr


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert nm.main(["bench", str(ROOT / "benches/noise_core.sp"), str(ROOT / "benches/noise_ports.sp")]) == 1


# Operating point check

REFERENCE = {"cg_current": 1.5e-3, "cs_current": 2.2e-3, "output_common_mode": 0.39}


def test_operating_point_takes_the_cs_current_from_the_supply():
    point = nm.operating_point(CASES / "core_op.txt")
    print("operating point", point)
    assert point == pytest.approx(REFERENCE, rel=1e-9)


@pytest.mark.parametrize("name", list(REFERENCE))
@pytest.mark.parametrize("factor", [1.015, 0.985])
def test_operating_point_off_by_more_than_one_percent_fails_in_both_orders(name, factor):
    moved = REFERENCE | {name: REFERENCE[name] * factor}
    for reference, measured in ((REFERENCE, moved), (moved, REFERENCE)):
        with pytest.raises(nm.OperatingPointError, match=name):
            nm.check_operating_point(reference, measured)


def test_operating_point_within_one_percent_passes_and_gives_the_worst():
    measured = {"cg_current": 1.5e-3 * 1.004, "cs_current": 2.2e-3 * 0.993, "output_common_mode": 0.39}
    assert nm.check_operating_point(REFERENCE, measured) == pytest.approx(0.007, rel=1e-6)
    assert nm.check_operating_point(measured, REFERENCE) == pytest.approx(0.007 / 0.993, rel=1e-6)


def test_operating_point_of_an_unbiased_core_fails():
    with pytest.raises(nm.OperatingPointError, match="not biased"):
        nm.check_operating_point(REFERENCE | {"cg_current": 0.0}, REFERENCE)
    with pytest.raises(nm.OperatingPointError, match="no cs_current"):
        nm.check_operating_point(REFERENCE, {"cg_current": 1.5e-3, "output_common_mode": 0.39})
