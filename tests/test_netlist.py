import re
import shutil
from pathlib import Path

import pytest

from huerta_pa import netlist

CASES = Path(__file__).parent / "cases"
REFERENCE = CASES / "leaves_reference.spice"
CELLS = ["pa_cell_b", "pa_cell_a", "pa_feedback", "pa_adaptive_bias", "pa_bias_divider"]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")

# Parameters the kit's subcircuits default when an instance leaves them out
DEFAULTS = {
    "sg13_hv_nmos": {"m": 1.0},
    "sg13_hv_pmos": {"m": 1.0},
    "rppd": {"m": 1.0, "b": 0.0},
    "cap_cmim": {"m": 1.0},
}


def value(text):
    match = NUMBER.match(text)
    if not match:
        return text
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse(text):
    cells = {}
    current = None
    for line in text.lower().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            cells[current] = {"ports": tokens[2:], "devices": set()}
        elif tokens[0] == ".ends":
            current = None
        elif current and tokens[0].startswith("x"):
            split = next(index for index, token in enumerate(tokens) if "=" in token)
            model = tokens[split - 1]
            parameters = dict(DEFAULTS.get(model, {}))
            for token in tokens[split:]:
                key, raw = token.split("=", 1)
                parameters[key] = value(raw)
            device = (tokens[0], tuple(tokens[1:split - 1]), model, tuple(sorted(parameters.items())))
            cells[current]["devices"].add(device)
    return cells


@pytest.fixture(scope="module")
def xschem():
    assert shutil.which("xschem"), "xschem is not on PATH"


@pytest.fixture(scope="module")
def built(xschem, tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic")
    assert netlist.main(["--out", str(out)]) == 0
    return out


# AGAINST THE REFERENCE

def test_reference_holds_every_cell():
    assert sorted(parse(REFERENCE.read_text())) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_reference(built, cell):
    reference = parse(REFERENCE.read_text())[cell]
    path = built / f"{cell}.spice"
    schematic = parse(path.read_text())

    assert list(schematic) == [cell]
    assert schematic[cell]["ports"] == reference["ports"]
    assert schematic[cell]["devices"] == reference["devices"]


# FAILURES

def test_missing_port_fails(xschem, tmp_path, capsys):
    source = netlist.SCHEMATICS
    for suffix in (".sch", ".sym"):
        shutil.copy(source / f"pa_feedback{suffix}", tmp_path / f"pa_feedback{suffix}")
    schematic = tmp_path / "pa_feedback.sch"
    lines = schematic.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.match(r"C \{iopin\.sym\}.*lab=OUTN\}", line)]
    assert len(kept) == len(lines) - 1
    schematic.write_text("".join(kept))

    assert netlist.main(["--out", str(tmp_path / "out"), str(schematic)]) != 0
    assert "OUTN" in capsys.readouterr().err


def test_missing_xschem_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))

    assert netlist.main(["--out", str(tmp_path / "out")]) != 0
    assert "xschem" in capsys.readouterr().err


def test_short_netlist_fails():
    text = ".subckt pa_feedback INP INN OUTP OUTN VSS\n*.PININFO INP:B INN:B OUTP:B OUTN:B VSS:B\n"

    with pytest.raises(netlist.NetlistError, match="no devices"):
        netlist.check_netlist(text, "pa_feedback", ["INP", "INN", "OUTP", "OUTN", "VSS"])


def test_model_library_line_fails():
    text = (".subckt pa_feedback INP VSS\n*.PININFO INP:B VSS:B\n"
            "XC1 INP VSS cap_cmim w=20u l=20u\n.ends\n.lib cornerCAP.lib cap_typ\n")

    with pytest.raises(netlist.NetlistError, match=".lib"):
        netlist.check_netlist(text, "pa_feedback", ["INP", "VSS"])


def test_port_missing_from_pininfo_fails():
    text = (".subckt pa_feedback INP VSS\n*.PININFO INP:B\n"
            "XC1 INP VSS cap_cmim w=20u l=20u\n.ends\n")

    with pytest.raises(netlist.NetlistError, match="missing VSS"):
        netlist.check_netlist(text, "pa_feedback", ["INP", "VSS"])
