import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from fold_fingers import fold  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_fold_with_their_count():
    text, fingers, folded = fold(CASE.read_text())
    assert (fingers, folded) == (7, 5)
    nmos = {(d[2], dict(p.split("=") for p in d[6:])["l"]): d[-1] for d in devices(text) if "nfet" in d[5]}
    assert nmos == {("a", "1"): "m=3", ("b", "1"): "m=1", ("a", "0.5"): "m=1"}


def test_asymmetric_fingers_keep_their_orientation():
    text, _, _ = fold(CASE.read_text())
    pmos = [d for d in devices(text) if "pfet" in d[5]]
    assert len(pmos) == 2
    assert all(d[-1] == "m=1" for d in pmos)


def test_capacitors_and_mim_pass_unchanged():
    text, _, _ = fold(CASE.read_text())
    assert "Cw0 out a 1.5e-15" in text
    assert "Cw1 tail vss 2.0e-15" in text
    assert "X7 tail vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in text
    assert text.rstrip().endswith(".ends pair")


def test_cut_netlist_fails():
    text = CASE.read_text().replace(".ends pair\n", "")
    with pytest.raises(ValueError):
        fold(text)


def test_garbled_parameter_fails():
    text = CASE.read_text().replace("w=2 l=0.5", "w=2 l")
    with pytest.raises(ValueError):
        fold(text)
