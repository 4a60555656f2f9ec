"""Tests of the LO emission page that make leakage writes"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import leakage  # noqa: E402

FIGURES = {"vdd_lo_ripple_mv": 9.1}


def write_run(folder, name, harmonics):
    run = folder / "spec" / "emission" / name
    run.mkdir(parents=True)
    values = FIGURES | {f"lo_h{k}_dbm": value for k, value in zip((1, 2, 3, 4), harmonics)}
    values["lo_leakage_dbm"] = max(harmonics)
    run.joinpath("post.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def test_report_lists_each_run_and_the_worst_sample(tmp_path):
    folder = tmp_path / "leakage"
    write_run(folder, "tt", [-200, -91.5, -201, -51.6])
    write_run(folder, "tt_sample_2", [-70, -90, -85, -52.0])
    write_run(folder, "tt_sample_1", [-48.5, -91, -80, -51.0])
    (tmp_path / "made").write_text("2026-12-20 at commit abc1234\n")
    target = tmp_path / "leakage.rst"
    assert leakage.report(folder, 0, tmp_path / "made", target, "make leakage") == 0
    text = target.read_text()
    print(text)
    assert "at commit abc1234" in text and "``make leakage``" in text
    rows = [line for line in text.splitlines() if line.startswith(("nominal", "sample"))]
    assert [row.split()[0:2] for row in rows] == [["nominal", "-200.0"], ["sample", "1"], ["sample", "2"]]
    assert "reaches -48.5 dBm, at 1 f_LO" in text and "above the -60 dBm" in text


def test_report_of_a_failed_or_garbled_run_says_so(tmp_path):
    folder = tmp_path / "leakage"
    write_run(folder, "tt", [-200, -91.5, -201, -51.6])
    target = tmp_path / "leakage.rst"
    # No sample ran
    assert leakage.report(folder, 0, tmp_path / "made", target, "make leakage") == 1
    assert "gave no figures" in target.read_text() and "unrecorded" in target.read_text()
    # A sample whose figures are garbled
    write_run(folder, "tt_sample_1", [-70, -90, -85, -52.0])
    post = folder / "spec" / "emission" / "tt_sample_1" / "post.log"
    post.write_text(post.read_text().replace("lo_h3_dbm = -85", "lo_h3_dbm = -8x5"))
    assert leakage.report(folder, 0, tmp_path / "made", target, "make leakage") == 1
    # A run whose rows failed still gives its figures, and the page says how signoff sim ended
    post.write_text(post.read_text().replace("-8x5", "-85"))
    assert leakage.report(folder, 0, tmp_path / "made", target, "make leakage") == 0
    assert "exit status" not in target.read_text()
    assert leakage.report(folder, 1, tmp_path / "made", target, "make leakage") == 0
    assert "exit status 1" in target.read_text()
    # A run that ended before any sample
    (folder / "spec" / "emission" / "tt_sample_1" / "post.log").unlink()
    assert leakage.report(folder, 2, tmp_path / "made", target, "make leakage") == 1
    assert "exit status 2" in target.read_text()


def test_read_post_needs_every_harmonic(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("lo_h1_dbm = -70\nlo_leakage_dbm = -70\n")
    with pytest.raises(leakage.BadData):
        leakage.read_post(path)
