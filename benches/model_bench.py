"""Model, cascade and linearity bench commands"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import figures  # noqa: E402
import rxfe_model  # noqa: E402
from figures import BadData  # noqa: E402

# Each mixer-deck tone is the Norton current of 5 mV at rfin. On the drawn core at tt this kept the IF
# within 0.04 % of five times its value at 1 mV, and put the mixer's own products 63 dB under the tones,
# where the transient resolves them.
MIXER_RFIN_AMPLITUDE = 5e-3

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such (variable|vector|command)|"
                    r"can't evaluate|undefined parameter|unable to open|too (few|many) parameters|assumes default parameter|"
                    r"transient op finished|is not a valid")


class RunFailed(Exception):
    pass


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


class Runs:
    """Block decks run by ngspice in the bench's folder, with signoff's header and netlist."""

    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise RunFailed(f"{', '.join(missing)} not set; run this through signoff sim or signoff run")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.temperature = float(environment["SIGNOFF_TEMP"])
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise RunFailed(f"{path}: no such file or folder")

    def write(self, name):
        """The deck with the header and netlist first, and each include found beside it or in the run folder."""
        source = ROOT / "benches" / f"{name}.sp"
        lines = source.read_text().splitlines()
        deck = [lines[0], f'.include "{self.header}"', f'.include "{self.netlist}"']
        for line in lines[1:]:
            match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if match:
                beside, local = (source.parent / match[1]).resolve(), self.folder / match[1]
                found = beside if beside.is_file() else local
                if not found.is_file():
                    raise RunFailed(f"{source.name} includes {match[1]}, which is neither in benches nor in {self.folder}")
                line = f'.include "{found}"'
            deck.append(line)
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(deck) + "\n.end\n")
        return path

    def run(self, name, about):
        progress(f"running {name}.sp, {about}")
        deck = self.write(name)
        log = self.folder / f"{name}.log"
        started = os.times()
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        ended = os.times()
        cpu = ended.children_user + ended.children_system - started.children_user - started.children_system
        progress(f"{name}.sp took {cpu:.1f} s of CPU")
        text = log.read_text(errors="replace")
        found = [line.strip() for line in text.splitlines() if FAILED.search(line)]
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if done.returncode != 0 or found:
            raise RunFailed(f"ngspice failed on {name}.sp ({found[0] if found else f'exit code {done.returncode}'}); see {log}")
        if not temperatures:
            raise RunFailed(f"{name}.sp ran no analysis; see {log}")
        if any(abs(value - self.temperature) > 0.01 for value in temperatures):
            raise RunFailed(f"{name}.sp ran at {sorted(temperatures)} C, not {self.temperature:g} C")
        return text

    def blocks(self, with_lna=True):
        """Run the block decks in order: each later deck takes its bias and drive from the earlier ones."""
        self.run("cascade", "the receiver with the LO static: LNA gain and noise, baseband gain, pole and noise")
        static = figures.read_values(self.folder / "cascade.txt")
        self.run("model_norton", "the LNA's Norton equivalent at the tone")
        norton = figures.norton(figures.read_values(self.folder / "norton.txt"), rxfe_model.F_RF)
        settings = {name: static[name] for name in ("bias_vbn", "bias_vbp", "bias_vmix", "bias_vcmi", "bias_vbb", "lna_common")}
        settings |= {"norton_amp": norton["siemens"] * MIXER_RFIN_AMPLITUDE, "norton_ohms": norton["ohms"],
                     "norton_farads": norton["farads"]}
        (self.folder / "blocks.inc").write_text("* Block settings of this corner\n"
                                                + "".join(f".param {name}={value:.9g}\n" for name, value in settings.items()))
        self.run("model_mixer", "the mixer driven by that Norton equivalent, LO static and running (two tones)")
        if with_lna:
            self.run("model_lna", "the receiver with two tones and the LO static, for the LNA's products")
        return static

    def cascade(self, static):
        mixer = figures.mixer_factor(figures.read_values(self.folder / "mixer.txt"),
                                     figures.read_table(self.folder / "mixer_tran.txt"), rxfe_model.F_LO, rxfe_model.F_RF)
        return figures.cascade(static, rxfe_model.SOURCE_OHMS, mixer["mixer_factor"]) | {
            "mixer_factor_db": 20 * math.log10(mixer["mixer_factor"])}

    def model(self, with_lna=True):
        blocks = rxfe_model.from_runs(self.folder, self.netlist, with_lna)
        static = abs(complex(*(figures.read_values(self.folder / "mixer.txt")[f"static_lna_{part}"] for part in ("re", "im"))))
        lna_ratio = figures.read_values(self.folder / "cascade.txt")["lna_ratio"]
        checks = {"norton_error_db": 20 * math.log10(static / MIXER_RFIN_AMPLITUDE / lna_ratio)}
        return rxfe_model.model_figures(blocks), rxfe_model.block_figures(blocks) | checks

    def chain(self, deck, about):
        self.run(deck, about)
        return figures.read_table(self.folder / f"{deck}.txt")


def show(found, folder):
    lines = [f"{name} = {value:.6g}" for name, value in found.items()]
    print("\n".join(lines), flush=True)
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")


def bench(kind, environment):
    runs = Runs(environment)
    if kind == "cascade":
        show(runs.cascade(runs.blocks(with_lna=False)), runs.folder)
        return
    # Leave out the LNA's two-tone run for model_blocks, whose IIP3 the model bench prints
    with_lna = kind != "blocks"
    static = runs.blocks(with_lna)
    own, parts = runs.model(with_lna)
    found = own | parts
    if kind == "model":
        vdd = float(environment.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise RunFailed("SIGNOFF_VDD is not set")
        table = runs.chain("chain", "the chain transient (about 5 CPU minutes at tt on the drawn core)")
        chain = figures.chain(table, vdd, rxfe_model.F_LO, rxfe_model.F_RF)["cg_db"]
        cascade = runs.cascade(static)["cg_estimate_db"]
        found |= {"chain_cg_db": chain, "gain_error_db": abs(own["cg_db"] - chain),
                  "cascade_cg_db": cascade, "cascade_gain_error_db": abs(cascade - chain)}
    elif kind == "linearity":
        (runs.folder / "made.txt").write_text(f"{datetime.date.today().isoformat()} {revision()}\n")
        table = runs.chain("linearity", "the two-tone chain transient (about 8 CPU minutes at tt on the drawn core)")
        measured = figures.chain_intercept(table, rxfe_model.F_LO, 2.460e9, 2.465e9, rxfe_model.SOURCE_OHMS)
        found = {"chain_iip3_dbm": measured["iip3_dbm"], "model_iip3_dbm": own["iip3_dbm"],
                 "tone_dbm": measured["tone_dbm"], "im3_dbc": measured["im3_dbc"]} | parts
    show(found, runs.folder)


def revision(page="doc/linearity.rst"):
    """The commit that a run was made from, and whether the tree held changes beside the page it writes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    changed = [line for line in changes.stdout.splitlines() if not line.endswith(page)]
    return f"at commit {commit.stdout.strip()}" + (" with uncommitted changes" if changed else "")


def made_stamp(path):
    """Date and commit of a run, from the made file that it wrote, or words that say they were not recorded."""
    when, _, where = (Path(path).read_text().strip() if Path(path).is_file() else "").partition(" ")
    return when or "an unrecorded date", where or "from an unrecorded commit"


def report(folder, status, target, command):
    """Write the linearity result, or the failure, into the document. Returns 1 when the run gave no figures."""
    folder = Path(folder)
    values = folder / "spec" / "linearity" / "tt" / "figures.txt"
    found = figures.read_values(values) if status == 0 and values.is_file() else {}
    when, where = made_stamp(folder / "spec" / "linearity" / "tt" / "made.txt")
    lines = ["Linearity", "=========", "",
             "The in-band IIP3 of the chain is measured with two tones of equal power at 2.460 and 2.465 GHz,",
             "whose third-order products fall at 15 and 30 MHz at the baseband output, over a 200 ns window of",
             "whole periods after 50 ns of settling. The figure is in dBm of available power at the matched",
             "50 ohm input, from the larger of the two products. The model's figure comes from the third-order",
             "products of its block runs at the same corner, referred to the input and added in phase, so it",
             "takes the worst case of their phases. Every cell is simulated from its extracted layout, in the",
             "package.", "",
             f"This page is written by ``{command}`` (``benches/model_bench.py report``). The run below was made",
             f"on {when} {where}, in ``{folder.name}`` under ``build``, at tt.", ""]
    if found:
        rows = [("Chain IIP3, two-tone transient", found["chain_iip3_dbm"], "dBm"),
                ("Model IIP3, from the blocks", found["model_iip3_dbm"], "dBm"),
                ("Tone power at the input, each", found["tone_dbm"], "dBm"),
                ("Larger third-order product", found["im3_dbc"], "dBc"),
                ("LNA IIP3, model block", found["lna_iip3_dbm"], "dBm"),
                ("Mixer IIP3 referred to the input, model block", found["mixer_iip3_dbm"], "dBm"),
                ("Baseband IIP3 referred to the input, model block", found["baseband_iip3_dbm"], "dBm")]
        width = max(len(row[0]) for row in rows)
        rule = f"{'=' * width} ======== ====="
        lines += ["Results", "-------", "", rule, f"{'Figure':<{width}} Value    Unit", rule]
        lines += [f"{name:<{width}} {value:<8.2f} {unit}" for name, value, unit in rows] + [rule, ""]
        lines += [f"The measured IIP3 is {found['chain_iip3_dbm']:.2f} dBm against the model's {found['model_iip3_dbm']:.2f} dBm,",
                  f"a difference of {found['chain_iip3_dbm'] - found['model_iip3_dbm']:+.2f} dB.", ""]
    else:
        lines += ["Results", "-------", "",
                  f"The run failed (exit status {status}), so it gave no figure. The end of its output follows.", "",
                  "::", ""]
        log = folder.with_suffix(".log")
        tail = log.read_text(errors="replace").splitlines()[-15:] if log.is_file() else ["(no output was kept)"]
        lines += [f"   {line}" for line in tail] + [""]
    Path(target).write_text("\n".join(lines))
    print(f"model bench: wrote {target}", file=sys.stderr)
    return 0 if found else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block decks, the receiver model and the chain, through signoff's header and netlist")
    parser.add_argument("kind", choices=["blocks", "model", "cascade", "linearity", "report"])
    parser.add_argument("--folder", help="report: the signoff sim output folder of the linearity run")
    parser.add_argument("--status", type=int, default=0, help="report: exit status of that run")
    parser.add_argument("--target", default=str(ROOT / "doc" / "linearity.rst"))
    parser.add_argument("--command", default="make linearity")
    args = parser.parse_args(argv)
    try:
        if args.kind == "report":
            return report(args.folder, args.status, args.target, args.command)
        bench(args.kind, os.environ)
    except KeyError as error:
        print(f"model bench {args.kind}: a block run wrote no value {error}", file=sys.stderr)
        return 1
    except (RunFailed, BadData, OSError) as error:
        print(f"model bench {args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
