"""Datasheet plots and results from a signoff run"""

import argparse
import csv
import io
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import figures  # noqa: E402
import results_table  # noqa: E402
from figures import BadData  # noqa: E402

BAND = (2.40e9, 2.48e9)
SOURCE_OHMS = 50.0
MODEL_BENCHES = ("model", "model_blocks")
MODEL_FIGURES = ("cg_db", "gain_error_db", "nf_dsb_db", "imbalance_db", "offset_sigma_mv", "iip3_dbm")
MODEL_COLUMNS = (("chain_cg_db", "chain cg_db"), ("model_cg_db", "model cg_db"), ("model_gain_error_db", "gain_error_db"),
                 ("blocks_cg_db", "model_blocks cg_db"), ("model_nf_dsb_db", "nf_dsb_db"),
                 ("model_imbalance_db", "imbalance_db"), ("model_offset_sigma_mv", "offset_sigma_mv"),
                 ("model_iip3_dbm", "iip3_dbm"))
LEFT_OUT = ("model", "noise_measure")
PLOTS = ("nf_band", "s11_band", "balance_band", "gain_corners")
PNG_LIMIT = 60_000
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def corners_of(config):
    return [corner["name"] for corner in results_table.entries_of(config, "corner")]


def run_folder(root, config):
    """signoff writes the run of signoff/NAME.toml to build/signoff/NAME."""
    folder = Path(root) / Path(config).stem
    if not (folder / "spec").is_dir():
        raise BadData(f"{folder}/spec: no such folder; run signoff on {config} first")
    return folder


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise BadData(f"{folder}: no such folder, so bench {bench} did not run at {corner}")
    return folder


def band_curves(folder):
    """S11, signed imbalance and phase error, and NF at each frequency of one lna bench run."""
    ac = figures.read_table(folder / "lna_ac.txt")
    noise = figures.read_table(folder / "lna_noise.txt")
    frequency = figures.column(ac, "frequency").real
    if not np.array_equal(frequency, figures.column(noise, "frequency").real):
        raise BadData(f"{folder}: lna_ac.txt and lna_noise.txt hold different frequencies")
    inside = figures.band_points(frequency, *BAND)
    curves = figures.lna_curves(ac, noise, SOURCE_OHMS)
    return {name: np.asarray(curves[name])[inside] for name in ("frequency", "s11_db", "imbalance_db", "phase_error_deg", "nf_db")}


def noise_measure_curves(folder):
    table = figures.read_table(folder / "noise_measure.txt")
    frequency = figures.column(table, "frequency").real
    inside = figures.band_points(frequency, *BAND)
    curves = {"frequency": frequency[inside]}
    for name in ("m_min", "nf_min_db", "nf_db"):
        curves[name] = figures.column(table, name).real[inside]
    return curves


def printed(folder, names):
    """Figures that a bench printed at one corner, each exactly once, from its command or post log."""
    logs = [folder / name for name in ("command.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise BadData(f"{folder}: no command.log or post.log")
    found = {}
    for line in logs[0].read_text().splitlines():
        match = PRINTED.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name in names:
        words = found.get(name, [])
        if len(words) != 1:
            raise BadData(f"{logs[0]}: {name} is printed {len(words)} times, not once")
        try:
            values[name] = float(words[0])
        except ValueError:
            raise BadData(f"{logs[0]}: can't read {name} = {words[0]}") from None
        if not math.isfinite(values[name]):
            raise BadData(f"{logs[0]}: {name} is {words[0]}")
    return values


def netlists_of(run, bench):
    """model, extracted, extracted core (some cells extracted) or schematic, from the bench's cells.spice."""
    if bench in MODEL_BENCHES:
        return "model"

    # Read one folder only, because every corner and sample of a run simulates the same cells
    found = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not found:
        raise BadData(f"{run}/spec/{bench}: no run folder holds cells.spice")
    text = found[0].read_text()
    cells = set(re.findall(r"(?m)^\* (\w+)$", text))
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted by ", text))
    if not cells:
        raise BadData(f"{found[0]}: names no cell, so its netlists are unknown")
    if extracted >= cells:
        return "extracted"
    return "extracted core" if extracted else "schematic"


def results(config, run):
    """Header and lines of the results table, each row marked with the netlists that its bench ran."""
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise BadData(f"{values}: no such file")
    try:
        header, lines = results_table.table(config, values)
    except (ValueError, KeyError, TypeError) as error:
        raise BadData(f"{values}: can't read a row ({error})") from None
    figure_of = {row["name"]: row["figure"] for row in results_table.rows_of(config)}
    labels, marked = {}, []
    for name, cells in lines:
        if cells[-1] != "not run":
            bench = figure_of[name].split(".")[0]
            if bench not in labels:
                labels[bench] = netlists_of(run, bench)
            cells[-2] = labels[bench]
        marked.append(cells)
    return header, marked


def verdict(run):
    report = run / "report.json"
    if not report.is_file():
        return None
    try:
        return json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError) as error:
        raise BadData(f"{report}: can't read the verdict ({error})") from None


def limit_of(config, figure, key):
    for row in results_table.rows_of(config):
        if row.get("figure") == figure and key in row:
            return row[key]
    return None


def collect(root, chain_config, core_config, without=()):
    """Everything that the datasheet shows, read from the runs of both configurations under root."""
    unknown = set(without) - set(LEFT_OUT)
    if unknown:
        raise BadData(f"only {', '.join(LEFT_OUT)} can be left out, not {', '.join(sorted(unknown))}")
    chain_run, core_run = run_folder(root, chain_config), run_folder(root, core_config)
    data = {"without": sorted(without), "chain_corners": corners_of(chain_config),
            "core_corners": corners_of(core_config), "configs": (chain_config, core_config),
            "runs": (chain_run, core_run)}

    # Read the results tables and verdicts
    print(f"datasheet: reading the results of {chain_run} and {core_run}")
    data["results"] = [results(chain_config, chain_run), results(core_config, core_run)]
    data["verdicts"] = [verdict(chain_run), verdict(core_run)]
    data["netlists"] = {"chain": netlists_of(chain_run, "lna"), "core": netlists_of(core_run, "lna")}

    # Read the curves over the band at every corner
    print(f"datasheet: reading the lna bench at {len(data['chain_corners'])} + {len(data['core_corners'])} corners")
    data["chain_curves"] = {corner: band_curves(corner_folder(chain_run, "lna", corner))
                            for corner in data["chain_corners"]}
    data["core_curves"] = {corner: band_curves(corner_folder(core_run, "lna", corner))
                           for corner in data["core_corners"]}
    if "noise_measure" not in without:
        print("datasheet: reading noise_measure")
        data["noise_measure"] = {corner: noise_measure_curves(corner_folder(core_run, "noise_measure", corner))
                                 for corner in data["core_corners"]}
        data["netlists"]["noise_measure"] = netlists_of(core_run, "noise_measure")

    # Read the chain's and the model's figures at every corner
    if "model" not in without:
        print("datasheet: reading chain, model and model_blocks")
        data["gains"] = {}
        for corner in data["chain_corners"]:
            model = printed(corner_folder(chain_run, "model", corner), MODEL_FIGURES)
            data["gains"][corner] = {
                "chain_cg_db": printed(corner_folder(chain_run, "chain", corner), ("cg_db",))["cg_db"],
                "blocks_cg_db": printed(corner_folder(chain_run, "model_blocks", corner), ("cg_db",))["cg_db"],
                **{f"model_{name}": value for name, value in model.items()}}
        data["netlists"]["chain_bench"] = netlists_of(chain_run, "chain")

    # Find the limits to draw on the plots
    data["limits"] = {"s11_db": limit_of(chain_config, "lna.s11_db", "max"),
                      "imbalance_db": limit_of(chain_config, "lna.imbalance_db", "max"),
                      "phase_error_deg": limit_of(chain_config, "lna.phase_error_deg", "max"),
                      "nf_db": limit_of(core_config, "lna.nf_db", "max"),
                      "cg_db": limit_of(chain_config, "chain.cg_db", "min")}
    return data


def csv_table(caption, header, lines):
    """An RST csv-table, quoted by the csv module so that commas in a cell survive."""
    head, body = io.StringIO(), io.StringIO()
    csv.writer(head, lineterminator="").writerow(header)
    csv.writer(body, lineterminator="\n").writerows(lines)
    rows = "".join(f"   {line}\n" for line in body.getvalue().splitlines())
    return f".. csv-table:: {caption}\n   :header: {head.getvalue()}\n\n{rows}\n"


def generated(name):
    return f".. Generated by doc/datasheet.py from {name}. Do not edit; run make datasheet again.\n\n"


def results_text(data, name):
    text = generated(name)
    for config, run, word, (header, lines) in zip(data["configs"], data["runs"], data["verdicts"], data["results"]):
        said = f"signoff's verdict was SIGNOFF {word}" if word else \
            "the folder holds no report.json, so it comes from signoff sim and carries no verdict"
        text += f"From ``{run.name}/spec/values.csv`` of ``{config}``, where {said}.\n\n"
        text += csv_table(f"{config}, {name}", header, lines)
    return text


def model_text(data, name):
    text = generated(name)
    if "model" in data["without"]:
        return text + ("The model, model_blocks and chain benches were left out of this run, so the model "
                       "is not compared here. The table of the final signoff run goes here.\n")
    header = ["Corner", *(title for _, title in MODEL_COLUMNS)]
    lines = [[corner, *(f"{row[key]:.4g}" for key, _ in MODEL_COLUMNS)] for corner, row in data["gains"].items()]
    text += (f"chain cg_db is from the chain bench ({data['netlists']['chain_bench']}), and every other column "
             "is from the model.\n\n")
    return text + csv_table(f"Model against the transistors, {name}", header, lines)


def noise_text(data, name):
    text = generated(name)
    measured = "noise_measure" not in data["without"]
    header = ["Corner", "NF, lna bench (dB)"] + (["NF, noise_measure (dB)", "NF_min (dB)"] if measured else [])
    lines = []
    for corner, curves in data["core_curves"].items():
        line = [corner, f"{np.max(curves['nf_db']):.4g}"]
        if measured:
            found = data["noise_measure"][corner]
            line += [f"{np.max(found['nf_db']):.4g}", f"{np.max(found['nf_min_db']):.4g}"]
        lines.append(line)
    text += (f"Worst over 2.40 to 2.48 GHz at each corner of ``{data['configs'][1]}``. The lna bench ran on the "
             f"{data['netlists']['core']} netlists")
    if measured:
        text += f", and noise_measure on the {data['netlists']['noise_measure']} netlists.\n\n"
    else:
        text += (". The noise_measure bench was left out of this run, so NF_min is not shown. Its columns from "
                 "the final signoff run go here.\n\n")
    return text + csv_table(f"Noise figure, {name}", header, lines)


def curves_text(data, name, prefix):
    text = generated(name)
    netlists = data["netlists"]
    captions = {
        "nf_band": f"NF over the band at each corner of ``{data['configs'][1]}`` (lna bench, {netlists['core']})"
                   + (", with NF_min of noise_measure dashed." if "noise_measure" in netlists
                      else ". NF_min was left out of this run."),
        "s11_band": f"S11 over the band at each corner of ``{data['configs'][0]}`` (lna bench, {netlists['chain']}).",
        "balance_band": f"Signed gain imbalance and phase error of the balun over the band (lna bench, {netlists['chain']}).",
        "gain_corners": f"Conversion gain at each corner, from the chain bench ({netlists.get('chain_bench')}) and the model.",
    }
    for plot in PLOTS:
        if plot == "gain_corners" and "model" in data["without"]:
            text += "The conversion gain plot of the chain and the model goes here, from the final signoff run.\n\n"
            continue
        text += f".. figure:: {prefix}/{plot}.png\n   :width: 600px\n\n   {captions[plot]} From {name}.\n\n"
    return text


def markdown_text(data, name):
    """The results tables in Markdown for the README, with the same From words as the datasheet."""
    text = f"<!-- Generated by doc/datasheet.py from {name}. Do not edit; run make datasheet again. -->\n"
    for config, (header, lines) in zip(data["configs"], data["results"]):
        text += f"\n{config}\n\n| " + " | ".join(header) + " |\n" + "|---" * len(header) + "|\n"
        text += "".join("| " + " | ".join(cells) + " |\n" for cells in lines)
    return text


def write_text(data, name, folder):
    """The includes of the datasheet, which sits beside folder and finds the plots in it, and the README's tables."""
    texts = {"results.rst": results_text(data, name), "model.rst": model_text(data, name),
             "noise.rst": noise_text(data, name), "curves.rst": curves_text(data, name, folder.name),
             "results.md": markdown_text(data, name)}
    for part, text in texts.items():
        path = folder / part
        path.write_text(text)
        print(f"datasheet: wrote {path}")


def draw(data, name, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    drawn = {}

    def finish(figure, plot, source):
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        figure.text(0.99, 0.01, f"{source}, {name}", ha="right", va="bottom", fontsize=6, color="0.4")
        path = folder / f"{plot}.png"
        figure.savefig(path, dpi=100, metadata={"Software": "doc/datasheet.py",
                                                "Description": f"Generated by doc/datasheet.py from {name}"})
        plt.close(figure)
        drawn[plot] = path

    def limit_lines(axes, value, both=False):
        if value is not None:
            for level in (value, -value) if both else (value,):
                axes.axhline(level, color="0.3", linestyle=":", linewidth=1)

    # Draw NF and NF_min of the core
    figure, axes = plt.subplots(figsize=(6, 4))
    for index, (corner, curves) in enumerate(data["core_curves"].items()):
        colour = f"C{index}"
        axes.plot(curves["frequency"] / 1e9, curves["nf_db"], color=colour, marker="o", markersize=3, label=f"{corner} NF")
        if "noise_measure" in data:
            found = data["noise_measure"][corner]
            axes.plot(found["frequency"] / 1e9, found["nf_min_db"], color=colour, linestyle="--", label=f"{corner} NF_min")
    limit_lines(axes, data["limits"]["nf_db"])
    axes.set(xlabel="Frequency (GHz)", ylabel="Noise figure (dB)",
             title="NF and NF_min over the band" if "noise_measure" in data else "NF over the band")
    axes.legend(ncol=2, fontsize=7)
    finish(figure, "nf_band", data["netlists"]["core"])

    # Draw S11
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, curves in data["chain_curves"].items():
        axes.plot(curves["frequency"] / 1e9, curves["s11_db"], marker="o", markersize=3, label=corner)
    limit_lines(axes, data["limits"]["s11_db"])
    axes.set(xlabel="Frequency (GHz)", ylabel="S11 (dB)", title="Input reflection over the band")
    axes.legend(ncol=2, fontsize=7)
    finish(figure, "s11_band", data["netlists"]["chain"])

    # Draw imbalance and phase error
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner, curves in data["chain_curves"].items():
        top.plot(curves["frequency"] / 1e9, curves["imbalance_db"], marker="o", markersize=3, label=corner)
        bottom.plot(curves["frequency"] / 1e9, curves["phase_error_deg"], marker="o", markersize=3, label=corner)
    limit_lines(top, data["limits"]["imbalance_db"], both=True)
    limit_lines(bottom, data["limits"]["phase_error_deg"], both=True)
    top.set(ylabel="Imbalance (dB)", title="Balun balance over the band")
    bottom.set(xlabel="Frequency (GHz)", ylabel="Phase error (deg)")
    top.legend(ncol=3, fontsize=7)
    finish(figure, "balance_band", data["netlists"]["chain"])

    # Draw the conversion gain of the chain and the model
    if "gains" in data:
        figure, axes = plt.subplots(figsize=(6, 4))
        corners = list(data["gains"])
        places = np.arange(len(corners))
        for key, label, marker in (("chain_cg_db", "chain bench", "o"), ("model_cg_db", "model", "s"),
                                   ("blocks_cg_db", "model_blocks", "^")):
            axes.plot(places, [data["gains"][corner][key] for corner in corners], marker=marker, linestyle="none", label=label)
        limit_lines(axes, data["limits"]["cg_db"])
        axes.set_xticks(places, corners)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.set(ylabel="Conversion gain (dB)", title="Conversion gain at each corner")
        axes.legend(fontsize=7)
        finish(figure, "gain_corners", f"chain bench on the {data['netlists']['chain_bench']} netlists, and model")

    # Keep every picture small
    for plot, path in drawn.items():
        size = path.stat().st_size
        print(f"datasheet: wrote {path} ({size / 1000:.0f} kB)")
        if size > PNG_LIMIT:
            raise BadData(f"{path} is {size} bytes, over {PNG_LIMIT}")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots and tables from a signoff run")
    parser.add_argument("root", help="the folder that holds one run folder for each configuration (build/signoff)")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--chain", default="signoff/rxfe.toml", help="the chain's configuration")
    parser.add_argument("--core", default="signoff/lna.toml", help="the drawn core's configuration")
    parser.add_argument("--doc", default="doc/datasheet", help="where the plots and includes go")
    parser.add_argument("--without", action="append", default=[], choices=LEFT_OUT,
                        help="leave out a bench that the run lacks, and say so in the datasheet")
    args = parser.parse_args(argv)
    try:
        data = collect(args.root, args.chain, args.core, args.without)
        folder = Path(args.doc)
        folder.mkdir(parents=True, exist_ok=True)
        draw(data, args.name, folder)
        write_text(data, args.name, folder)
    except BadData as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if args.without:
        print(f"datasheet: left out {', '.join(args.without)}, as asked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
