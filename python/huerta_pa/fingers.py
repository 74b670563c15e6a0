"""Merges the fingers of each extracted MOS back into one multi-finger device."""

import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
EXTRACTED = REPO / "build" / "extracted"
MERGED = REPO / "build" / "merged"
SCHEMATICS = REPO / "build" / "schematic"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def mos_key(words):
    """Model, gate, bulk, diffusion pair and length of one MOS line, nets in upper case."""
    drain, gate, source, bulk = (word.upper() for word in words[1:5])
    model = words[5]
    length = next((word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("l=")), None)
    if length is None:
        raise MergeError(f"{words[0]}: no l")
    return (model, gate, bulk, frozenset((drain, source)), number(length))


def schematic_copies(text):
    """How many separate instances the schematic draws for each group of parallel devices."""
    copies = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5] in MOS_MODELS:
            key = mos_key(words)
            copies[key] = copies.get(key, 0) + 1
    return copies


def merge(text, copies=None):
    """Netlist text with every group of parallel fingers written as ng-finger devices.

    Magic writes each gate finger as its own instance, and the kit's card adds its fixed gate
    resistance once per instance, so an unmerged netlist understates the gate resistance of every
    multi-finger device. Fingers are parallel when they share gate, bulk, length and the same pair
    of diffusion nets in either order. A group that the schematic draws as several separate
    instances (`copies`, from schematic_copies) is split back into as many devices.
    """
    copies = copies or {}
    devices = {}
    kept = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = {}
        for word in words[6:]:
            if "=" not in word:
                raise MergeError(f"{words[0]}: unexpected word {word!r}")
            key, value = word.split("=", 1)
            values[key.lower()] = value
        for key in ("w", "l"):
            if key not in values:
                raise MergeError(f"{words[0]}: no {key}")
        if values.get("ng", "1") not in ("1", "1.0"):
            raise MergeError(f"{words[0]}: already has ng={values['ng']}")
        key = mos_key(words)
        if key not in devices:
            devices[key] = {"name": words[0], "drain": drain, "gate": gate, "source": source,
                            "bulk": bulk, "model": model, "fingers": 0, "l": values["l"], "extra": {},
                            **{name: 0.0 for name in SUMMED}}
            kept.append(key)
        device = devices[key]
        turned = drain != device["drain"]
        for name in SUMMED:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if turned else name
            device[name] += number(values.get(own, "0"))
        for name, value in values.items():
            if name not in SUMMED and name not in ("l", "ng", "m"):
                device["extra"].setdefault(name, value)
        device["fingers"] += 1

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        device = devices[item]
        parts = copies.get(item, 1)
        if device["fingers"] % parts:
            raise MergeError(f"{device['name']}: {device['fingers']} fingers do not split into "
                             f"the schematic's {parts} copies")
        sizes = " ".join(f"{name}={device[name] / parts:.6g}" for name in SUMMED)
        extra = "".join(f" {name}={value}" for name, value in device["extra"].items())
        for part in range(parts):
            name = device["name"] if part == 0 else f"{device['name']}_{part}"
            out.append(f"{name} {device['drain']} {device['gate']} {device['source']} {device['bulk']} {device['model']} "
                       f"l={device['l']} ng={device['fingers'] // parts} {sizes}{extra}")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cells = argv or sorted(path.stem for path in (REPO / "layout").glob("*.tcl"))
    if not cells:
        raise SystemExit("fingers: no drawn cell")
    MERGED.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        # Magic's extraction, as the cell's own sign-off configuration runs it. signoff extract
        # hands back the configured extracted netlist instead, so it is given a copy of the
        # configuration without that key.
        configuration = (REPO / "signoff" / f"{cell}.toml").read_text()
        magic_only = "".join(line for line in configuration.splitlines(keepends=True)
                             if not line.lstrip().startswith("extracted"))
        if magic_only == configuration:
            raise SystemExit(f"fingers: signoff/{cell}.toml does not take its extracted netlist from {MERGED}")
        copy = MERGED / f"{cell}.magic.toml"
        copy.write_text(magic_only)
        result = subprocess.run(["signoff", "extract", str(copy.relative_to(REPO)), cell], cwd=REPO)
        if result.returncode != 0:
            raise SystemExit(f"fingers: signoff extract failed on {cell}")
        source = EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"fingers: {source} not found; run signoff extract first")
        schematic = SCHEMATICS / f"{cell}.spice"
        if not schematic.is_file():
            raise SystemExit(f"fingers: {schematic} not found; run make netlist first")
        try:
            text = merge(source.read_text(), schematic_copies(schematic.read_text()))
        except MergeError as error:
            raise SystemExit(f"fingers: {source}: {error}")
        target = MERGED / f"{cell}.spice"
        target.write_text(text)
        print(f"fingers: {target}")


if __name__ == "__main__":
    main()
