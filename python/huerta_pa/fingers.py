"""Merges the fingers of each extracted MOS back into one multi-finger device."""

import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
EXTRACTED = REPO / "build" / "extracted"
MERGED = REPO / "build" / "merged"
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


def merge(text):
    """Netlist text with every group of parallel fingers written as one device with ng fingers.

    Magic writes each gate finger as its own instance, and the kit's card adds its fixed gate
    resistance once per instance, so an unmerged netlist understates the gate resistance of every
    multi-finger device. Fingers are parallel when they share gate, bulk, length and the same pair
    of diffusion nets in either order.
    """
    lines = text.splitlines()
    devices = {}
    order = []
    kept = []
    for line in lines:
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
        key = (model, gate, bulk, frozenset((drain, source)), number(values["l"]))
        if key not in devices:
            devices[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0,
                            "l": values["l"], "extra": {}, **{name: 0.0 for name in SUMMED}}
            order.append(key)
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
        model, gate, bulk, _, _ = item
        device = devices[item]
        sizes = " ".join(f"{name}={device[name]:.6g}" for name in SUMMED)
        extra = "".join(f" {name}={value}" for name, value in device["extra"].items())
        out.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
                   f"l={device['l']} ng={device['fingers']} {sizes}{extra}")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cells = argv or sorted(path.stem for path in (REPO / "layout").glob("*.tcl"))
    if not cells:
        raise SystemExit("fingers: no drawn cell")
    MERGED.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        # Magic's extraction, as the cell's own sign-off configuration runs it
        result = subprocess.run(["signoff", "extract", f"signoff/{cell}.toml", cell], cwd=REPO)
        if result.returncode != 0:
            raise SystemExit(f"fingers: signoff extract failed on {cell}")
        source = EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"fingers: {source} not found; run signoff extract first")
        try:
            text = merge(source.read_text())
        except MergeError as error:
            raise SystemExit(f"fingers: {source}: {error}")
        target = MERGED / f"{cell}.spice"
        target.write_text(text)
        print(f"fingers: {target}")


if __name__ == "__main__":
    main()
