import argparse
import csv
import hashlib
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/huerta_pa.toml")
RUN = Path("build/signoff/huerta_pa/spec")
OUT = Path("doc/characteristics.rst")
COMMAND = "signoff run signoff/huerta_pa.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>\w+)(?P<settings>(?: \w+=[-+0-9.]+)*)(?:, sigma of (?P<samples>\d+) samples)?")

# signoff labels every row "schematic" because the divider and the feedback network are not
# drawn. Every bench below runs cell B, cell A and the adaptive bias cell from their merged
# extraction wherever it uses them, so the source is named by bench here instead.
SOURCES = {
    "function": "extracted cells",
    "compression": "extracted cells",
    "sparam": "extracted cells",
    "turnon": "extracted cells",
    "quiescent": "extracted cells",
    "backoff": "extracted cells",
    "release": "extracted cells",
    "model": "model",
}


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    source: str
    corners: tuple
    at: dict
    samples: int | None
    project: bool


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    settings: dict
    samples: int | None
    value: float | None
    unit: str


@dataclass(frozen=True)
class Line:
    row: Row
    first: bool
    condition: str
    minimum: float | None
    typical: float | None
    maximum: float | None
    status: str


# CONFIGURATION

def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _row(spec, corners, project):
    name = spec["name"]
    bench = spec["figure"].split(".")[0]
    if bench not in SOURCES:
        raise ValueError(f"row {name}: bench {bench!r} has no source in huerta_pa.datasheet.SOURCES")
    if "min" not in spec and "max" not in spec:
        raise ValueError(f"row {name} has no limit")
    for corner in spec.get("corners", []):
        if corner not in corners:
            raise ValueError(f"row {name}: unknown corner {corner!r}")
    at = {}
    for key, setting in spec.get("at", {}).items():
        at[key] = tuple(float(item) for item in setting) if isinstance(setting, list) else (float(setting),)
    return Row(
        name=name,
        about=spec["about"],
        unit=spec.get("unit", ""),
        minimum=spec.get("min"),
        maximum=spec.get("max"),
        stretch=bool(spec.get("stretch", False)),
        source=SOURCES[bench],
        corners=tuple(spec.get("corners", list(corners))),
        at=at,
        samples=spec.get("samples") if spec.get("statistic") == "sigma" else None,
        project=project,
    )


def load_config(path=None):
    """Each corner's own supply, and the rows: the locked limits first, the project's own after."""
    path = Path(path) if path else ROOT / CONFIG
    config = _read_toml(path)
    if "include" not in config:
        raise ValueError(f"{path}: no include of the locked limits")
    limits = _read_toml(ROOT / config["include"])
    corners = {corner["name"]: corner["vdd"] for corner in limits.get("corner", [])}
    if not corners:
        raise ValueError(f"{config['include']}: no corners")
    rows = [_row(spec, corners, False) for spec in limits.get("spec", [])]
    rows += [_row(spec, corners, True) for spec in config.get("spec", [])]
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a row name appears twice")
    return corners, rows


# VALUES

def _settings(text, where):
    settings = {}
    for item in text.split():
        key, number = item.split("=")
        try:
            settings[key] = float(number)
        except ValueError:
            raise ValueError(f"where {where!r}: {item!r} is not a number") from None
    return settings


def read_values(path):
    """Every line of values.csv, strictly: a line that does not parse raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values.csv, run {COMMAND} first")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != COLUMNS:
        raise ValueError(f"{path}:1: header is not {','.join(COLUMNS)}")

    values = []
    for number, fields in enumerate(records[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        match = WHERE.fullmatch(where)
        if not row or not netlist or not match:
            raise ValueError(f"{path}:{number}: cannot read {','.join(fields)!r}")
        value = None
        if text:
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} is not finite")
        samples = match["samples"]
        values.append(Value(row, match["corner"], _settings(match["settings"], where),
                            int(samples) if samples else None, value, unit))
    return values


def _check(values, rows, path):
    """Each value must belong to a row and to a corner, supply and unit that the row allows."""
    known = {row.name: row for row in rows}
    seen = set()
    for value in values:
        row = known.get(value.row)
        if row is None:
            raise ValueError(f"{path}: unknown row {value.row!r}")
        key = (value.row, value.corner, tuple(sorted(value.settings.items())))
        if key in seen:
            raise ValueError(f"{path}: {value.row} at {value.corner} {value.settings} appears twice")
        seen.add(key)
        if value.corner not in row.corners:
            raise ValueError(f"{path}: row {row.name} is not held at {value.corner}")
        if set(value.settings) != set(row.at):
            raise ValueError(f"{path}: row {row.name} at {value.corner} sets {sorted(value.settings)}, "
                             f"expected {sorted(row.at)}")
        for key, setting in value.settings.items():
            if not any(math.isclose(setting, allowed) for allowed in row.at[key]):
                raise ValueError(f"{path}: row {row.name} at {key}={setting:g} is not one of {row.at[key]}")
        if value.samples != row.samples:
            raise ValueError(f"{path}: row {row.name} has {value.samples} samples, expected {row.samples}")
        if value.unit != row.unit:
            raise ValueError(f"{path}: row {row.name} in {value.unit!r}, expected {row.unit!r}")


# TABLE LINES

def misses(row, value):
    return ((row.minimum is not None and value < row.minimum)
            or (row.maximum is not None and value > row.maximum))


def _condition(row, vdd, corners):
    parts = []
    if len(row.corners) == 1:
        parts.append(row.corners[0])
        if vdd is None:
            vdd = corners[row.corners[0]]
    if vdd is not None:
        parts.append(f"{vdd:.1f} V")
    for temperature in row.at.get("temp", ()):
        parts.append(f"{temperature:g} C")
    if row.samples:
        parts.append(f"sigma of {row.samples} samples")
    if vdd is None and len(row.corners) > 1:
        parts.append("corner supply")
    return ", ".join(parts)


def _status(row, measured):
    if not measured:
        return "not measured"
    parts = []
    missed = [corner for corner in row.corners if corner in measured and misses(row, measured[corner])]
    absent = [corner for corner in row.corners if corner not in measured]
    if missed:
        parts.append("missed" if len(row.corners) == 1 else f"missed at {', '.join(missed)}")
    if absent:
        parts.append(f"not measured at {', '.join(absent)}")
    return "; ".join(parts) if parts else "met"


def table_lines(corners, rows, values, path="values.csv"):
    """One line per row and supply: least, tt and greatest value and the row's status."""
    _check(values, rows, path)
    lines = []
    for row in rows:
        for index, vdd in enumerate(row.at.get("vdd", (None,))):
            measured = {value.corner: value.value for value in values
                        if value.row == row.name and value.value is not None
                        and (vdd is None or math.isclose(value.settings["vdd"], vdd))}
            lines.append(Line(
                row=row,
                first=index == 0,
                condition=_condition(row, vdd, corners),
                minimum=min(measured.values()) if measured else None,
                typical=measured.get("tt"),
                maximum=max(measured.values()) if measured else None,
                status=_status(row, measured),
            ))
    return lines


# RST

def number(value):
    if value is None:
        return ""
    return f"{value:#.4g}".rstrip(".")


def _limit(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}"
    else:
        text = f"at most {row.maximum:g}"
    return text + " (stretch)" if row.stretch else text


def escape(text):
    text = re.sub(r"([\\|*`])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)

    # A cell of punctuation alone, such as the unit %, reads as a section underline.
    if re.fullmatch(r"[^\w\s\\]+", text):
        text = "\\" + text
    return text


def _table(title, lines):
    out = [
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "   :widths: 34 14 8 8 8 11 5 10 12",
        "",
    ]
    header = ["Parameter", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Status"]
    for cells in [header] + [_cells(line) for line in lines]:
        for column, cell in enumerate(cells):
            bullet = "   * -" if column == 0 else "     -"
            out.append(f"{bullet} {cell}".rstrip())
    return out


def _cells(line):
    row = line.row
    parameter = f"{escape(row.about)} (``{row.name}``)" if line.first else ""
    status = f"**{line.status}**" if line.status != "met" else line.status
    return [parameter, escape(line.condition), number(line.minimum), number(line.typical),
            number(line.maximum), _limit(row), escape(row.unit), row.source, status]


def render(lines, values_path, shown_path):
    digest = hashlib.sha256(Path(values_path).read_bytes()).hexdigest()[:16]
    out = [
        f".. Generated by python/huerta_pa/datasheet.py from the run's spec/values.csv "
        f"({shown_path}, sha256 {digest}) of ``{COMMAND}``. Edit the generator, not this file.",
        "",
        f"Figures from ``{COMMAND}``, read from ``{shown_path}`` (sha256 {digest}).",
        "",
    ]
    out += _table("Specification", [line for line in lines if not line.row.project])
    out.append("")
    out += _table("Project rows", [line for line in lines if line.row.project])
    return "\n".join(out) + "\n"


def write(run=RUN, config=None, out=OUT):
    corners, rows = load_config(config)
    path = Path(run) / "values.csv"
    lines = table_lines(corners, rows, read_values(path), path)
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    text = render(lines, path, shown)
    Path(out).write_text(text)
    return text


# MODEL AGAINST TRANSISTORS

MODEL_OUT = Path("doc/model_corners.rst")
FIGURE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)$")
MODEL_COLUMNS = [
    ("ocp1db_model_dbm", "Model OCP1dB (dBm)", 2),
    ("ocp1db_transistor_dbm", "Transistor OCP1dB (dBm)", 2),
    ("ocp1db_error_db", "Error (dB)", 2),
    ("ampm_model_ocp1db_deg", "Model AM-PM at OCP1dB (deg)", 1),
    ("ampm_transistor_ocp1db_deg", "Transistor AM-PM at OCP1dB (deg)", 1),
    ("ampm_error_deg", "Largest AM-PM difference (deg)", 1),
    ("ocp1db_supply_step_db", "Model OCP1dB step, +0.3 V (dB)", 2),
    ("evm_db", "EVM, 6 dB back-off (dB)", 1),
    ("noise_floor_dbm_hz", "Noise floor (dBm/Hz)", 1),
    ("cpu_s", "Bench CPU (s)", 0),
]


def read_figures(path):
    """The `name = value` lines of a bench's log; any other line is left alone, a garbled value fails."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no model bench log, run {COMMAND} first")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise ValueError(f"{path}:{number}: {match['name']} {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match['name']} is {match['value']}")
        figures[match["name"]] = value
    missing = [name for name, _, _ in MODEL_COLUMNS if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def model_text(run, corners):
    """A table of the model bench's figures at each corner, from its folders in the run."""
    out = [
        f".. Generated by python/huerta_pa/datasheet.py from the model bench's logs under {run} of "
        f"``{COMMAND}``. Edit the generator, not this file.",
        "",
        ".. list-table:: Model against transistors (model bench, drawn cells extracted)",
        "   :header-rows: 1",
        "",
    ]
    rows = [["Corner"] + [title for _, title, _ in MODEL_COLUMNS]]
    for corner in corners:
        figures = read_figures(Path(run) / "model" / corner / "command.log")
        rows.append([corner] + [f"{figures[name]:.{digits}f}" for name, _, digits in MODEL_COLUMNS])
    for cells in rows:
        for column, cell in enumerate(cells):
            out.append(f"{'   * -' if column == 0 else '     -'} {cell}")
    return "\n".join(out) + "\n"


def write_model(run=RUN, config=None, out=MODEL_OUT):
    corners, _ = load_config(config)
    text = model_text(run, list(corners))
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huerta_pa.datasheet")
    parser.add_argument("--run", type=Path, default=RUN, help="spec folder of a signoff run")
    parser.add_argument("--config", type=Path, default=None, help="signoff configuration")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--model-out", type=Path, default=MODEL_OUT)
    options = parser.parse_args(argv)
    write(options.run, options.config, options.out)
    write_model(options.run, options.config, options.model_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
