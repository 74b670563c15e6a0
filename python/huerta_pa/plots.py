"""Plots for the documentation, drawn from the folders of a signoff run."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import stability  # noqa: E402
from .benches import read_sparam  # noqa: E402

RUN = Path("build/signoff/huerta_pa/spec")
LAYOUTS = Path("build/layout")
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run the compression bench first")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size < 3:
        raise ValueError(f"{path}: too few levels")
    return table


def compression_plot(run, out):
    fig, (power, gain) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True)
    for vdd, style in (("3.0", "-o"), ("3.3", "--s")):
        table = read_levels(run / "compression" / f"tt_vdd_{vdd}" / "levels.csv")
        power.plot(table["pin_dbm"], table["pout_dbm"], style, markersize=3, label=f"{vdd} V")
        gain.plot(table["pin_dbm"], table["gain_db"], style, markersize=3, label=f"{vdd} V")
    power.set_ylabel("Pout (dBm)")
    gain.set_ylabel("Gain (dB)")
    gain.set_xlabel("Available input power (dBm)")
    for axis in (power, gain):
        axis.grid(True, alpha=0.3)
        axis.legend()
    power.set_title("huerta-pa at tt, 27 C, drawn cells extracted")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def stability_plot(run, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.2))
    for state in ("rest", "forced"):
        frequency, s = read_sparam(run / "sparam" / "tt" / f"sparam_{state}.txt")
        differential, _ = stability.mixed_mode(frequency, s)
        k, _ = stability.rollett(differential)
        axis.semilogx(frequency / 1e9, k, label=f"SelA {state}")
    axis.axhline(1.0, color="k", linewidth=0.8)
    axis.set_ylim(0.9, 3.0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Differential K")
    axis.set_title("Core stability at tt, drawn cells extracted")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def layout_plot(gds, out, width=900):
    """A picture of a built GDS in the kit's layer colours."""
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: run make layout first")
    box = db.Layout()
    box.read(str(gds))
    extent = box.top_cell().dbbox()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise FileNotFoundError(f"{properties}: check PDK_ROOT")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, max(120, round(width * extent.height() / extent.width())))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huerta_pa.plots")
    parser.add_argument("--run", type=Path, default=RUN, help="spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)
    compression_plot(options.run, options.out / "compression_tt.png")
    stability_plot(options.run, options.out / "stability_tt.png")
    for gds in sorted(LAYOUTS.glob("*.gds")):
        layout_plot(gds, options.out / f"{gds.stem}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
