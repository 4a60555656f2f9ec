"""Minimum noise measure"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (2.40e9, 2.48e9)
TABLE_HEADER = "frequency m_min nf_min_db nf_db"
OPERATING_POINT = ("cg_current", "cs_current", "output_common_mode")


class NoiseMeasureError(Exception):
    pass


class OperatingPointError(NoiseMeasureError):
    pass


def _square(matrix, name):
    matrix = np.asarray(matrix)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] == 0:
        raise NoiseMeasureError(f"{name} is not a square matrix (shape {matrix.shape})")
    if not np.all(np.isfinite(matrix)):
        raise NoiseMeasureError(f"{name} holds a non-finite number")
    return matrix.astype(complex)


def characteristic_noise_matrix(y, cy):
    """N = -(Y + Y^H)^-1 Cy / (2 k T0), with Y in S and Cy the one-sided current correlation in A^2/Hz.

    Sections 2.2 and 2.A of Millimeter-Wave Receiver and Package Design Close to the Device Activity Limits.
    """
    y, cy = _square(y, "Y"), _square(cy, "Cy")
    if y.shape != cy.shape:
        raise NoiseMeasureError(f"Y is {y.shape[0]} x {y.shape[0]} and Cy is {cy.shape[0]} x {cy.shape[0]}")
    scale = max(np.abs(cy).max(), np.finfo(float).tiny)
    if np.abs(cy - cy.conj().T).max() > 1e-6 * scale:
        raise NoiseMeasureError("Cy is not Hermitian")
    hermitian = y + y.conj().T
    if np.linalg.cond(hermitian) > 1e12:
        raise NoiseMeasureError("Y + Y^H is singular, so the network has no defined noise measure")
    return -np.linalg.solve(hermitian, cy) / (2 * BOLTZMANN * T0)


def noise_measures(n):
    """The eigenvalues of a characteristic noise matrix, which are real, in rising order."""
    values = np.linalg.eigvals(_square(n, "N"))
    largest = np.abs(values).max()

    # Rounded or simulated input leaves a small imaginary part on every eigenvalue
    if np.abs(values.imag).max() > 1e-3 * max(largest, 1e-30):
        raise NoiseMeasureError(f"N has complex eigenvalues {values}, so Y or Cy is not a physical network's")
    return np.sort(values.real)


def smallest_positive(values):
    positive = [value for value in values if value > 0]
    if not positive:
        raise NoiseMeasureError(f"no eigenvalue is positive ({', '.join(f'{value:.4g}' for value in values)}): "
                                "the network has no power gain, as a passive one")
    return float(min(positive))


def minimum_noise_measure(y, cy):
    return smallest_positive(noise_measures(characteristic_noise_matrix(y, cy)))


def noise_figure_db(measure):
    return 10 * math.log10(1 + measure)


def read_table(path):
    """Columns of an ngspice wrdata file with wr_vecnames, by name; a repeated name is the imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise NoiseMeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseMeasureError(f"{path}: no row of data under the header")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise NoiseMeasureError(f"{path}: a row does not have the {len(names)} named columns")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise NoiseMeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise NoiseMeasureError(f"{path}: a value is not a finite number")

    # Pair repeated names into complex columns
    table = {}
    for index, name in enumerate(names):
        if name in table:
            if np.iscomplexobj(table[name]) or names.count(name) != 2:
                raise NoiseMeasureError(f"{path}: the column {name} appears {names.count(name)} times")
            table[name] = table[name] + 1j * data[:, index]
        else:
            table[name] = data[:, index]
    return table


def _column(table, name, path):
    if name not in table:
        raise NoiseMeasureError(f"{path}: no column {name}")
    return table[name]


def port_matrices(path):
    """Frequency, Y and Cy of every point of an .sp run with donoise.

    ngspice gives Cy one-sided in A^2/Hz at the circuit temperature, without the ports' own z0.
    """
    table = read_table(path)
    ports = sum(1 for index in range(1, 100) if f"Y_{index}_{index}" in table)
    if ports == 0:
        raise NoiseMeasureError(f"{path}: no column Y_1_1, so it is no .sp output")
    frequency = _column(table, "frequency", path).real
    y = np.zeros((len(frequency), ports, ports), complex)
    cy = np.zeros_like(y)
    for row in range(ports):
        for col in range(ports):
            for matrix, name in ((y, f"Y_{row + 1}_{col + 1}"), (cy, f"Cy_{row + 1}_{col + 1}")):
                values = _column(table, name, path)
                if not np.iscomplexobj(values):
                    raise NoiseMeasureError(f"{path}: {name} has no imaginary part")
                matrix[:, row, col] = values
    return frequency, y, cy


def noise_figures_db(path, source_ohms=50.0):
    """NF referred to a 290 K source, from .noise with a noiseless source resistor."""
    table = read_table(path)
    frequency = _column(table, "frequency", path).real
    referred = _column(table, "inoise_spectrum", path).real
    return frequency, 10 * np.log10(1 + referred**2 / (4 * BOLTZMANN * T0 * source_ohms))


def band_table(sp_path, noise_path, band=BAND):
    """Rows of frequency, M_min, NF_min and the .noise NF over the band."""
    frequency, y, cy = port_matrices(sp_path)
    noise_frequency, nf_db = noise_figures_db(noise_path)
    if len(frequency) != len(noise_frequency) or np.any(abs(frequency - noise_frequency) > 1e-6 * frequency):
        raise NoiseMeasureError(f"{sp_path} and {noise_path} are not on the same frequencies")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise NoiseMeasureError(f"{sp_path}: fewer than two points in {band[0]:g} to {band[1]:g} Hz")
    rows = []
    for index in np.nonzero(inside)[0]:
        try:
            measure = minimum_noise_measure(y[index], cy[index])
        except NoiseMeasureError as error:
            raise NoiseMeasureError(f"{sp_path} at {frequency[index]:g} Hz: {error}") from None
        rows.append((float(frequency[index]), measure, noise_figure_db(measure), float(nf_db[index])))
    return rows


def write_table(path, rows):
    lines = [TABLE_HEADER] + [f"{frequency:.6e} {measure:.6f} {nf_min:.4f} {nf:.4f}" for frequency, measure, nf_min, nf in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def operating_point(path):
    """CG current, CS current (the balun's supply current less the CG current) and output common mode."""
    table = read_table(path)
    values = {name: _column(table, name, path).real for name in ("cg_current", "supply_current", "output_p", "output_n")}
    if any(len(column) != 1 for column in values.values()):
        raise NoiseMeasureError(f"{path}: an operating point is one row")
    cg, supply, plus, minus = (float(values[name][0]) for name in ("cg_current", "supply_current", "output_p", "output_n"))
    return {"cg_current": cg, "cs_current": supply - cg, "output_common_mode": (plus + minus) / 2}


def check_operating_point(reference, measured, tolerance=0.01):
    """The largest relative deviation from the reference; more than the tolerance raises."""
    deviations = {}
    for name in OPERATING_POINT:
        if name not in reference or name not in measured:
            raise OperatingPointError(f"no {name} to compare")
        if reference[name] <= 0:
            raise OperatingPointError(f"the reference {name} is {reference[name]:.4g}, so the core is not biased")
        deviations[name] = abs(measured[name] - reference[name]) / reference[name]
    wrong = [f"{name} {measured[name]:.5g} against {reference[name]:.5g} ({100 * deviation:.2f} %)"
             for name, deviation in deviations.items() if deviation > tolerance]
    if wrong:
        raise OperatingPointError("the port deck moves the operating point by more than "
                                  f"{100 * tolerance:g} %: " + ", ".join(wrong))
    return max(deviations.values())


def print_table(rows):
    print(f"{'frequency':>12} {'m_min':>9} {'nf_min_db':>10} {'nf_db':>8}")
    for frequency, measure, nf_min, nf in rows:
        print(f"{frequency / 1e9:9.3f} GHz {measure:9.4f} {nf_min:10.3f} {nf:8.3f}")


def run_deck(deck, folder, header, netlist):
    """Run a deck under the corner's header and the cells' netlist, in the run folder."""
    deck = Path(deck).resolve()
    lines = deck.read_text().splitlines()
    if not lines:
        raise NoiseMeasureError(f"{deck}: empty deck")

    # Resolve the deck's own includes against its folder, since it runs from the run folder
    def resolve(line):
        match = re.match(r"""(?i)(\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line)
        return f'{match[1]}"{(deck.parent / match[2]).resolve()}"' if match else line

    body = [lines[0], f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    body += [resolve(line) for line in lines[1:]] + [".end"]
    target = Path(folder) / deck.name
    target.write_text("\n".join(body) + "\n")
    log = target.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"aborted|Timestep too small|no such vector", line)]
    if done.returncode != 0 or errors:
        raise NoiseMeasureError(f"ngspice failed on {target.name} (exit {done.returncode}): "
                                f"{errors[0].strip() if errors else 'see the log'}; see {log}")
    if "Transient op" in text:
        print(f"{target.name}: the operating point converged only through ngspice's transient fallback")
    return log


def bench(core_deck, ports_deck):
    """The command bench: both decks at the corner, the operating point check, then the figures."""
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise NoiseMeasureError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")

    # Run the core with its coils, then at its ports
    print(f"Running {Path(core_deck).name} (operating point and .noise with the coils) at {corner}")
    run_deck(core_deck, folder, header, netlist)
    print(f"Running {Path(ports_deck).name} (operating point and .sp at the three ports) at {corner}")
    run_deck(ports_deck, folder, header, netlist)

    # Compare the operating points
    reference = operating_point(Path(folder) / "noise_core_op.txt")
    measured = operating_point(Path(folder) / "noise_ports_op.txt")
    for name in OPERATING_POINT:
        print(f"{name}: {reference[name]:.6g} with the coils, {measured[name]:.6g} at the ports")
    deviation = check_operating_point(reference, measured)

    # Tabulate and print the figures
    rows = band_table(Path(folder) / "noise_ports_sp.txt", Path(folder) / "noise_core_nf.txt")
    write_table(Path(folder) / "noise_measure.txt", rows)
    print_table(rows)
    print(f"m_min = {max(row[1] for row in rows):.6g}")
    print(f"nf_min_db = {max(row[2] for row in rows):.6g}")
    print(f"nf_db = {max(row[3] for row in rows):.6g}")
    print(f"op_deviation_pct = {100 * deviation:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minimum noise measure of a multiport from ngspice .sp output with donoise")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="print M_min and NF_min beside the .noise NF at each frequency")
    table.add_argument("sp", help="wrdata of Y_i_j and Cy_i_j from .sp with donoise")
    table.add_argument("noise", help="wrdata of inoise_spectrum from .noise with a noiseless 50 ohm source")
    table.add_argument("--out", help="also write the table here")
    run = commands.add_parser("bench", help="run the two decks under signoff and print the figures")
    run.add_argument("core_deck")
    run.add_argument("ports_deck")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            rows = band_table(args.sp, args.noise)
            print_table(rows)
            if args.out:
                write_table(args.out, rows)
        else:
            bench(args.core_deck, args.ports_deck)
    except NoiseMeasureError as error:
        print(f"noise_measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
