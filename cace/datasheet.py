# ============================================================================
# datasheet.py    LNA datasheet, its CACE datasheet and the NF comparison
# ============================================================================

import argparse
import json
import math
import os
import re
import sys

import yaml

# Pieces shared with the Monte Carlo report
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "lib", "python"))
from ossa_report import (NUMBER_PATTERN, ReportError, check_commit, decimals, header_line, link_to, new_plot,
                         number, palette_png, read_figures, read_text, read_toml, run_command, significant,
                         spec_rows, table, write_report)

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GENERATOR = "cace/datasheet.py"
DEFAULT_DATASHEET = os.path.join(HERE, "lna.yaml")
DEFAULT_TARGETS = os.path.join(ROOT, "build", "targets", "lna.json")

# The targets that `ossa targets` writes from design/lna/targets.tcl, and
# the place of a target in the text of the datasheet, TARGETS{supply}.
TARGET_NUMBERS = ["supply", "band_low_hz", "band_high_hz", "band_points", "port_ohm", "dc_block_least",
                  "dc_block_largest"]
TARGET_PATTERN = re.compile(r"TARGETS\{([^{}]*)\}")

# A result is written in SI units and shown in the unit of its spec entry.
# The limits file writes uW where the datasheet writes µW.
UNIT_ALIASES = {"uW": "µW", "\u03bcW": "µW"}
UNIT_SCALE   = {"": 1.0, "dB": 1.0, "mW": 1e3, "µW": 1e6, "ns": 1e9}

# Digits of a shown value, as decimals or as significant digits. Sleep
# power spans four decades across the points, so it keeps three
# significant digits where a fixed count of decimals would print zeros.
UNIT_DIGITS = {
    "":   ("decimals",    3),
    "dB": ("decimals",    2),
    "mW": ("decimals",    3),
    "µW": ("significant", 3),
    "ns": ("decimals",    1),
}

# Plots are quantised to a palette of this many colours, which keeps a
# file near 20 kB where the full-colour image of nine curves is 80 kB.
PLOT_COLOURS = 128

# Columns and statuses of the CACE summary table, as CACE 2.13 writes them.
SUMMARY_COLUMNS = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target",
                   "Typ Value", "Max Limit", "Max Value", "Status"]
SUMMARY_STATUSES = ["Pass ✅", "Fail ❌", "Skip 🟧", "Error ❗", "Unknown ❓", "Cancel 🟧"]

# CACE passes a result that has no limit. The document shows such a row as
# measured instead, and keeps any other status of CACE, such as an error.
SUMMARY_PASS    = "Pass ✅"
MEASURED_STATUS = "Measured"

# Pictures of the design section, which `make pictures` writes. Each is
# checked for the signature of its format before it is linked.
PICTURE_FOLDER = os.path.join(ROOT, "doc", "pictures")
PICTURES = [
    ("lna.svg",        "Schematic", "schematic"),
    ("lna_layout.png", "Layout",    "layout"),
]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SVG_ELEMENT   = b"<svg"

# Plots of the rf parameter, whose band is that of the targets
PLOT_PARAMETER = "rf"
SWEEP_LOW_HZ   = 0.1e9
SWEEP_HIGH_HZ  = 20e9
PLOT_WIDTH_IN  = 6.4
PLOT_HEIGHT_IN = 4.0
PLOT_DPI       = 100
PLOTS = [
    ("s21", "S21",           "S21 (dB)"),
    ("s11", "S11",           "S11 (dB)"),
    ("nf",  "Noise figure",  "NF (dB)"),
]
SPARAMETER_FILE = "rf_sp.txt"
NOISE_FILE      = "rf_noise.txt"

# The curves are computed here from the sweep files, and the bench's post
# script computes the figures from the same files. Their in-band extremes
# must agree to within the six digits of a data line, so that a curve that
# this script gets wrong is caught before it is plotted. A frequency within
# EDGE_HZ of a band edge counts as in the band, as lib/ossa/rf.tcl has it.
EDGE_HZ            = 1.0
CURVE_TOLERANCE_DB = 0.001
CURVE_EXTREMES     = [("s21", min), ("s11", max), ("nf", max)]

# Noise figure from the input-referred density, as lib/ossa/rf.tcl has it,
# with the source impedance of the targets.
BOLTZMANN        = 1.380649e-23
REFERENCE_KELVIN = 290.0
FLOOR_MAGNITUDE  = 1e-15

# Comparison with sign-off. Both runs simulate the same extracted netlist
# with the same deck, so they differ only by the rounding of the two
# printouts to six digits, near 1e-5 dB. The tolerance is 0.005 dB rather
# than 0.05 dB because NF at mos_tt rises by 0.012 dB per kelvin near 27 C,
# so 0.05 dB would pass a run four kelvin off.
COMPARE_PARAMETER   = "rf"
COMPARE_RESULT      = "nf"
COMPARE_CORNER      = "mos_tt"
COMPARE_TEMPERATURE = 27.0
SIGNOFF_FIGURE      = "nf_max_db"
TOLERANCE_DB        = 0.005


class DatasheetError(ReportError):
    pass


# ----------------------------------------------------------------------------
# YAML and units
# ----------------------------------------------------------------------------

def read_yaml(path, what):
    return parse_yaml(read_text(path, what), path)


def parse_yaml(text, path):
    try:
        content = yaml.safe_load(text)
    except yaml.YAMLError as problem:
        line = ""
        mark = getattr(problem, "problem_mark", None)
        if mark is not None:
            line = f" line {mark.line + 1}"
        raise DatasheetError(f"{path}{line}: garbled YAML") from None
    if not isinstance(content, dict):
        raise DatasheetError(f"{path}: a YAML mapping is expected")
    return content


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def load_targets(path):
    text = read_text(path, "targets file of `make targets-json`")
    try:
        content = json.loads(text)
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{path} line {problem.lineno}: garbled JSON") from None
    if not isinstance(content, dict):
        raise DatasheetError(f"{path}: a JSON object is expected")
    targets = {}
    for key in TARGET_NUMBERS:
        if key not in content:
            raise DatasheetError(f"{path}: no target {key}")
        value = content[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise DatasheetError(f"{path}: target {key} is '{value}', which is not a positive number")
        targets[key] = value
    low, high = targets["band_low_hz"], targets["band_high_hz"]
    if low >= high:
        raise DatasheetError(f"{path}: the band from {low:g} to {high:g} Hz does not rise")
    return {**targets, "band": (low, high), "path": path}


# A number as YAML reads it back as a number: PyYAML takes 1e-10 as text
# and 1.0e-10 as a number.
def yaml_number(value):
    text = repr(value)
    mantissa, mark, exponent = text.partition("e")
    if mark and "." not in mantissa:
        text = f"{mantissa}.0e{exponent}"
    return text


# The text of the datasheet with each TARGETS{name} replaced by the number
# of that target. Comment lines are left as they are.
def resolve_targets(text, targets, path):
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.lstrip().startswith("#"):
            lines.append(line)
            continue

        def value_of(match):
            name = match.group(1)
            if name not in TARGET_NUMBERS:
                raise DatasheetError(f"{path} line {number}: TARGETS{{{name}}} names no number of "
                                     f"{targets['path']}, whose numbers are {', '.join(TARGET_NUMBERS)}")
            return yaml_number(targets[name])
        lines.append(TARGET_PATTERN.sub(value_of, line))
    return "\n".join(lines)


def unit_of(text, where):
    text = "" if text is None else str(text)
    text = UNIT_ALIASES.get(text, text)
    if text not in UNIT_SCALE:
        raise DatasheetError(f"{where}: unit '{text}' has no scale in datasheet.py")
    return text


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def limit_of(entry, key, where):
    if key not in entry:
        return None
    bound = entry[key]
    if not isinstance(bound, dict) or "value" not in bound:
        raise DatasheetError(f"{where}: {key} has no value")
    if bound["value"] == "any":
        return None
    value = number(bound["value"], f"{where} {key}")
    return {"value": value, "binding": bound.get("fail", True) is not False}


def load_datasheet(path, targets):
    sheet = parse_yaml(resolve_targets(read_text(path, "datasheet"), targets, path), path)
    for key in ("name", "pins", "parameters"):
        if key not in sheet:
            raise DatasheetError(f"{path}: no '{key}' entry")

    parameters = []
    for name, body in sheet["parameters"].items():
        where = f"{path} parameter {name}"
        tool = (body.get("tool") or {}).get("ngspice")
        if not isinstance(tool, dict):
            raise DatasheetError(f"{where}: no ngspice tool")
        for key in ("template", "variables"):
            if key not in tool:
                raise DatasheetError(f"{where}: the ngspice tool has no {key}")
        conditions = body.get("conditions") or {}
        for key in ("corner", "temperature"):
            if "enumerate" not in (conditions.get(key) or {}):
                raise DatasheetError(f"{where}: no enumerated {key} condition")

        spec = []
        for result, entry in (body.get("spec") or {}).items():
            spec.append({
                "name":        result,
                "display":     entry.get("display", body.get("display", result)),
                "description": entry.get("description", ""),
                "unit":        unit_of(entry.get("unit"), f"{where} spec {result}"),
                "minimum":     limit_of(entry, "minimum", f"{where} spec {result}"),
                "maximum":     limit_of(entry, "maximum", f"{where} spec {result}"),
            })
        if not spec:
            raise DatasheetError(f"{where}: no spec entry")
        variables = [str(variable) for variable in tool["variables"]]
        for entry in spec:
            if entry["name"] not in variables:
                raise DatasheetError(f"{where}: spec entry {entry['name']} has no result in the data line, "
                                     f"whose variables are {' '.join(variables)}")

        parameters.append({
            "name":         name,
            "display":      body.get("display", name),
            "description":  body.get("description", ""),
            "template":     os.path.splitext(tool["template"])[0],
            "suffix":       tool.get("suffix", ".data"),
            "variables":    variables,
            "corners":      [str(corner) for corner in conditions["corner"]["enumerate"]],
            "temperatures": [number(value, f"{where} temperature")
                             for value in conditions["temperature"]["enumerate"]],
            "spec":         spec,
        })

    # Every parameter runs at the same points, so that one table of
    # conditions serves them all.
    first = parameters[0]
    for parameter in parameters[1:]:
        if (parameter["corners"], parameter["temperatures"]) != (first["corners"], first["temperatures"]):
            raise DatasheetError(f"{path}: parameter {parameter['name']} runs at other points than {first['name']}")

    return {"path": path, "name": sheet["name"], "description": sheet.get("description", ""),
            "pdk": sheet.get("PDK", ""), "pins": sheet["pins"], "parameters": parameters}


def load_passives(datasheet):
    folder = os.path.join(os.path.dirname(datasheet["path"]), "passives")
    passives = {}
    for corner in datasheet["parameters"][0]["corners"]:
        path = os.path.join(folder, f"{corner}.spice")
        text = read_text(path, f"passive corners of {corner}")
        found = {}
        for kind, library in (("resistor", "cornerRES.lib"), ("capacitor", "cornerCAP.lib")):
            match = re.search(r"(?mi)^\.lib\s+" + re.escape(library) + r"\s+(\S+)\s*$", text)
            if not match:
                raise DatasheetError(f"{path}: no .lib line of {library}")
            found[kind] = match.group(1)
        passives[corner] = found
    return passives


# ----------------------------------------------------------------------------
# Locked limits
# ----------------------------------------------------------------------------

def load_limits(path):
    content = read_toml(path, "limits file")
    limits = []
    for row, where in spec_rows(content, path):
        limits.append({
            "name":    row["name"],
            "figure":  row["figure"],
            "min":     row.get("min"),
            "max":     row.get("max"),
            "unit":    unit_of(row.get("unit"), where),
            "stretch": bool(row.get("stretch", False)),
            "where":   where,
        })
        for key in ("min", "max"):
            if limits[-1][key] is not None:
                number(limits[-1][key], f"{where} {key}")
    return limits


# Each locked row names its spec entry by name and its parameter by the
# prefix of its figure. The datasheet's limits must be the locked ones.
def match_limits(datasheet, limits):
    entries = {}
    for parameter in datasheet["parameters"]:
        for entry in parameter["spec"]:
            entries[(parameter["name"], entry["name"])] = entry

    matched = set()
    for row in limits:
        parameter = row["figure"].split(".")[0]
        key = (parameter, row["name"])
        if key not in entries:
            raise DatasheetError(f"{row['where']}: no spec entry {row['name']} under parameter "
                                 f"{parameter} in {datasheet['path']}")
        if key in matched:
            raise DatasheetError(f"{row['where']}: a second row for spec entry {row['name']}")
        matched.add(key)
        entry = entries[key]
        entry["row"] = row

        where = f"{datasheet['path']} spec {row['name']}"
        if row["unit"] != entry["unit"]:
            raise DatasheetError(f"{where}: unit '{entry['unit']}' against '{row['unit']}' in {row['where']}")
        for key_row, key_entry in (("min", "minimum"), ("max", "maximum")):
            locked = row[key_row]
            given = entry[key_entry]
            if locked is None and given is None:
                continue
            if locked is None or given is None or abs(float(locked) - given["value"]) > 1e-9 * max(1.0, abs(float(locked))):
                given_text = "none" if given is None else f"{given['value']:g}"
                locked_text = "none" if locked is None else f"{locked}"
                raise DatasheetError(f"{where}: {key_entry} {given_text} against the locked {key_row} "
                                     f"{locked_text} in {row['where']}")
            if given["binding"] and row["stretch"]:
                raise DatasheetError(f"{where}: the {key_entry} fails the run, but {row['where']} is a stretch row")
            if not given["binding"] and not row["stretch"]:
                raise DatasheetError(f"{where}: the {key_entry} is marked fail: false, but {row['where']} is binding")

    for key, entry in entries.items():
        if key not in matched:
            raise DatasheetError(f"{datasheet['path']} spec {key[1]} of parameter {key[0]}: no locked row")


# ----------------------------------------------------------------------------
# CACE summary
# ----------------------------------------------------------------------------

def summary_cells(line):
    cells = [cell.replace("\u200b", "").strip() for cell in line.strip().split("|")]
    if cells[0] != "" or cells[-1] != "":
        return None
    return cells[1:-1]


def load_summary(run):
    path = os.path.join(run, "summary.md")
    lines = read_text(path, "CACE summary").split("\n")

    source = None
    statuses = {}
    header = False
    for line_number, line in enumerate(lines, 1):
        match = re.match(r"^\*\*netlist source\*\*:\s*(\S+)\s*$", line)
        if match:
            source = match.group(1)
            continue
        if not line.startswith("|"):
            continue
        cells = summary_cells(line)
        if cells is None or len(cells) != len(SUMMARY_COLUMNS):
            raise DatasheetError(f"{path} line {line_number}: a table row of {len(SUMMARY_COLUMNS)} cells is expected")
        if not header:
            if cells != SUMMARY_COLUMNS:
                raise DatasheetError(f"{path} line {line_number}: the table header is not CACE's")
            header = True
            continue
        if all(re.match(r"^:?-+:?$", cell) for cell in cells):
            continue
        display, result, status = cells[0], cells[2], cells[9]
        if status not in SUMMARY_STATUSES:
            raise DatasheetError(f"{path} line {line_number}: unknown status '{status}'")
        if result in statuses:
            raise DatasheetError(f"{path} line {line_number}: a second row of result {result}")
        statuses[result] = {"display": display, "status": status, "line": line_number}

    if source is None:
        raise DatasheetError(f"{path}: no netlist source line")
    if not header:
        raise DatasheetError(f"{path}: no summary table")
    return {"path": path, "source": source, "statuses": statuses}


def match_statuses(datasheet, summary):
    names = set()
    for parameter in datasheet["parameters"]:
        for entry in parameter["spec"]:
            names.add(entry["name"])
            found = summary["statuses"].get(entry["name"])
            if found is None:
                raise DatasheetError(f"{summary['path']}: no status of result {entry['name']} "
                                     f"of parameter {parameter['name']}")
            if found["display"] != entry["display"]:
                raise DatasheetError(f"{summary['path']} line {found['line']}: result {entry['name']} is shown "
                                     f"as '{found['display']}', the datasheet names it '{entry['display']}'")
            entry["status"] = found["status"]
    for result, found in summary["statuses"].items():
        if result not in names:
            raise DatasheetError(f"{summary['path']} line {found['line']}: result {result} has no spec entry "
                                 f"in {datasheet['path']}")


# ----------------------------------------------------------------------------
# Pictures of the design
# ----------------------------------------------------------------------------

# Every picture that the document links must be there and be of its format,
# so that no document is written with a broken link.
def load_pictures(folder):
    pictures = []
    for name, title, what in PICTURES:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: picture of the {what} not found, `make pictures` writes it")
        with open(path, "rb") as channel:
            content = channel.read()
        if name.endswith(".png") and not content.startswith(PNG_SIGNATURE):
            raise DatasheetError(f"{path}: the picture of the {what} is not a PNG file")
        if name.endswith(".svg") and SVG_ELEMENT not in content:
            raise DatasheetError(f"{path}: the picture of the {what} holds no svg element")
        pictures.append({"path": path, "title": title, "what": what})
    return pictures


# ----------------------------------------------------------------------------
# Runs of one parameter
# ----------------------------------------------------------------------------

def load_conditions(folder, index):
    path = os.path.join(folder, "conditions.yaml")
    conditions = read_yaml(path, "conditions file")
    for key in ("corner", "temperature", "vdd", "N"):
        if key not in conditions:
            raise DatasheetError(f"{path}: no {key}")
    found = number(conditions["N"], f"{path} N")
    if found != index:
        raise DatasheetError(f"{path}: N is {conditions['N']} in folder run_{index}")
    return {"corner":      str(conditions["corner"]),
            "temperature": number(conditions["temperature"], f"{path} temperature"),
            "vdd":         number(conditions["vdd"], f"{path} vdd")}


def load_data(path, variables):
    text = read_text(path, "data file")
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) != 1:
        raise DatasheetError(f"{path}: {len(lines)} data lines, one is expected")
    fields = lines[0].split()
    if len(fields) != len(variables):
        raise DatasheetError(f"{path}: {len(fields)} values for the {len(variables)} variables "
                             f"{' '.join(variables)}")
    return {name: number(field, f"{path} value {position} ({name})")
            for position, (name, field) in enumerate(zip(variables, fields), 1)}


def run_folders(run, parameter):
    if not os.path.isdir(run):
        raise DatasheetError(f"{run}: run folder not found")
    folder = os.path.join(run, "parameters", parameter["name"])
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no results of parameter {parameter['name']}")
    found = []
    for name in sorted(os.listdir(folder)):
        match = re.match(r"^run_([0-9]+)$", name)
        if match and os.path.isdir(os.path.join(folder, name)):
            found.append((int(match.group(1)), os.path.join(folder, name)))
    if not found:
        raise DatasheetError(f"{folder}: no run_N folder")
    return sorted(found)


# Points keyed by corner and temperature. Every point of the datasheet
# must be there once, and no other.
def load_points(run, parameter, wanted=None):
    points = {}
    for index, folder in run_folders(run, parameter):
        conditions = load_conditions(folder, index)
        key = (conditions["corner"], conditions["temperature"])
        if wanted is not None and key != wanted:
            continue
        if conditions["corner"] not in parameter["corners"] or conditions["temperature"] not in parameter["temperatures"]:
            raise DatasheetError(f"{folder}/conditions.yaml: corner {key[0]} at {key[1]:g} C is not a point "
                                 f"of parameter {parameter['name']}")
        if key in points:
            raise DatasheetError(f"{folder}: corner {key[0]} at {key[1]:g} C was run already in "
                                 f"{points[key]['folder']}")
        data = os.path.join(folder, f"{parameter['template']}_{index}{parameter['suffix']}")
        conditions["values"] = load_data(data, parameter["variables"])
        conditions["folder"] = folder
        conditions["run"] = os.path.basename(folder)
        points[key] = conditions

    if wanted is None:
        for corner in parameter["corners"]:
            for temperature in parameter["temperatures"]:
                if (corner, temperature) not in points:
                    raise DatasheetError(f"{run}: parameter {parameter['name']} has no run at corner {corner} "
                                         f"and {temperature:g} C")
    return points


# ----------------------------------------------------------------------------
# Sweeps of one rf run
# ----------------------------------------------------------------------------

# A wrdata table with a header of vector names. A complex vector holds two
# adjacent columns of the same name, the real part first.
def read_table(path):
    text = read_text(path, "sweep file")
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise DatasheetError(f"{path}: the file is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or any(NUMBER_PATTERN.match(name) for name in names):
        raise DatasheetError(f"{path} line 1: a header of vector names is expected")
    rows = []
    for index, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path} line {index}: {len(fields)} fields under a header of {len(names)}")
        rows.append([number(field, f"{path} line {index}") for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} data rows, two or more are expected")

    frequency = column(path, names, rows, "frequency", 1)[0]
    for index in range(1, len(frequency)):
        if frequency[index] <= frequency[index - 1]:
            raise DatasheetError(f"{path} line {index + 2}: the frequency does not rise")
    if frequency[0] <= 0.0:
        raise DatasheetError(f"{path} line 2: the frequency is not positive")
    return {"path": path, "names": names, "rows": rows, "frequency": frequency}


def column(path, names, rows, name, count):
    found = [index for index, given in enumerate(names) if given == name.lower()]
    if len(found) != count or (count == 2 and found[1] != found[0] + 1):
        raise DatasheetError(f"{path} line 1: the header holds {len(found)} columns named {name}, "
                             f"{count} adjacent are expected")
    return [[row[index] for row in rows] for index in found]


def decibel(real, imaginary):
    return 20.0 * math.log10(max(math.hypot(real, imaginary), FLOOR_MAGNITUDE))


def load_sweeps(folder, targets):
    table = read_table(os.path.join(folder, SPARAMETER_FILE))
    curves = {}
    for key, name in (("s11", "S_1_1"), ("s21", "S_2_1")):
        real, imaginary = column(table["path"], table["names"], table["rows"], name, 2)
        curves[key] = (table["frequency"], [decibel(a, b) for a, b in zip(real, imaginary)])

    table = read_table(os.path.join(folder, NOISE_FILE))
    inoise = column(table["path"], table["names"], table["rows"], "inoise_spectrum", 1)[0]
    nf = []
    for index, value in enumerate(inoise):
        if value < 0.0:
            raise DatasheetError(f"{table['path']} line {index + 2}: negative noise density")
        factor = 1.0 + value ** 2 / (4.0 * BOLTZMANN * REFERENCE_KELVIN * targets["port_ohm"])
        nf.append(10.0 * math.log10(factor))
    curves["nf"] = (table["frequency"], nf)
    return curves


def check_curves(point, curves, targets):
    low, high = targets["band"]
    for key, extreme in CURVE_EXTREMES:
        frequency, values = curves[key]
        band = [value for hertz, value in zip(frequency, values)
                if low - EDGE_HZ <= hertz <= high + EDGE_HZ]
        if not band:
            raise DatasheetError(f"{point['folder']}: no frequency of the sweep lies in the band")
        found = extreme(band)
        given = point["values"][key]
        if abs(found - given) > CURVE_TOLERANCE_DB:
            raise DatasheetError(f"{point['folder']}: the {extreme.__name__}imum of the {key} curve in the band "
                                 f"is {found:.4f} dB, the data line gives {given:.4f} dB")


# ----------------------------------------------------------------------------
# Comparison with sign-off
# ----------------------------------------------------------------------------

def load_postlog(path):
    figures = read_figures(path, "sign-off post log")
    if SIGNOFF_FIGURE not in figures:
        raise DatasheetError(f"{path}: no figure {SIGNOFF_FIGURE}")
    return figures[SIGNOFF_FIGURE]


def parameter_named(datasheet, name):
    for parameter in datasheet["parameters"]:
        if parameter["name"] == name:
            return parameter
    raise DatasheetError(f"{datasheet['path']}: no parameter {name}")


def compare(datasheet, run, postlog):
    parameter = parameter_named(datasheet, COMPARE_PARAMETER)
    if COMPARE_RESULT not in parameter["variables"]:
        raise DatasheetError(f"{datasheet['path']}: parameter {COMPARE_PARAMETER} has no variable {COMPARE_RESULT}")
    points = load_points(run, parameter, (COMPARE_CORNER, COMPARE_TEMPERATURE))
    if not points:
        raise DatasheetError(f"{run}: parameter {COMPARE_PARAMETER} has no run at corner {COMPARE_CORNER} "
                             f"and {COMPARE_TEMPERATURE:g} C")
    point = points[(COMPARE_CORNER, COMPARE_TEMPERATURE)]
    cace = point["values"][COMPARE_RESULT]
    signoff = load_postlog(postlog)
    difference = cace - signoff
    return {"cace": cace, "signoff": signoff, "difference": difference,
            "within": abs(difference) <= TOLERANCE_DB, "run": point["run"], "postlog": postlog}


def comparison_lines(comparison, run):
    run_name = os.path.basename(os.path.normpath(run))
    return [
        f"{'CACE ' + COMPARE_RESULT:<20}= {comparison['cace']:.5f} dB  "
        f"({run_name} {comparison['run']}, {COMPARE_CORNER} {COMPARE_TEMPERATURE:g} C)",
        f"{'sign-off ' + SIGNOFF_FIGURE:<20}= {comparison['signoff']:.5f} dB  ({comparison['postlog']})",
        f"{'difference':<20}= {comparison['difference']:+.5f} dB",
        f"{'tolerance':<20}= {TOLERANCE_DB:.5f} dB",
        "within the tolerance" if comparison["within"] else "outside the tolerance",
    ]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

CORNER_COLOURS     = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
TEMPERATURE_STYLES = [":", "-", "--", "-."]


def draw_plot(key, title, label, parameter, points, sweeps, row, run_name, targets):
    from matplotlib.ticker import FixedFormatter, FixedLocator, NullFormatter, NullLocator

    figure, axes = new_plot(PLOT_WIDTH_IN, PLOT_HEIGHT_IN, PLOT_DPI)
    low_ghz, high_ghz = (hertz / 1e9 for hertz in targets["band"])

    # Band
    axes.axvspan(low_ghz, high_ghz, color="0.9", zorder=0, label=f"band {low_ghz:g} to {high_ghz:g} GHz")

    # Curves of the nine points
    for corner_index, corner in enumerate(parameter["corners"]):
        for temperature_index, temperature in enumerate(parameter["temperatures"]):
            frequency, values = sweeps[(corner, temperature)][key]
            axes.plot([value / 1e9 for value in frequency], values, linewidth=1.0,
                      color=CORNER_COLOURS[corner_index % len(CORNER_COLOURS)],
                      linestyle=TEMPERATURE_STYLES[temperature_index % len(TEMPERATURE_STYLES)],
                      label=f"{corner} {temperature:g} °C")

    # Locked limit in the band
    for bound in ("min", "max"):
        if row[bound] is not None:
            axes.plot([low_ghz, high_ghz], [row[bound], row[bound]], color="black",
                      linewidth=2.0, label=f"{bound} {row[bound]:g} {row['unit']}")

    # Axes
    axes.set_xscale("log")
    axes.set_xlim(SWEEP_LOW_HZ / 1e9, SWEEP_HIGH_HZ / 1e9)
    ticks = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20]
    axes.xaxis.set_major_locator(FixedLocator(ticks))
    axes.xaxis.set_major_formatter(FixedFormatter([f"{tick:g}" for tick in ticks]))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(label)
    axes.set_title(f"{title}, CACE run {run_name}", fontsize=9)
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.legend(fontsize=6, ncol=3, loc="best")
    figure.tight_layout()
    return palette_png(figure, PLOT_DPI, PLOT_COLOURS)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

# A value of zero keeps its decimals even where the unit asks for
# significant digits.
def shown(value, unit):
    scaled = value * UNIT_SCALE[unit] + 0.0
    style, count = UNIT_DIGITS[unit]
    if style == "significant" and scaled != 0.0:
        return significant(scaled, count)
    return decimals(scaled, count)


def point_label(corner, temperature):
    return f"{corner} {temperature:g} °C"


def limit_text(value):
    return "" if value is None else f"{value}"


def status_text(entry):
    row = entry["row"]
    if row["min"] is None and row["max"] is None and entry["status"] == SUMMARY_PASS:
        return MEASURED_STATUS
    return entry["status"]


def figure_span(first, last):
    if first == last:
        return f"Figure {first} shows"
    if last == first + 1:
        return f"Figures {first} and {last} show"
    return f"Figures {first} to {last} show"


def document(args, datasheet, passives, summary, points, comparison, plot_files, pictures, targets):
    run_name = os.path.basename(os.path.normpath(args.run))
    parameters = datasheet["parameters"]
    first = parameters[0]
    grid = [(corner, temperature) for corner in first["corners"] for temperature in first["temperatures"]]
    lines = []
    tables = 0

    lines += [
        header_line(args.command, GENERATOR, f"the CACE run {run_name}, netlist source {summary['source']}",
                    args.commit),
        "",
        f"# {datasheet['name'].upper()} datasheet",
        "",
        f"{datasheet['description']}. The block is drawn in the {datasheet['pdk']} PDK.",
        "",
    ]

    # Design
    figures = 0
    shows = " and ".join(f"the {picture['what']}" for picture in pictures)
    lines += ["## 1 Design", "",
              f"{figure_span(1, len(pictures))} {shows} of the block, as `make pictures` writes them.", ""]
    for picture in pictures:
        figures += 1
        lines += [f"![Figure {figures}. {picture['title']}]({link_to(picture['path'], args.output)})", "",
                  f"Figure {figures}. {picture['title']} of the {datasheet['name'].upper()}.", ""]

    # Pins
    tables += 1
    lines += ["## 2 Pins", "", f"Table {tables} lists the pins of the block.", ""]
    rows = []
    for pin, body in datasheet["pins"].items():
        body = body or {}
        span = ""
        if "Vmin" in body and "Vmax" in body:
            span = f"{body['Vmin']} to {body['Vmax']} V"
            if body["Vmin"] == body["Vmax"]:
                span = f"{body['Vmin']} V"
        rows.append([pin, str(body.get("type", "")), str(body.get("direction", "")), span,
                     str(body.get("description", ""))])
    lines += table(["Pin", "Type", "Direction", "Range", "Description"], rows, "lllrl")
    lines.append("")

    # Conditions
    tables += 1
    lines += ["## 3 Conditions", "",
              f"The CACE run {run_name} simulated every parameter at the nine points of Table {tables}, the MOS "
              "corners against the temperatures. The resistor and capacitor corners beside each MOS corner are "
              "those of cace/passives, and the supply is the one that each point's conditions.yaml gives.", ""]
    rows = []
    for index, (corner, temperature) in enumerate(grid, 1):
        vdd = {points[parameter["name"]][(corner, temperature)]["vdd"] for parameter in parameters}
        if len(vdd) != 1:
            raise DatasheetError(f"{args.run}: the parameters run corner {corner} at {temperature:g} C "
                                 f"with different supplies")
        row = [str(index), corner, passives[corner]["resistor"], passives[corner]["capacitor"],
               f"{temperature:g}", f"{vdd.pop():g}"]
        row += [points[parameter["name"]][(corner, temperature)]["run"] for parameter in parameters]
        rows.append(row)
    header = ["Point", "MOS corner", "Resistor", "Capacitor", "Temperature (°C)", "VDD (V)"]
    header += [f"{parameter['name']} folder" for parameter in parameters]
    lines += table(header, rows, "lllllr" + "l" * len(parameters))
    lines.append("")

    # Results
    lines += ["## 4 Results", ""]
    for section, parameter in enumerate(parameters, 1):
        tables += 1
        lines += [f"### 4.{section} {parameter['display']}", "",
                  f"Table {tables} gives the results of parameter {parameter['name']} ({parameter['description']}) "
                  f"from the CACE run {run_name}. The limits are the "
                  f"locked rows of {os.path.basename(args.limits)} in the unit column, and a stretch row is "
                  "printed only. Each point's value is in the unit column. The status is CACE's, as summary.md "
                  f"gives it, except that a row without a limit is shown as {MEASURED_STATUS.lower()}.", ""]
        rows = []
        for entry in parameter["spec"]:
            row = entry["row"]
            values = [shown(points[parameter["name"]][point]["values"][entry["name"]], entry["unit"])
                      for point in grid]
            rows.append([entry["display"], entry["unit"], limit_text(row["min"]), limit_text(row["max"]),
                         "stretch" if row["stretch"] else "binding"] + values + [status_text(entry)])
        header = ["Result", "Unit", "Min", "Max", "Row"] + [point_label(*point) for point in grid] + ["Status"]
        lines += table(header, rows, "llrrl" + "r" * len(grid) + "l")
        lines.append("")

    # Plots
    plots_link = link_to(args.plots, args.output)
    lines += ["## 5 Plots", "",
              f"{figure_span(figures + 1, figures + len(plot_files))} S21, S11 and the noise figure of the "
              f"nine points of the CACE run {run_name} against frequency. The grey span is the band from "
              f"{targets['band'][0] / 1e9:g} to {targets['band'][1] / 1e9:g} GHz, and the black line in it is the "
              "locked limit.",
              ""]
    for key, title, name in plot_files:
        figures += 1
        lines += [f"![Figure {figures}. {title}, run {run_name}]({plots_link}/{name})", "",
                  f"Figure {figures}. {title} against frequency, run {run_name}.", ""]

    # Comparison
    if comparison is not None:
        tables += 1
        lines += ["## 6 Comparison with sign-off", "",
                  f"Table {tables} compares the noise figure of point {COMPARE_CORNER} at "
                  f"{COMPARE_TEMPERATURE:g} °C of the CACE run {run_name} ({comparison['run']}) with the "
                  f"nominal figure {SIGNOFF_FIGURE} that sign-off printed in {comparison['postlog']}. When both "
                  f"simulate the same netlist, the two agree within {TOLERANCE_DB:g} dB.",
                  ""]
        rows = [[f"NF ({COMPARE_CORNER}, {COMPARE_TEMPERATURE:g} °C)", f"{comparison['cace']:.5f}",
                 f"{comparison['signoff']:.5f}", f"{comparison['difference']:+.5f}", f"{TOLERANCE_DB:g}",
                 "within" if comparison["within"] else "outside"]]
        lines += table(["Figure", "CACE (dB)", "Sign-off (dB)", "Difference (dB)", "Tolerance (dB)", "Result"],
                       rows, "lrrrrl")
        lines.append("")

    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def command_write(args):
    check_commit(args.commit)
    if not os.path.isdir(args.run):
        raise DatasheetError(f"{args.run}: run folder not found")

    # Inputs
    summary = load_summary(args.run)
    targets = load_targets(args.targets)
    datasheet = load_datasheet(args.datasheet, targets)
    limits = load_limits(args.limits)
    match_limits(datasheet, limits)
    match_statuses(datasheet, summary)
    passives = load_passives(datasheet)
    pictures = load_pictures(args.pictures)
    points = {parameter["name"]: load_points(args.run, parameter) for parameter in datasheet["parameters"]}

    # Sweeps of the plotted parameter
    plotted = parameter_named(datasheet, PLOT_PARAMETER)
    sweeps = {key: load_sweeps(point["folder"], targets) for key, point in points[PLOT_PARAMETER].items()}
    for key, point in points[PLOT_PARAMETER].items():
        check_curves(point, sweeps[key], targets)
    rows = {entry["name"]: entry["row"] for entry in plotted["spec"]}

    # Comparison
    comparison = None
    if args.signoff is not None:
        comparison = compare(datasheet, args.run, args.signoff)
        if not comparison["within"]:
            raise DatasheetError(f"{args.signoff}: {SIGNOFF_FIGURE} {comparison['signoff']:.5f} dB differs from "
                                 f"CACE's {comparison['cace']:.5f} dB by more than {TOLERANCE_DB:g} dB, "
                                 "so no datasheet is written")

    # Plots and text
    run_name = os.path.basename(os.path.normpath(args.run))
    plot_files = []
    images = []
    for key, title, label in PLOTS:
        if key not in rows:
            raise DatasheetError(f"{args.datasheet}: parameter {PLOT_PARAMETER} has no spec entry {key} to plot")
        images.append((f"{key}.png", draw_plot(key, title, label, plotted, points[PLOT_PARAMETER], sweeps,
                                               rows[key], run_name, targets)))
        plot_files.append((key, title, f"{key}.png"))
    text = document(args, datasheet, passives, summary, points, comparison, plot_files, pictures, targets)

    # Files
    write_report(args.output, text, args.plots, images)
    print(f"datasheet.py: wrote {args.output} and {len(images)} plots in {args.plots}")
    return 0


def command_compare(args):
    datasheet = load_datasheet(args.datasheet, load_targets(args.targets))
    if not os.path.isdir(args.run):
        raise DatasheetError(f"{args.run}: run folder not found")
    comparison = compare(datasheet, args.run, args.signoff)
    for line in comparison_lines(comparison, args.run):
        print(line)
    return 0 if comparison["within"] else 1


# The datasheet that CACE runs, with the targets in place and its root
# moved to the folder of the output. Both must read as the same datasheet
# but for the root.
def command_cace(args):
    targets = load_targets(args.targets)
    text = resolve_targets(read_text(args.datasheet, "datasheet"), targets, args.datasheet)
    sheet = parse_yaml(text, args.datasheet)
    root = (sheet.get("paths") or {}).get("root")
    if not isinstance(root, str):
        raise DatasheetError(f"{args.datasheet}: no paths root")
    project = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(args.datasheet)), root))
    moved = os.path.relpath(project, os.path.dirname(os.path.abspath(args.output)))
    text, count = re.subn(r"(?m)^([ \t]+root:[ \t]*)" + re.escape(root) + r"[ \t]*$",
                          lambda match: match.group(1) + moved, text)
    if count != 1:
        raise DatasheetError(f"{args.datasheet}: {count} lines give the root {root}, one is expected")
    written = parse_yaml(text, args.output)
    written["paths"]["root"] = root
    if written != sheet:
        raise DatasheetError(f"{args.datasheet}: the datasheet changed beyond its root when the root was moved")

    header = (f"# Generated file, do not edit. Written by `make` with {GENERATOR} from {args.datasheet} "
              f"and {args.targets}.\n")
    write_report(args.output, header + text)
    print(f"datasheet.py: wrote {args.output}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    commands = parser.add_subparsers(dest="command_name", required=True)

    write = commands.add_parser("write")
    write.add_argument("--datasheet", required=True)
    write.add_argument("--limits",    required=True)
    write.add_argument("--run",       required=True)
    write.add_argument("--output",    required=True)
    write.add_argument("--plots",     required=True)
    write.add_argument("--command",   required=True)
    write.add_argument("--commit",    required=True)
    write.add_argument("--signoff")
    write.add_argument("--pictures",  default=PICTURE_FOLDER)
    write.add_argument("--targets",   default=DEFAULT_TARGETS)

    check = commands.add_parser("compare")
    check.add_argument("--run",       required=True)
    check.add_argument("--signoff",   required=True)
    check.add_argument("--datasheet", default=DEFAULT_DATASHEET)
    check.add_argument("--targets",   default=DEFAULT_TARGETS)

    cace = commands.add_parser("cace")
    cace.add_argument("--datasheet",  default=DEFAULT_DATASHEET)
    cace.add_argument("--targets",    default=DEFAULT_TARGETS)
    cace.add_argument("--output",     required=True)

    args = parser.parse_args(argv)
    command = {"write": command_write, "compare": command_compare, "cace": command_cace}[args.command_name]
    return run_command(parser.prog, command, args)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
