"""Plots for the documentation, drawn from the folders of a signoff run."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import stability  # noqa: E402
from .benches import read_sparam  # noqa: E402
from .datasheet import read_values  # noqa: E402

RUN = Path("build/signoff/huerta_pa/spec")
LAYOUTS = Path("build/layout")
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
DRAWN_CELLS = ("pa_cell_b", "pa_cell_a", "pa_adaptive_bias")
SIZE = (5.5, 3.5)
DPI = 90
WORST_VDD = 3.0


# INPUTS

def read_table(path, columns, least=3):
    """Named columns of a CSV file as float arrays; a short, ragged or non-numeric file raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, run the bench first")
    with open(path, newline="") as handle:
        records = [record for record in csv.reader(handle) if record]
    if not records:
        raise ValueError(f"{path}: file is empty")
    header = [name.strip() for name in records[0]]
    absent = [name for name in columns if name not in header]
    if absent:
        raise ValueError(f"{path}: no column {', '.join(absent)}")
    body = records[1:]
    if len(body) < least:
        raise ValueError(f"{path}: {len(body)} lines, at least {least} are needed")
    table = {name: np.empty(len(body)) for name in columns}
    for number, record in enumerate(body, start=2):
        if len(record) != len(header):
            raise ValueError(f"{path}:{number}: {len(record)} fields, header has {len(header)}")
        for name in columns:
            text = record[header.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} {text!r} is not finite")
            table[name][number - 2] = value
    if np.any(np.diff(table[columns[0]]) <= 0):
        raise ValueError(f"{path}: {columns[0]} is not strictly increasing")
    return table


def read_levels(path, columns=("pin_dbm", "pout_dbm", "gain_db")):
    return read_table(path, columns)


def netlist_label(folder):
    """Which netlist a bench folder ran, read from the cells file that signoff writes into it."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, cannot tell which netlist the bench ran")
    text = path.read_text()
    present = [cell for cell in DRAWN_CELLS if re.search(rf"^\.subckt {cell}\b", text, re.M | re.I)]
    if not present:
        raise ValueError(f"{path}: none of the drawn cells {', '.join(DRAWN_CELLS)} is in it")
    extracted = [cell for cell in present if re.search(rf"^\* {cell}, extracted\b", text, re.M)]
    if extracted == present:
        return "drawn cells extracted"
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted) + ", others schematic"


def worst_corner(run, vdd=WORST_VDD):
    """The corner with the lowest ocp1db at the given supply in the run's values.csv."""
    found = {value.corner: value.value for value in read_values(Path(run) / "values.csv")
             if value.row == "ocp1db" and math.isclose(value.settings.get("vdd", math.nan), vdd)}
    if not found or None in found.values():
        raise ValueError(f"{run}/values.csv: ocp1db at {vdd} V is not measured at every corner")
    return min(found, key=found.get)


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


# CURVES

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
    label = netlist_label(run / "compression" / "tt_vdd_3.0")
    power.set_title(f"huerta-pa at tt, 27 C, {label}")
    save(fig, out)


def large_signal_plot(run, corner, out, vdd=WORST_VDD, note=""):
    folder = run / "compression" / f"{corner}_vdd_{vdd:.1f}"
    table = read_levels(folder / "levels.csv", ("pin_dbm", "pout_dbm", "gain_db", "pae_pct"))
    fig, power = plt.subplots(figsize=SIZE)
    efficiency = power.twinx()
    curves = power.plot(table["pin_dbm"], table["pout_dbm"], "-o", markersize=3, label="Pout (dBm)")
    curves += power.plot(table["pin_dbm"], table["gain_db"], "-s", markersize=3, label="Gain (dB)")
    curves += efficiency.plot(table["pin_dbm"], table["pae_pct"], "-^", color="C2", markersize=3,
                              label="PAE (%)")
    power.set_xlabel("Available input power (dBm)")
    power.set_ylabel("Pout (dBm), gain (dB)")
    efficiency.set_ylabel("PAE (%)")
    power.grid(True, alpha=0.3)
    power.legend(curves, [curve.get_label() for curve in curves], loc="upper left")
    power.set_title(f"{corner}{note}, {vdd:.1f} V, {netlist_label(folder)}")
    save(fig, out)


def sela_plot(run, corners, out, vdd=WORST_VDD):
    fig, axis = plt.subplots(figsize=SIZE)
    labels = []
    for corner in corners:
        folder = run / "compression" / f"{corner}_vdd_{vdd:.1f}"
        table = read_levels(folder / "levels.csv", ("pin_dbm", "sela_v"))
        axis.plot(table["pin_dbm"], table["sela_v"], "-o", markersize=3, label=corner)
        labels.append(netlist_label(folder))
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("SelA (V)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title(f"SelA at {' and '.join(corners)}, {vdd:.1f} V, {' / '.join(dict.fromkeys(labels))}")
    save(fig, out)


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
    axis.set_title(f"Core stability at tt, {netlist_label(run / 'sparam' / 'tt')}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(fig, out)


def model_plot(run, out, corner="tt"):
    folder = run / "model" / corner
    points = read_table(folder / "model_levels.csv",
                        ("pin_dbm", "pout_transistor_dbm", "phase_transistor_deg", "pout_model_dbm",
                         "phase_model_deg"))
    curve = read_table(folder / "model_curve.csv", ("pin_dbm", "pout_dbm", "gain_db", "phase_deg", "sela_v"))
    lowest = points["pin_dbm"][0]
    if not curve["pin_dbm"][0] <= lowest <= curve["pin_dbm"][-1]:
        raise ValueError(f"{folder}: the model curve does not reach the lowest level, {lowest:+.1f} dBm")

    # The levels' phases are relative to the lowest level, so the curve is moved to the same
    # reference before the two are drawn together.
    phase = curve["phase_deg"] - np.interp(lowest, curve["pin_dbm"], curve["phase_deg"])

    fig, (gain, turn) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    gain.plot(curve["pin_dbm"], curve["gain_db"], "-", label="model")
    gain.plot(points["pin_dbm"], points["pout_transistor_dbm"] - points["pin_dbm"], "o", markersize=3,
              label="transistors")
    turn.plot(curve["pin_dbm"], phase, "-", label="model")
    turn.plot(points["pin_dbm"], points["phase_transistor_deg"], "o", markersize=3, label="transistors")
    gain.set_ylabel("AM-AM, gain (dB)")
    turn.set_ylabel("AM-PM, phase (deg)")
    for axis in (gain, turn):
        axis.set_xlabel("Available input power (dBm)")
        axis.grid(True, alpha=0.3)
    gain.legend(fontsize="small")
    fig.suptitle(f"Model and transistors ({netlist_label(folder)}) at {corner}",
                 fontsize="medium")
    save(fig, out)


def spectrum_plot(run, out, corner="tt"):
    path = run / "model" / corner / "spectrum.csv"
    table = read_table(path, ("frequency_mhz", "input_dbm_hz", "output_dbm_hz"), least=16)
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(table["frequency_mhz"], table["input_dbm_hz"], label="input")
    axis.plot(table["frequency_mhz"], table["output_dbm_hz"], label="RFOUT")
    axis.set_xlabel("Offset from 2.45 GHz (MHz)")
    axis.set_ylabel("PSD (dBm/Hz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title(f"Multicarrier record at {corner}, behavioural model")
    save(fig, out)


# LAYOUT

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
    run, out = options.run, options.out
    out.mkdir(parents=True, exist_ok=True)
    worst = worst_corner(run)
    compression_plot(run, out / "compression_tt.png")
    large_signal_plot(run, "tt", out / "large_signal_tt.png")
    large_signal_plot(run, worst, out / "large_signal_worst.png", note=" (lowest OCP1dB)")
    sela_plot(run, ["tt", worst] if worst != "tt" else ["tt"], out / "sela.png")
    stability_plot(run, out / "stability_tt.png")
    model_plot(run, out / "model_tt.png")
    spectrum_plot(run, out / "spectrum_tt.png")
    for cell in DRAWN_CELLS:
        layout_plot(LAYOUTS / f"{cell}.gds", out / f"{cell}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
