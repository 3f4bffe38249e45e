import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import pinned_pd  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pinned_pd"


def device(text, name):
    words = next(line for line in text.splitlines() if line.startswith(name + " ")).split()
    return dict(word.split("=") for word in words if "=" in word)


def test_source_side_junction_removed():
    x1 = device(pinned_pd.pin((CASES / "core.spice").read_text()), "X1")
    assert (x1["as"], x1["ps"]) == ("0", "0")
    assert (x1["ad"], x1["pd"]) == ("0.0693", "0.75")


def test_drain_side_junction_removed():
    x2 = device(pinned_pd.pin((CASES / "core.spice").read_text()), "X2")
    assert (x2["ad"], x2["pd"]) == ("0", "0")
    assert (x2["as"], x2["ps"]) == ("0.0693", "0.75")


def test_other_devices_and_wires_kept():
    text = pinned_pd.pin((CASES / "core.spice").read_text())
    assert device(text, "X3")["as"] == "0.1218"
    assert "Cw3 fd0 vss 1.9e-16" in text
    assert "Cw1 " not in text and "Cw2 " not in text


def test_pd_without_transfer_gate_fails():
    with pytest.raises(ValueError):
        pinned_pd.pin((CASES / "no_gate.spice").read_text())


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        pinned_pd.pin("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_missing_file_fails(tmp_path):
    script = Path(__file__).resolve().parents[1] / "layout" / "pinned_pd.py"
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
