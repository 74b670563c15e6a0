"""Builds build/layout/CELL.gds from each Magic script in layout/."""

import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SCRIPTS = REPO / "layout"
OUT = REPO / "build" / "layout"
TIMEOUT = 900  # seconds per cell

# GDS layers (IHP SG13G2)
POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXTBLOCK_ENCLOSURE = 0.18  # um


class LayoutError(Exception):
    pass


def magic_command(script):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"{rcfile}: magicrc not found, check PDK_ROOT")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def add_extblock(gds):
    """Cover each rppd body with EXTBlock, which Magic's GDS output leaves out."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    polyres = layout.layer(*POLYRES)
    poly = layout.layer(*POLY)
    extblock = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        # Magic writes the body on PolyRes alone, with GatPoly only under the contact heads, so the
        # block covers both and encloses the poly by 0.18 um (Rppd.d).
        strips = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(extblock).insert((strips + bodies).merged().sized(round(EXTBLOCK_ENCLOSURE / layout.dbu)))
    layout.write(str(gds))


def build(cell):
    script = SCRIPTS / f"{cell}.tcl"
    if not script.is_file():
        raise LayoutError(f"{script}: no layout script")
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    log = OUT / f"{cell}.log"
    environment = dict(os.environ, GDS_OUT=str(gds))
    with open(log, "w") as handle:
        result = subprocess.run(magic_command(script), cwd=OUT, env=environment, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if result.returncode != 0 or not gds.is_file():
        raise LayoutError(f"magic failed on {script.name} (exit {result.returncode}), see {log}")
    add_extblock(gds)
    print(f"layout: {gds}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cells = argv or sorted(path.stem for path in SCRIPTS.glob("*.tcl"))
    if not cells:
        raise SystemExit("no layout scripts in layout/")
    try:
        for cell in cells:
            build(cell)
    except (LayoutError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"layout: {error}")


if __name__ == "__main__":
    main()
