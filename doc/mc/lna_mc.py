#!/usr/bin/env python3
# ============================================================================
# lna_mc.py    Monte Carlo yield and corner crossings of the LNA
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys

# Pieces shared with the datasheet
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "lib", "python"))
from ossa_report import (ReportError, check_commit, decimals, header_line, link_to, new_plot, number,
                         palette_png, read_figures, read_text, read_toml, run_command, significant, spec_rows,
                         table, write_report)

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
GENERATOR = "doc/mc/lna_mc.py"

# Files that signoff sim leaves in its output folder
VALUES_FILE    = os.path.join("spec", "values.csv")
POST_LOG       = "post.log"
VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
SAMPLE_PATTERN = re.compile(r"^(\S+) sample ([1-9][0-9]*)$")
CORNER_PATTERN = re.compile(r"^\S+$")

# Capability is taken against three standard deviations, and the mismatch
# allowances of the sizer are compared with the same at their own corner.
SIGMA_COUNT       = 3

# The sizer's allowances in dB are taken at the check corner, and its power
# allowance in mW at the fast corner, where the supply current is highest.
ALLOWANCE_CORNERS = {"_db": "slow_hot", "_mw": "fast_cold"}

# Digits of a shown value, as decimals or as significant digits
UNIT_DIGITS = {
    "dB": ("decimals",    3),
    "mW": ("decimals",    3),
    "":   ("significant", 4),
}
SIGMA_DIGITS      = 3
CAPABILITY_DIGITS = 2
ALLOWANCE_DIGITS  = 3

# Histograms. A limit further from the samples than LIMIT_REACH times
# their span is named beside the plot instead of drawn, so that the
# samples keep the width of the plot.
PLOT_WIDTH_IN  = 5.0
PLOT_HEIGHT_IN = 2.5
PLOT_DPI       = 100
PLOT_BINS      = 20
PLOT_COLOURS   = 64
PLOT_MARGIN    = 0.08
LIMIT_REACH    = 3.0


# ----------------------------------------------------------------------------
# Limits and corners
# ----------------------------------------------------------------------------

def corner_entries(content, path):
    entries = content.get("corner", [])
    if not isinstance(entries, list):
        raise ReportError(f"{path}: corner is not a list of [[corner]] tables")
    corners = []
    for index, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ReportError(f"{path}: corner {index} has no name")
        if entry["name"] in [corner["name"] for corner in corners]:
            raise ReportError(f"{path}: corner {entry['name']} is given twice")
        corners.append(entry)
    return corners


# The sampled rows are those with a sample count. Each keeps its bench and
# figure, its limits, its unit and the corners that sign-off judges it at.
def load_limits(path):
    content = read_toml(path, "limits file")
    corners = [entry["name"] for entry in corner_entries(content, path)]
    if not corners:
        raise ReportError(f"{path}: no [[corner]]")

    names = {}
    sampled = []
    for row, where in spec_rows(content, path):
        if row["name"] in names:
            raise ReportError(f"{where}: the row is given twice")
        if row["figure"].count(".") != 1:
            raise ReportError(f"{where}: figure '{row['figure']}' is not BENCH.NAME")
        bench, figure = row["figure"].split(".")
        unit = row.get("unit", "")
        names[row["name"]] = unit
        if "samples" not in row or row.get("stretch", False):
            continue

        limits = {}
        for key in ("min", "max"):
            if key in row:
                limits[key] = number(row[key], f"{where} {key}")
        if not limits:
            raise ReportError(f"{where}: a sampled row without a limit")
        samples = row["samples"]
        if not isinstance(samples, int) or samples < 2:
            raise ReportError(f"{where}: samples '{samples}' is not a count of two or more")
        if unit not in UNIT_DIGITS:
            raise ReportError(f"{where}: unit '{unit}' has no digits in {GENERATOR}")
        row_corners = row.get("corners", corners)
        for corner in row_corners:
            if corner not in corners:
                raise ReportError(f"{where}: corner {corner} is not a [[corner]] of the file")
        sampled.append({"name": row["name"], "bench": bench, "figure": figure, "unit": unit,
                        "min": limits.get("min"), "max": limits.get("max"), "samples": samples,
                        "corners": list(row_corners), "where": where})
    if not sampled:
        raise ReportError(f"{path}: no sampled row")
    return {"path": path, "corners": corners, "units": names, "sampled": sampled}


# The crossings are the configuration's own corners. Its include gives the
# limits and the corners of the specification, which it must not repeat.
def load_crossings(path, limits):
    content = read_toml(path, "crossings configuration")
    crossings = corner_entries(content, path)
    if not crossings:
        raise ReportError(f"{path}: no [[corner]] of its own")
    for entry in crossings:
        if entry["name"] in limits["corners"]:
            raise ReportError(f"{path}: corner {entry['name']} is a corner of the specification")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise ReportError(f"{path}: corner {entry['name']} has no {key}")
        for key in ("vdd", "temp"):
            entry[key] = number(entry[key], f"{path} corner {entry['name']} {key}")
    return crossings


def benches_of(limits):
    benches = []
    for row in limits["sampled"]:
        if row["bench"] not in benches:
            benches.append(row["bench"])
    return benches


def rows_of(limits, bench):
    return [row for row in limits["sampled"] if row["bench"] == bench]


# ----------------------------------------------------------------------------
# Values of a run
# ----------------------------------------------------------------------------

# Reads spec/values.csv as signoff writes it, one value a line. Each
# sampled row must hold samples 1 to N at every corner asked for, and
# every other line must still be a row of the limits with a number.
def load_values(path, limits, rows, corners, samples):
    text = read_text(path, "values file")
    if not text:
        raise ReportError(f"{path}: the values file is empty")
    if not text.endswith("\n"):
        raise ReportError(f"{path}: the last line has no line end, so the file is cut short")
    lines = text[:-1].split("\n")
    if lines[0].split(",") != VALUES_HEADER:
        raise ReportError(f"{path} line 1: the header is not '{','.join(VALUES_HEADER)}'")

    wanted = {row["name"]: row for row in rows}
    found = {(row["name"], corner): {} for row in rows for corner in corners}
    netlists = set()
    for index, line in enumerate(lines[1:], 2):
        where_line = f"{path} line {index}"
        fields = line.split(",")
        if len(fields) != len(VALUES_HEADER):
            raise ReportError(f"{where_line}: {len(fields)} fields, {len(VALUES_HEADER)} are expected")
        name, where, value_text, unit, netlist = fields
        if name not in limits["units"]:
            raise ReportError(f"{where_line}: row '{name}' is not in {limits['path']}")
        value = number(value_text, where_line)
        if unit != limits["units"][name]:
            raise ReportError(f"{where_line}: unit '{unit}' of row {name}, the limits give "
                              f"'{limits['units'][name]}'")
        if not netlist:
            raise ReportError(f"{where_line}: no netlist")
        netlists.add(netlist)

        match = SAMPLE_PATTERN.match(where)
        if name not in wanted:
            if not match and not CORNER_PATTERN.match(where):
                raise ReportError(f"{where_line}: '{where}' is neither a corner nor a sample")
            continue
        if not match:
            raise ReportError(f"{where_line}: '{where}' of the sampled row {name} is not a sample")
        corner, sample = match.group(1), int(match.group(2))
        if corner not in corners:
            raise ReportError(f"{where_line}: corner {corner} is not one of {', '.join(corners)}")
        taken = found[(name, corner)]
        if sample in taken:
            raise ReportError(f"{where_line}: sample {sample} of row {name} at {corner} is given twice")
        taken[sample] = value

    if len(netlists) != 1:
        raise ReportError(f"{path}: the values name the netlists {', '.join(sorted(netlists)) or 'none'}, "
                          "one is expected")

    values = {}
    for (name, corner), taken in found.items():
        if not taken:
            raise ReportError(f"{path}: no sample of row {name} at {corner}")
        if len(taken) < 2:
            raise ReportError(f"{path}: row {name} at {corner} has 1 sample, fewer than two")
        if sorted(taken) != list(range(1, samples + 1)):
            if len(taken) != samples:
                raise ReportError(f"{path}: row {name} at {corner} has {len(taken)} samples, "
                                  f"{samples} are expected")
            raise ReportError(f"{path}: the samples of row {name} at {corner} are not numbered 1 to {samples}")
        values[(name, corner)] = [(sample, taken[sample]) for sample in sorted(taken)]
    return {"path": path, "values": values, "netlist": netlists.pop()}


def load_nominal(folder, bench, corner, rows):
    path = os.path.join(folder, "spec", bench, corner, POST_LOG)
    figures = read_figures(path, "post log of the nominal run")
    nominal = {}
    for row in rows:
        if row["figure"] not in figures:
            raise ReportError(f"{path}: no figure {row['figure']} of row {row['name']}")
        nominal[row["name"]] = figures[row["figure"]]
    return nominal


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# How far a value lies past the row's limits, negative while it holds.
def excess(row, value):
    parts = []
    if row["max"] is not None:
        parts.append(value - row["max"])
    if row["min"] is not None:
        parts.append(row["min"] - value)
    return max(parts)


# Sigma is the sample standard deviation, with n - 1. The worst sample is
# the one nearest to or furthest past a limit, the first of equals.
def statistics(row, corner, samples):
    count = len(samples)
    values = [value for sample, value in samples]
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    if sigma == 0.0:
        raise ReportError(f"row {row['name']} at {corner}: the {count} samples are equal, so there is "
                          "no capability")

    capabilities = []
    if row["max"] is not None:
        capabilities.append((row["max"] - mean) / (SIGMA_COUNT * sigma))
    if row["min"] is not None:
        capabilities.append((mean - row["min"]) / (SIGMA_COUNT * sigma))

    worst_sample, worst_value = samples[0]
    for sample, value in samples[1:]:
        if excess(row, value) > excess(row, worst_value):
            worst_sample, worst_value = sample, value

    return {"count": count, "mean": mean, "sigma": sigma, "capability": min(capabilities),
            "worst": worst_value, "worst_sample": worst_sample,
            "past": sum(1 for value in values if excess(row, value) > 0)}


def signoff_worst(row, samples):
    worst = samples[0][1]
    for sample, value in samples[1:]:
        if excess(row, value) > excess(row, worst):
            worst = value
    return worst


# The allowances come from the sizer's own reader of the targets, run by
# tclsh, so that the report reads what the sizer reads.
def load_allowances(path, limits):
    script = ("lappend auto_path [lindex $argv 0]; package require ossa; "
              "puts [dict get [ossa::lna::targets [lindex $argv 1]] allowance]")
    command = ["tclsh", "/dev/stdin", os.path.join(ROOT, "lib"), path]
    try:
        result = subprocess.run(command, input=script, capture_output=True, text=True)
    except OSError as problem:
        raise ReportError(f"{path}: tclsh did not run, {problem}") from None
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).split("\n")[0]
        raise ReportError(f"{path}: the sizer's targets reader failed, {message}")
    words = result.stdout.split()
    if not words or len(words) % 2:
        raise ReportError(f"{path}: the allowance '{result.stdout.strip()}' is not pairs of row and dB")

    names = {row["name"]: row for row in limits["sampled"]}
    allowances = {}
    for key, value in zip(words[0::2], words[1::2]):
        name, corner = None, None
        for suffix, place in ALLOWANCE_CORNERS.items():
            if key.endswith(suffix):
                name, corner = key[:-len(suffix)], place
        if name not in names:
            raise ReportError(f"{path}: allowance {key} names no sampled row")
        allowances[name] = (number(value, f"{path} allowance {key}"), corner)
    return allowances


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def shown(value, unit):
    style, count = UNIT_DIGITS[unit]
    return decimals(value, count) if style == "decimals" else significant(value, count)


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    if row["max"] is not None:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def listing(items):
    if len(items) <= 2:
        return " and ".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


# Capability rows of every sampled row at every corner, with the last
# sign-off's worst where one is given.
def capability_rows(results, with_signoff, corner_title):
    lines = []
    for result in results:
        row, corner, stats = result["row"], result["corner"], result["stats"]
        unit = row["unit"]
        cells = [row["name"], corner, limit_text(row), unit or "none", shown(result["nominal"], unit),
                 shown(stats["mean"], unit), significant(stats["sigma"], SIGMA_DIGITS),
                 shown(stats["worst"], unit), f"sample {stats['worst_sample']}"]
        if with_signoff:
            cells.append(shown(result["signoff"], unit))
        cells += [decimals(stats["capability"], CAPABILITY_DIGITS), str(stats["past"])]
        lines.append(cells)
    header = ["Row", corner_title, "Limit", "Unit", "Nominal", "Mean", "Sigma", "Worst", "Worst at"]
    align = "llllrrrrl"
    if with_signoff:
        header.append("Sign-off worst")
        align += "r"
    header += ["Cpk", "Past"]
    align += "rr"
    return table(header, lines, align)


def capability_note():
    return (f"Sigma is the sample standard deviation, with n - 1 in the divisor. Cpk is (max - mean) / "
            f"({SIGMA_COUNT} sigma) for a row with a maximum, (mean - min) / ({SIGMA_COUNT} sigma) for a row "
            "with a minimum, and the lesser of the two for a row with both. The worst sample is the one "
            "nearest to its limit or furthest past it, and Past counts the samples outside the limit. A value "
            "on the limit holds, as sign-off judges it.")


def lowest_sentence(results, where):
    lowest = min(results, key=lambda result: result["stats"]["capability"])
    return (f"The lowest capability {where} is Cpk = "
            f"{decimals(lowest['stats']['capability'], CAPABILITY_DIGITS)}, of row {lowest['row']['name']} at "
            f"{lowest['corner']}.")


def past_sentence(results, where):
    missed = [result for result in results if result["stats"]["past"] > 0]
    if not missed:
        return f"No sample of any row lies past its limit {where}."
    parts = [f"row {result['row']['name']} at {result['corner']} has {result['stats']['past']} of "
             f"{result['stats']['count']} samples past its limit" for result in missed]
    text = listing(parts)
    return text[0].upper() + text[1:] + "."


# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

def draw_histogram(result, run_name):
    from matplotlib.ticker import MaxNLocator

    row, corner = result["row"], result["corner"]
    values = [value for sample, value in result["samples"]]
    unit = f" ({row['unit']})" if row["unit"] else ""

    # Range of the samples, the nominal run and the sign-off worst
    low = min(values + [result["nominal"], result["signoff"]])
    high = max(values + [result["nominal"], result["signoff"]])
    span = high - low
    shown_limits = []
    edge_limits = []
    for key in ("min", "max"):
        limit = row[key]
        if limit is None:
            continue
        if low - LIMIT_REACH * span <= limit <= high + LIMIT_REACH * span:
            shown_limits.append((key, limit))
        else:
            edge_limits.append((key, limit))
    for key, limit in shown_limits:
        low, high = min(low, limit), max(high, limit)
    margin = PLOT_MARGIN * (high - low)

    figure, axes = new_plot(PLOT_WIDTH_IN, PLOT_HEIGHT_IN, PLOT_DPI)
    axes.hist(values, bins=PLOT_BINS, range=(min(values), max(values)), color="tab:blue", alpha=0.8,
              label=f"{len(values)} samples")
    axes.axvline(result["nominal"], color="0.4", linestyle=":", linewidth=1.2, label="nominal")
    axes.axvline(result["signoff"], color="black", linestyle="--", linewidth=1.2,
                 label="sign-off worst")
    for index, (key, limit) in enumerate(shown_limits):
        axes.axvline(limit, color="tab:red", linewidth=2.0, label="limit" if index == 0 else None)
    axes.set_xlim(low - margin, high + margin)

    # Limits off the axis, named under the legend
    for index, (key, limit) in enumerate(edge_limits):
        side = "left" if limit < low else "right"
        text = f"{key} {limit:g}{' ' + row['unit'] if row['unit'] else ''}\nlies {side} of the axis"
        axes.annotate(text, xy=(1.02, 0.35 - 0.25 * index), xycoords="axes fraction", fontsize=6,
                      color="tab:red", ha="left", va="top")

    axes.set_xlabel(f"{row['name']}{unit}", fontsize=7)
    axes.set_ylabel("samples", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{row['name']} at {corner}, {run_name}", fontsize=7)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0.0)
    figure.tight_layout()
    return palette_png(figure, PLOT_DPI, PLOT_COLOURS)


# ----------------------------------------------------------------------------
# Monte Carlo report
# ----------------------------------------------------------------------------

# With the same seeds, the first samples of a run repeat those of sign-off
# on the same design. Each row and corner is compared value for value.
def repeat_sentence(args, results):
    count = results[0]["row"]["samples"]
    if args.samples < count:
        return (f"The runs hold fewer samples than the {count} of sign-off, so they are not compared with "
                "those of the last sign-off.")
    same = 0
    for result in results:
        ours = [value for sample, value in result["samples"][:len(result["signoff_samples"])]]
        theirs = [value for sample, value in result["signoff_samples"]]
        if ours == theirs:
            same += 1
    return (f"Samples 1 to {count} of the runs equal the {count} samples of the last sign-off, read from "
            f"{args.signoff}, in {same} of the {len(results)} rows and corners.")


def mc_document(args, limits, runs, results, allowances):
    run_name = f"{args.command} at {args.commit}"
    benches = sorted({run["bench"] for run in runs})
    corners = []
    for run in runs:
        if run["corner"] not in corners:
            corners.append(run["corner"])
    lines = [header_line(args.command, GENERATOR,
                         f"N = {args.samples} mismatch samples of each sampled row at each corner", args.commit), "",
             "# Monte Carlo yield of the LNA", ""]

    # Runs
    lines += ["## 1 Runs", "",
              f"`{args.command}` ran `signoff sim` on the {listing(benches)} bench with {args.samples} mismatch "
              f"samples at each of the corners {listing(corners)} of {os.path.basename(limits['path'])}, each in "
              "a folder of its own, with sign-off's fixed seeds. The nominal figure of each corner comes from "
              "the post log of the corner's run without mismatch. Table 1 lists the runs.", ""]
    rows = [[run["bench"], run["corner"], run["folder"], str(args.samples), run["netlist"]] for run in runs]
    lines += table(["Bench", "Corner", "Folder", "Samples", "Netlist"], rows, "lllrl")
    lines += ["", repeat_sentence(args, results), ""]

    # Capability
    lines += ["## 2 Capability", "",
              f"Table 2 gives each sampled row at each corner from the {args.samples} samples of `{args.command}` "
              "at commit " + args.commit + ", beside the specification's limit and the worst of the "
              f"{results[0]['row']['samples']} samples that the last sign-off judged, read from {args.signoff}. "
              + capability_note(), ""]
    lines += capability_rows(results, True, "Corner")
    lines += ["", lowest_sentence(results, "over the rows and corners") + " "
              + past_sentence(results, "at any corner"), ""]

    # Allowances
    lines += ["## 3 Mismatch allowances", "",
              f"The sizer takes the allowance that {args.targets} gives a row off the row's margin. It holds "
              "what the wiring resistance and the 40 mismatch samples cost at its corner in the "
              "landed design's sign-off, slow_hot for the rows in dB and fast_cold for power. Table 3 compares "
              f"each allowance with three standard deviations of the {args.samples} samples at its corner, and "
              "gives the distance from the nominal run to "
              "the worst sample towards the limit. The allowance holds the cost of the wiring as well as that "
              "of mismatch, and it is set here against three standard deviations of mismatch alone. An "
              "allowance smaller than 3 sigma is therefore short before the wiring takes its part.", ""]
    rows = []
    short = []
    beyond = []
    by_key = {(result["row"]["name"], result["corner"]): result for result in results}
    for row in limits["sampled"]:
        if row["name"] not in allowances:
            continue
        allowance, corner = allowances[row["name"]]
        result = by_key.get((row["name"], corner))
        if result is None:
            raise ReportError(f"row {row['name']} has an allowance but no run at {corner}")
        spread = SIGMA_COUNT * result["stats"]["sigma"]
        travel = excess(row, result["stats"]["worst"]) - excess(row, result["nominal"])
        holds = allowance >= spread
        if not holds:
            short.append(row["name"])
        if travel > allowance:
            beyond.append(row["name"])
        rows.append([row["name"], row["unit"] or "none", corner, decimals(allowance, ALLOWANCE_DIGITS),
                     decimals(spread, ALLOWANCE_DIGITS), decimals(travel, ALLOWANCE_DIGITS),
                     "at least 3 sigma" if holds else "smaller than 3 sigma"])
    lines += table(["Row", "Unit", "Corner", "Allowance", "3 sigma", "Nominal to worst", "Allowance against 3 sigma"],
                   rows, "lllrrrl")
    lines.append("")
    without = [row["name"] for row in limits["sampled"] if row["name"] not in allowances]
    if len(short) == 1:
        sentence = f"The allowance of {short[0]} is smaller than three standard deviations at its corner."
    elif short:
        sentence = f"The allowances of {listing(short)} are smaller than three standard deviations at their corners."
    else:
        sentence = "Every allowance is at least three standard deviations at its corner."
    if beyond:
        sentence += (f" The worst of the {args.samples} samples lies further from the nominal run than the "
                     f"allowance for {listing(beyond)}.")
    if without:
        sentence += f" The sizer has no allowance for {listing(without)}."
    lines += [sentence, ""]

    # Histograms
    plots_link = link_to(args.plots, args.output)
    lines += ["## 4 Histograms", "",
              f"Each histogram shows the {args.samples} samples of one row at one corner from `{args.command}` at "
              f"commit {args.commit}. The red line is the limit, the dashed line the worst of the last "
              "sign-off and the dotted line the nominal run. A limit far from the samples is named beside the "
              "plot instead. Table 4 places the histograms by row and corner.", ""]
    rows = []
    for row in limits["sampled"]:
        cells = [row["name"]]
        for corner in corners:
            result = by_key.get((row["name"], corner))
            cells.append("" if result is None else
                         f"![{row['name']} at {corner}]({plots_link}/{result['plot']})")
        rows.append(cells)
    lines += table(["Row"] + corners, rows, "l" * (len(corners) + 1))
    lines.append("")
    return "\n".join(lines)


def command_mc(args):
    check_arguments(args)
    limits = load_limits(args.limits)
    allowances = load_allowances(args.targets, limits)

    # Last sign-off, at the corners that it judges each row
    signoff = {}
    for bench in benches_of(limits):
        rows = rows_of(limits, bench)
        corners = [corner for corner in limits["corners"] if any(corner in row["corners"] for row in rows)]
        counts = {row["samples"] for row in rows}
        if len(counts) != 1:
            raise ReportError(f"{args.limits}: the sampled rows of bench {bench} have different sample counts")
        loaded = load_values(args.signoff, limits, rows, corners, counts.pop())
        signoff.update(loaded["values"])

    # Runs, one folder for each bench and corner
    runs = []
    results = []
    for bench in benches_of(limits):
        rows = rows_of(limits, bench)
        for corner in limits["corners"]:
            corner_rows = [row for row in rows if corner in row["corners"]]
            if not corner_rows:
                continue
            folder = os.path.join(args.runs, bench, corner)
            loaded = load_values(os.path.join(folder, VALUES_FILE), limits, corner_rows, [corner], args.samples)
            nominal = load_nominal(folder, bench, corner, corner_rows)
            runs.append({"bench": bench, "corner": corner, "folder": folder, "netlist": loaded["netlist"]})
            for row in corner_rows:
                samples = loaded["values"][(row["name"], corner)]
                results.append({"row": row, "corner": corner, "samples": samples,
                                "stats": statistics(row, corner, samples), "nominal": nominal[row["name"]],
                                "signoff": signoff_worst(row, signoff[(row["name"], corner)]),
                                "signoff_samples": signoff[(row["name"], corner)],
                                "plot": f"{row['name']}_{corner}.png"})

    # Plots and text, all made before any file is written
    run_name = f"{args.command} at {args.commit}"
    images = [(result["plot"], draw_histogram(result, run_name)) for result in results]
    text = mc_document(args, limits, runs, results, allowances)

    write_report(args.output, text, args.plots, images)
    print(f"lna_mc.py: wrote {args.output} and {len(images)} histograms in {args.plots}")
    return 0


# ----------------------------------------------------------------------------
# Crossings report
# ----------------------------------------------------------------------------

def crossings_document(args, limits, crossings, bench, netlist, results):
    names = [entry["name"] for entry in crossings]
    lines = [header_line(args.command, GENERATOR,
                         f"{args.samples} mismatch samples of each sampled row at each crossing", args.commit), "",
             "# LNA at the crossings of the corners", ""]

    # Crossings
    lines += ["## 1 Crossings", "",
              "The specification's corners move the transistors and the passives together. "
              f"{args.config} adds the crossings of Table 1, which the specification's ranges also allow, "
              f"and takes the limits of {os.path.basename(limits['path'])} through its include.", ""]
    rows = []
    for entry in crossings:
        rows.append([entry["name"], str(entry["process"]), f"{entry['temp']:g}", f"{entry['vdd']:g}",
                     str(entry.get("res", "typical")), str(entry.get("cap", "typical"))])
    lines += table(["Crossing", "Process", "Temperature (°C)", "VDD (V)", "Resistor", "Capacitor"], rows,
                   "llrrll")
    lines.append("")

    # Results
    lines += ["## 2 Results", "",
              f"`{args.command}` ran `signoff sim` on the {bench} bench with {args.samples} mismatch samples at "
              f"the crossings {listing(names)} on the {netlist} netlist, with sign-off's fixed seeds, in "
              f"{args.run}. Table 2 gives each sampled row at each crossing. " + capability_note(), ""]
    lines += capability_rows(results, False, "Crossing")
    lines += ["", past_sentence(results, "at any crossing") + " "
              + lowest_sentence(results, "over the rows and crossings"), ""]
    return "\n".join(lines)


def command_crossings(args):
    check_arguments(args)
    limits = load_limits(args.limits)
    crossings = load_crossings(args.config, limits)
    names = [entry["name"] for entry in crossings]

    benches = benches_of(limits)
    if len(benches) != 1:
        raise ReportError(f"{args.limits}: the sampled rows span the benches {', '.join(benches)}, "
                          "the crossings run one")
    bench = benches[0]
    rows = rows_of(limits, bench)
    folder = os.path.join(args.run, bench)
    loaded = load_values(os.path.join(folder, VALUES_FILE), limits, rows, names, args.samples)

    results = []
    for corner in names:
        nominal = load_nominal(folder, bench, corner, rows)
        for row in rows:
            samples = loaded["values"][(row["name"], corner)]
            results.append({"row": row, "corner": corner, "samples": samples,
                            "stats": statistics(row, corner, samples), "nominal": nominal[row["name"]]})
    text = crossings_document(args, limits, crossings, bench, loaded["netlist"], results)

    write_report(args.output, text)
    print(f"lna_mc.py: wrote {args.output}")
    return 0


def command_corners(args):
    limits = load_limits(args.limits)
    print(",".join(entry["name"] for entry in load_crossings(args.config, limits)))
    return 0


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def check_arguments(args):
    check_commit(args.commit)
    if args.samples < 2:
        raise ReportError(f"--samples {args.samples}: two or more are needed for a standard deviation")


def main(argv):
    parser = argparse.ArgumentParser(prog="lna_mc.py")
    commands = parser.add_subparsers(dest="command_name", required=True)

    mc = commands.add_parser("mc")
    mc.add_argument("--limits",  required=True)
    mc.add_argument("--runs",    required=True)
    mc.add_argument("--samples", required=True, type=int)
    mc.add_argument("--signoff", required=True)
    mc.add_argument("--targets", required=True)
    mc.add_argument("--output",  required=True)
    mc.add_argument("--plots",   required=True)
    mc.add_argument("--command", required=True)
    mc.add_argument("--commit",  required=True)

    crossings = commands.add_parser("crossings")
    crossings.add_argument("--limits",  required=True)
    crossings.add_argument("--config",  required=True)
    crossings.add_argument("--run",     required=True)
    crossings.add_argument("--samples", required=True, type=int)
    crossings.add_argument("--output",  required=True)
    crossings.add_argument("--command", required=True)
    crossings.add_argument("--commit",  required=True)

    corners = commands.add_parser("corners")
    corners.add_argument("--limits", required=True)
    corners.add_argument("--config", required=True)

    args = parser.parse_args(argv)
    command = {"mc": command_mc, "crossings": command_crossings, "corners": command_corners}[args.command_name]
    return run_command(parser.prog, command, args)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
