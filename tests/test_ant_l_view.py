import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "build" / "ant_l_view.spice"
MODEL = ROOT / "models" / "ant_l_em.spice"

# capacitance that Magic finds between the coil and the substrate when the substrate is not tied
# to vss (signoff extract of the cell without its tie)
MAGIC_FF = 125.2


def view_lines():
    if not VIEW.is_file():
        pytest.fail(f"{VIEW} is missing: run make layout first")
    return [line.split() for line in VIEW.read_text().splitlines() if line and not line.startswith("*")]


def test_the_view_holds_the_coil_once_and_only_its_stubs_beside_it():
    lines = view_lines()
    coils = [words for words in lines if words[0].lower().startswith("x") and "inductor2" in words]
    assert len(coils) == 1
    assert coils[0][1:4] == ["ant", "vss", "vss"]
    stubs = [float(words[3]) for words in lines if words[0].lower().startswith("c")]
    assert stubs and 0 < sum(stubs) < 10e-15


def oxide_ff(text):
    """Capacitance from the turns to the substrate branches at the drawn geometry, where ka is 1."""
    found = re.findall(r"(?m)^cox[pm]\s+\S+\s+\S+\s+'ka\*([0-9.eE+-]+)'", text)
    if len(found) != 2:
        raise ValueError("the coil's subcircuit has no pair of oxide capacitors")
    return sum(float(value) for value in found) * 1e15


def test_the_coil_holds_its_substrate_capacitance():
    assert 0.5 * MAGIC_FF <= oxide_ff(MODEL.read_text()) <= 2 * MAGIC_FF


def test_a_subcircuit_without_its_oxide_branch_fails():
    text = MODEL.read_text()
    with pytest.raises(ValueError):
        oxide_ff(re.sub(r"(?m)^coxm .*$", "", text))
