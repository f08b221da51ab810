import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def count(words):
    return next((int(word[2:]) for word in words if word.startswith("m=")), 1)


def test_parallel_fingers_fold_into_one_with_their_count():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    assert count(merged["X0"]) == 2
    assert "X1" not in merged
    assert merged["X0"][:5] == ["outp", "inp", "tail", "vss", "sg13_lv_nmos"]


def test_existing_counts_add_up():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    assert count(merged["X4"]) == 5
    assert "X5" not in merged
    assert count(merged["X6"]) == 1


def test_fingers_of_other_geometry_or_nets_stay_apart():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    assert count(merged["X2"]) == 1 and count(merged["X3"]) == 1
    assert merged["X6"][:3] == ["outn", "outp", "vin"]


def test_resistors_capacitors_and_ports_pass_unchanged():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert "X7 outp outn vss rppd w=1u l=10u" in text
    assert "Cw0 outp outn 1.2e-15" in text
    assert ".subckt pair vin vss inp inn outp outn" in text
    assert text.rstrip().endswith(".ends pair")


def test_total_width_is_kept():
    source = (CASES / "fingers.spice").read_text()
    before, after = devices(source), devices(merge_fingers.merge(source))
    assert sum(count(words) for words in before.values()) == sum(count(words) for words in after.values())


@pytest.mark.parametrize("text", [
    "",
    "X0 a b c d sg13_lv_nmos w=1u l=1u\n",
    ".subckt a x y\nX0 x y x y sg13_lv_nmos w=1u l\n.ends\n",
    ".subckt a x y\nX0 x y x y sg13_lv_nmos w=1u\n+ l=1u\n.ends\n",
    ".subckt a x y\nX0 x y x y sg13_lv_nmos w=1u l=1u m=two\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises((merge_fingers.BadNetlist, ValueError)):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["merge_fingers", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert merge_fingers.main() == 1
    assert not (tmp_path / "out.spice").exists()
