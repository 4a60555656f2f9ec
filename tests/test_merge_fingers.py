"""Tests of the finger merge of extracted cells"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "merge_extracted.spice"
SCHEMATIC = CASES / "merge_schematic.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_fingers_of_each_instance_become_one_device():
    text, total, count = merge_fingers.merge(EXTRACTED, SCHEMATIC)
    pairs = [words for words in devices(text) if words[1:5] == ["a", "g", "s", "vss"]]
    assert total == 8
    assert len(pairs) == 2
    assert all("m=3" in words for words in pairs)


def test_mirrored_finger_swaps_its_areas():
    text, _, _ = merge_fingers.merge(EXTRACTED, SCHEMATIC)
    single = [words for words in devices(text) if words[1] == "b"]
    assert [words[1:] for words in single] == [["b", "g", "s", "vss", "sg13_lv_nmos", "w=5u", "l=0.5u",
                                                "ad=0.95p", "as=1.6p", "pd=5.38u", "ps=10.6u", "m=1", "pre_layout=0"]]


def test_other_elements_and_shorted_dummy_are_kept():
    text, _, count = merge_fingers.merge(EXTRACTED, SCHEMATIC)
    assert "X8 a vss cap_cmim l=5u w=5u" in text
    assert "Cw0 a b 1.5e-16" in text
    assert any(words[1:5] == ["vss"] * 4 for words in devices(text))
    assert count == 4
    assert text.splitlines()[0] == "* pair, extracted by Magic"
    assert text.rstrip().endswith(".ends")


def test_finger_with_no_schematic_device_fails(tmp_path):
    stray = tmp_path / "stray.spice"
    stray.write_text(EXTRACTED.read_text().replace("X0 a g s vss", "X0 a b s vss"))
    with pytest.raises(merge_fingers.BadNetlist, match="matches no device"):
        merge_fingers.merge(stray, SCHEMATIC)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(merge_fingers.BadNetlist, match="no such file"):
        merge_fingers.merge(tmp_path / "none.spice", SCHEMATIC)
    short = tmp_path / "short.spice"
    short.write_text(EXTRACTED.read_text().replace(" as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0\nX1", " w=10u l=0.13u\nX1", 1))
    with pytest.raises(merge_fingers.BadNetlist, match="has no as, ps"):
        merge_fingers.merge(short, SCHEMATIC)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.read_text().replace("w=5u l=0.5u", "w=5x l=0.5u"))
    with pytest.raises(merge_fingers.BadNetlist, match="not a number"):
        merge_fingers.merge(garbled, SCHEMATIC)
    extra = tmp_path / "extra.spice"
    extra.write_text(EXTRACTED.read_text().replace("w=5u l=0.5u pre_layout=0", "w=5u l=0.5u nrd=2 pre_layout=0"))
    with pytest.raises(merge_fingers.BadNetlist, match="nrd, which the merge would drop"):
        merge_fingers.merge(extra, SCHEMATIC)
    unended = tmp_path / "unended.spice"
    unended.write_text(EXTRACTED.read_text().replace(".ends", ""))
    with pytest.raises(merge_fingers.BadNetlist, match="exactly one"):
        merge_fingers.merge(unended, SCHEMATIC)


def test_command_fails_on_a_bad_netlist(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(SCHEMATIC), str(tmp_path / "out.spice")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
    assert merge_fingers.main([str(EXTRACTED), str(SCHEMATIC), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().count("XF") == 4


def test_unequal_end_fingers_still_give_one_device_per_instance():
    text, total, count = merge_fingers.merge(CASES / "merge_end_fingers.spice", CASES / "merge_end_schematic.spice")
    pairs = [words for words in devices(text) if words[1:5] == ["d", "g", "s", "vss"]]
    assert total == 10
    assert len(pairs) == 2
    assert [words[-2] for words in pairs] == ["m=4", "m=4"]

    # The junctions of every finger survive the merge
    def total_of(key, lines):
        return sum(merge_fingers.number(dict(word.split("=") for word in words[6:])[key])
                   * int(dict(word.split("=") for word in words[6:]).get("m", "1")) for words in lines)
    assert total_of("ad", pairs) + total_of("as", pairs) == pytest.approx(2 * 1.6e-12 + 14 * 0.95e-12)
    assert total_of("pd", pairs) + total_of("ps", pairs) == pytest.approx(2 * 10.6e-6 + 14 * 5.38e-6)

    # The end dummies join one line of their own
    dummies = [words for words in devices(text) if words[1:5] == ["vss"] * 4]
    assert len(dummies) == 1 and dummies[0][-2] == "m=2"
    assert count == 3


def test_finger_count_against_the_schematic_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in (CASES / "merge_end_fingers.spice").read_text().splitlines()
                               if not line.startswith("X6 ")) + "\n")
    with pytest.raises(merge_fingers.BadNetlist, match="7 fingers .* against 8"):
        merge_fingers.merge(short, CASES / "merge_end_schematic.spice")
