"""Block netlists: kit devices and cells only, junction areas on every MOSFET, capacitors as wire estimates."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = sorted((ROOT / "spice").glob("*.spice"))
KIT_DEVICE = re.compile(r"sky130_fd_pr__(nfet|pfet)_\w+|sky130_fd_pr__cap_mim_m3_[12]|sky130_fd_pr__res_(high|xhigh)_po\w*")
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")


def elements(path):
    """(subcircuit, element name, model or None, parameters) of every element line."""
    text = re.sub(r"\n\+", " ", path.read_text())
    inside = None
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1]
        elif head == ".ends":
            inside = None
        elif not head.startswith("."):
            if inside is None:
                raise ValueError(f"{path.name}: element outside a subcircuit: {line}")
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            yield inside, words[0], plain[-1] if head.startswith("x") else None, values


def defined():
    return {words.split()[1] for path in BLOCKS for words in re.findall(r"(?im)^\.subckt\s+\S+", path.read_text())}


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_only_kit_devices_cells_and_wire_estimates(path):
    own = defined()
    for cell, name, model, _ in elements(path):
        if name[0].lower() == "c":
            continue
        assert name[0].lower() == "x", f"{path.name} {cell}: {name} is an ideal element"
        assert KIT_DEVICE.fullmatch(model) or KIT_CELL.fullmatch(model) or model in own, \
            f"{path.name} {cell}: {name} uses {model}, which is neither the kit's nor the project's"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_every_mosfet_has_junction_areas(path):
    for cell, name, model, values in elements(path):
        if model and re.match(r"sky130_fd_pr__[np]fet", model):
            missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
            assert not missing, f"{path.name} {cell}: {name} lacks {missing}"


def test_the_checks_find_a_planted_ideal_element(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b vdd vss\nxm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                   "e1 a 0 b 0 100\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_only_kit_devices_cells_and_wire_estimates(bad)
    with pytest.raises(AssertionError):
        test_every_mosfet_has_junction_areas(bad)


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ValueError):
        list(elements(bad))
