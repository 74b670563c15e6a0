import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SCHEMATICS = REPO / "xschem"
DEFAULT_OUT = REPO / "build" / "schematic"
PDK = "ihp-sg13g2"
TIMEOUT = 120  # seconds per cell

PIN = re.compile(r"^B 5 [^{]*\{([^}]*)\}", re.MULTILINE)
PIN_NAME = re.compile(r"(?:^|\s)name=(\S+)")


class NetlistError(Exception):
    pass


def symbol_ports(symbol):
    symbol = Path(symbol)
    if not symbol.is_file():
        raise NetlistError(f"{symbol}: no symbol next to the schematic")
    ports = []
    for attributes in PIN.findall(symbol.read_text()):
        name = PIN_NAME.search(attributes)
        if name:
            ports.append(name.group(1))
    if not ports:
        raise NetlistError(f"{symbol}: symbol has no pins")
    return ports


def check_netlist(text, cell, ports, source="netlist"):
    lines = [line.strip() for line in text.splitlines()]
    cards = [line for line in lines if line and not line.startswith("*")]

    # SUBCKT LINE
    headers = [line.split() for line in cards if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise NetlistError(f"{source}: expected one .subckt line, found {len(headers)}")
    name, found = headers[0][1], headers[0][2:]
    if name != cell:
        raise NetlistError(f"{source}: .subckt is named {name}, expected {cell}")
    if found != ports:
        raise NetlistError(f"{source}: ports {' '.join(found)} differ from the symbol's {' '.join(ports)}")

    # SCHEMATIC PINS
    # xschem takes the .subckt ports from the symbol even when the schematic lacks
    # one of them, so the schematic's own pins are checked through *.PININFO.
    info = [line.split()[1:] for line in lines if line.upper().startswith("*.PININFO")]
    pins = [token.rsplit(":", 1)[0] for tokens in info for token in tokens]
    if sorted(pins) != sorted(ports):
        missing = sorted(set(ports) - set(pins))
        extra = sorted(set(pins) - set(ports))
        raise NetlistError(f"{source}: schematic pins do not match the symbol "
                           f"(missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'})")

    # BODY
    devices = [line for line in cards if line[0].isalpha()]
    if not devices:
        raise NetlistError(f"{source}: no devices in {cell}")
    if not any(line.lower() == ".ends" or line.lower().startswith(".ends ") for line in cards):
        raise NetlistError(f"{source}: no .ends")

    # The file is included by the benches, so model libraries and a closing .end
    # must come from the bench, not from a code block in the schematic.
    for line in cards:
        keyword = line.split()[0].lower()
        if keyword in (".lib", ".include", ".inc", ".end", ".control"):
            raise NetlistError(f"{source}: {keyword} line in the netlist, remove it from the schematic")


def xschem_command(schematic, out_dir):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile}: xschemrc not found, check PDK_ROOT")
    return ["xschem", "-n", "-s", "-q", "-x", "-r",
            "--rcfile", str(rcfile),
            "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0",
            "-o", str(out_dir), str(schematic)]


def netlist_cell(schematic, out_dir):
    schematic = Path(schematic).resolve()
    cell = schematic.stem
    ports = symbol_ports(schematic.with_suffix(".sym"))
    target = out_dir / f"{cell}.spice"
    if target.exists():
        target.unlink()

    # CI runs with an empty HOME, and xschem expects its ~/.xschem folder.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    environment = dict(os.environ, PDK=PDK)
    try:
        result = subprocess.run(xschem_command(schematic, out_dir), cwd=schematic.parent,
                                env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{schematic.name}: xschem did not finish in {TIMEOUT} s")
    log = (result.stdout + result.stderr).strip()
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors) or log[-2000:]
        raise NetlistError(f"{schematic.name}: xschem exited with {result.returncode}\n{detail}")
    if not target.is_file():
        raise NetlistError(f"{schematic.name}: xschem wrote no {target}")

    check_netlist(target.read_text(), cell, ports, source=str(target))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huerta_pa.netlist")
    parser.add_argument("schematics", nargs="*", type=Path,
                        help="schematics to netlist (default: every xschem/*.sch)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help="output folder (default: build/schematic)")
    parser.add_argument("--golden", type=Path,
                        help="also write the golden netlist file that tests/test_netlist.py compares with")
    options = parser.parse_args(argv)

    if shutil.which("xschem") is None:
        print("netlist: xschem is not on PATH", file=sys.stderr)
        return 1
    schematics = options.schematics or sorted(SCHEMATICS.glob("*.sch"))
    if not schematics:
        print(f"netlist: no schematics in {SCHEMATICS}", file=sys.stderr)
        return 1
    out_dir = options.out.resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    failed = 0
    for schematic in schematics:
        try:
            target = netlist_cell(schematic, out_dir)
        except NetlistError as error:
            print(f"netlist: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"netlist: {target}")
    if failed:
        print(f"netlist: {failed} of {len(schematics)} cells failed", file=sys.stderr)
        return 1
    if options.golden:
        write_golden(options.golden, [out_dir / f"{schematic.stem}.spice" for schematic in schematics])
    return 0


def write_golden(path, netlists):
    text = [GOLDEN_HEADER]
    for netlist in netlists:
        cards = [line for line in netlist.read_text().splitlines()
                 if not line.startswith("**") and not line.startswith("*.PININFO")]
        text.append("\n".join(cards))
    Path(path).write_text("\n\n".join(text) + "\n")
    print(f"netlist: golden {path}")


GOLDEN_HEADER = ("* Golden netlists of the leaf cells, written by 'make golden' after a deliberate change of\n"
                 "* the schematics. tests/test_netlist.py compares every build with it.")


if __name__ == "__main__":
    sys.exit(main())
