"""The LO harmonics that the chain sends into the antenna, from mismatch samples, for doc/leakage.rst"""

import argparse
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]
from figures import BadData  # noqa: E402
from model_bench import made_stamp, revision  # noqa: E402

NAMES = ["lo_h1_dbm", "lo_h2_dbm", "lo_h3_dbm", "lo_h4_dbm", "lo_leakage_dbm", "vdd_lo_ripple_mv"]
HEADINGS = ["Run", "f_LO", "2 f_LO", "3 f_LO", "4 f_LO", "Largest", "vdd_lo ripple"]
UNITS = ["", "dBm", "dBm", "dBm", "dBm", "dBm", "mV"]
LIMIT_DBM = -60.0


def read_post(path):
    """The figures that figures.py printed for one run, from its post.log."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BadData(f"{path}: can't read '{line.strip()}'") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise BadData(f"{path}: no {', '.join(missing)}")
    return found


def runs(folder):
    """The nominal run and each sample of the emission bench at tt, in sample order."""
    bench = Path(folder) / "spec" / "emission"
    found = []
    for run in bench.glob("tt*"):
        match = re.fullmatch(r"tt(?:_sample_(\d+))?", run.name)
        if match:
            label = f"sample {match[1]}" if match[1] else "nominal"
            found.append((int(match[1] or 0), label, read_post(run / "post.log")))
    if not any(index for index, _, _ in found):
        raise BadData(f"{bench}: no mismatch sample ran")
    return [(label, values) for _, label, values in sorted(found, key=lambda item: item[0])]


def table(rows):
    cells = [HEADINGS, UNITS] + [[label] + [f"{values[name]:.1f}" if name != "vdd_lo_ripple_mv" else f"{values[name]:.2f}"
                                           for name in NAMES] for label, values in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(HEADINGS))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule] + [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[:2]] + [rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[2:]]
    return lines + [rule]


def report(folder, status, made, target, command):
    """Write doc/leakage.rst from the run, or its failure. Returns 1 when the run gave no figures."""
    folder = Path(folder)
    when, where = made_stamp(made)
    lines = ["LO emission", "===========", "",
             "The emission bench prints lo_leakage_dbm, the largest of the powers at f_LO, 2 f_LO, 3 f_LO and 4 f_LO",
             "that the chain sends into the 50 ohm antenna source, |V_k|^2 / (2 x 50 ohm) from single-bin DFTs of",
             "v(rfin), with the receiver in its package, the LO running and no RF tone. It steps at most 2 ps and",
             "reads a window of whole LO periods after the start has settled. The complementary LO of the bench",
             "leaves the odd harmonics to the small asymmetry of the drawn cells in the nominal run, and the",
             "fixed-seed mismatch samples below show them under mismatch. The limit of the row is -60 dBm.", "",
             f"This page is written by ``{command}`` (``benches/leakage.py``), from ``signoff sim benches/leakage.toml",
             f"emission --corner tt``. The run below was made on {when} {where}, in ``{folder.name}`` under ``build``.", ""]
    # signoff sim also ends with exit status 1 when a row is not met, so the figures decide
    try:
        rows = runs(folder)
    except (BadData, OSError) as error:
        ended = f", and signoff sim ended with exit status {status}" if status else ""
        lines += ["Results", "-------", "", f"The run gave no figures ({error}{ended}). The end of its output follows.",
                  "", "::", ""]
        log = folder.with_suffix(".log")
        tail = log.read_text(errors="replace").splitlines()[-15:] if log.is_file() else ["(no output was kept)"]
        Path(target).write_text("\n".join(lines + [f"   {line}" for line in tail] + [""]))
        print(f"leakage: wrote {target} without figures: {error}", file=sys.stderr)
        return 1
    samples = [values for label, values in rows if label != "nominal"]
    worst = max(values["lo_leakage_dbm"] for values in samples)
    harmonic = max(range(1, 5), key=lambda k: max(values[f"lo_h{k}_dbm"] for values in samples))
    lines += ["Results", "-------", ""] + table(rows) + [""]
    lines += [f"Over {len(samples)} mismatch samples the largest harmonic reaches {worst:.1f} dBm, at {harmonic} f_LO,",
              f"{'within' if worst <= LIMIT_DBM else 'above'} the -60 dBm of the row. A value near -200 dBm or below is numerical zero."]
    if status:
        lines += [f"signoff sim ended with exit status {status}, which it also gives when a row is not met."]
    lines += [""]
    Path(target).write_text("\n".join(lines))
    print(f"leakage: wrote {target}", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="LO harmonics at the antenna from the chain's mismatch samples")
    parser.add_argument("kind", choices=["made", "report"])
    parser.add_argument("--folder", default=str(ROOT / "build" / "leakage"), help="the signoff sim output folder")
    parser.add_argument("--status", type=int, default=0, help="report: exit status of that run")
    parser.add_argument("--made", default=str(ROOT / "build" / "leakage.made"), help="date and commit of the run")
    parser.add_argument("--target", default=str(ROOT / "doc" / "leakage.rst"))
    parser.add_argument("--command", default="make leakage")
    args = parser.parse_args(argv)
    if args.kind == "made":
        Path(args.made).write_text(f"{datetime.date.today().isoformat()} {revision('doc/leakage.rst')}\n")
        return 0
    return report(args.folder, args.status, args.made, args.target, args.command)


if __name__ == "__main__":
    sys.exit(main())
