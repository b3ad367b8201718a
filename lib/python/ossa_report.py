# ============================================================================
# ossa_report.py    Readers and writers shared by the report generators
# ============================================================================

import io
import math
import os
import re
import sys
import tomllib

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

NUMBER_PATTERN = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
FIGURE_PATTERN = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


# Each generator prints the message of this error after its own name, and
# a generator may raise its own subclass of it.
class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Numbers and files
# ----------------------------------------------------------------------------

def number(text, where):
    text = str(text).strip()
    if not NUMBER_PATTERN.match(text):
        raise ReportError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path, what):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: {what} not found")
    try:
        with open(path, encoding="utf-8") as channel:
            return channel.read()
    except UnicodeDecodeError as problem:
        raise ReportError(f"{path}: byte {problem.start} is not UTF-8 text") from None


def read_toml(path, what):
    text = read_text(path, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise ReportError(f"{path}: garbled TOML, {problem}") from None


# A post log of a sign-off bench, one figure a line as name = number.
def read_figures(path, what):
    text = read_text(path, what)
    figures = {}
    for index, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE_PATTERN.match(line)
        if not match:
            raise ReportError(f"{path} line {index}: unparsed line '{line}'")
        name = match.group(1)
        if name in figures:
            raise ReportError(f"{path} line {index}: figure {name} printed twice")
        figures[name] = number(match.group(2), f"{path} line {index}")
    return figures


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Each [[spec]] row of a limits file with the place that names it in a
# message. A row is checked only when it is reached, so that the caller's
# own checks of an earlier row still come first.
def spec_rows(content, path):
    rows = content.get("spec")
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{path}: no [[spec]] row")
    for index, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            raise ReportError(f"{path} spec row {index}: a table is expected")
        for key in ("name", "figure"):
            if not isinstance(row.get(key), str):
                raise ReportError(f"{path} spec row {index}: no {key}")
        yield row, f"{path} row {row['name']}"


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def plain(text):
    if re.match(r"^-0\.?0*$", text):
        return text[1:]
    return text


def decimals(value, count):
    return plain(f"{value + 0.0:.{count}f}")


def significant(value, count):
    if value == 0.0:
        return "0"
    count = max(0, count - 1 - math.floor(math.log10(abs(value))))
    return plain(f"{value + 0.0:.{count}f}")


def table(header, rows, align):
    cells = [header] + rows
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(header, widths)) + " |"]
    rule = ["-" * (width - 1) + ":" if side == "r" else "-" * width for side, width in zip(align, widths)]
    lines.append("| " + " | ".join(rule) + " |")
    for row in cells[1:]:
        padded = [cell.rjust(width) if side == "r" else cell.ljust(width)
                  for cell, width, side in zip(row, widths, align)]
        lines.append("| " + " | ".join(padded) + " |")
    return lines


def header_line(command, generator, what, commit):
    return (f"Generated file, do not edit. Written by `{command}` with {generator} from {what}, "
            f"at commit {commit}.")


def link_to(path, output):
    link = os.path.relpath(path, os.path.dirname(os.path.abspath(output)) or ".")
    return link.replace(os.sep, "/")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# matplotlib and Pillow are loaded only when a plot is drawn, so that a
# command without plots runs without them.
def new_plot(width_in, height_in, dpi):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(width_in, height_in), dpi=dpi)


# The image is written again by Pillow with a palette and without text
# chunks, so that it holds no version or time and the same data gives the
# same bytes.
def palette_png(figure, dpi, colours):
    import matplotlib.pyplot as plt
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi, metadata={"Software": None})
    plt.close(figure)

    # Palette image
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(colors=colours, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    output = io.BytesIO()
    image.save(output, format="PNG", optimize=True)
    return output.getvalue()


# ----------------------------------------------------------------------------
# Files and commands
# ----------------------------------------------------------------------------

def write_atomic(path, content):
    temporary = f"{path}.partial"
    with open(temporary, "wb") as channel:
        channel.write(content)
    os.replace(temporary, path)


# The caller makes every image and the text first, so that a fault in
# reading or drawing writes no file.
def write_report(output, text, plots=None, images=()):
    if plots is not None:
        os.makedirs(plots, exist_ok=True)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    for name, image in images:
        write_atomic(os.path.join(plots, name), image)
    write_atomic(output, text.encode("utf-8"))


def check_commit(commit):
    if not commit.strip():
        raise ReportError("--commit is empty")


def run_command(program, command, args):
    try:
        return command(args)
    except ReportError as problem:
        print(f"{program}: {problem}", file=sys.stderr)
        return 1
