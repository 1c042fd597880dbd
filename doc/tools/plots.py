# ==============================================================================
#  plots.py   Draws doc/f_vtune.png, doc/f_code.png and doc/startup.png
# ==============================================================================
# usage: build/venv/bin/python doc/tools/plots.py [DATA_FOLDER [PNG_FOLDER]]
# Reads the data files that doc/tools/plot_data.tcl writes into build/plots/.

import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

# the project root, two folders above doc/tools/
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# limits of the specification (MHz)
TARGET = 960.0
TUNING = 0.03
SPAN_LOW = 910.0
SPAN_HIGH = 1010.0

SIZE = (8.0, 5.0)
DPI = 100
PALETTE = 64
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CODE_COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown"]


def fail(message):
    sys.exit("plots.py: " + message)


# ------------------------------------------------------------------------------
#  Data files
# ------------------------------------------------------------------------------

def read_table(folder, name, columns):
    """Rows of a whitespace table with a header line, as dicts."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        fail(f"{path} not found; run doc/tools/plot_data.tcl first")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        fail(f"{path} is empty")
    header = lines[0]
    for column in columns:
        if column not in header:
            fail(f"{path} has no column {column} (columns: {' '.join(header)})")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            fail(f"line {number} of {path} has {len(words)} values, the header names {len(header)}")
        row = dict(zip(header, words))
        for column in columns:
            if column in ("corner", "process", "source"):
                continue
            try:
                row[column] = float(row[column])
            except ValueError:
                fail(f"line {number} of {path} holds {row[column]} as {column}")
        rows.append(row)
    if not rows:
        fail(f"{path} holds no rows")
    return rows


def corner_label(row):
    return f"{row['corner']} ({row['process']}, {row['vdd_v']:g} V, {row['temp_c']:g} C)"


def band(axes):
    axes.axhline(TARGET, color="black", linewidth=1.0, label="960 MHz")
    for limit in (TARGET * (1 - TUNING), TARGET * (1 + TUNING)):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.axhspan(TARGET * (1 - TUNING), TARGET * (1 + TUNING), color="grey", alpha=0.12,
                 label="960 MHz +-3%")


# The 240 antialiased cycles of the start-up run take over 100 kB in full
# colour, so every plot is stored with a palette.
def save(figure, folder, name):
    path = os.path.join(folder, name)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png", metadata={"Software": None})
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    image.save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path)} bytes)")


# ------------------------------------------------------------------------------
#  Frequency against VTUNE
# ------------------------------------------------------------------------------

def f_vtune(corners, sweep, transistors, folder):
    figure, panels = plt.subplots(1, len(corners), figsize=SIZE, sharey=True, squeeze=False)
    panels = panels[0]
    codes = sorted({int(row["code"]) for row in sweep})
    if len(codes) > len(CODE_COLOURS):
        fail(f"f_vtune.txt holds {len(codes)} codes, more than there are colours")

    for axes, corner in zip(panels, corners):
        name = corner["corner"]
        band(axes)
        for code, colour in zip(codes, CODE_COLOURS):
            points = [row for row in sweep if row["corner"] == name and int(row["code"]) == code]
            if not points:
                fail(f"f_vtune.txt has no rows at {name}, code {code}")
            axes.plot([row["vtune_v"] for row in points], [row["f_mhz"] for row in points],
                      color=colour, linewidth=1.2, label=f"model, code {code}")
        marks = [row for row in transistors if row["corner"] == name]
        if not marks:
            fail(f"transistors.txt has no rows at {name}")
        axes.plot([row["vtune_v"] for row in marks], [row["transistor_mhz"] for row in marks],
                  linestyle="none", marker="o", markersize=5, markerfacecolor="none",
                  color="black", label="transistors, codes " + ", ".join(
                      f"{int(row['code'])}" for row in marks))
        axes.set_title(corner_label(corner), fontsize=9)
        axes.set_xlabel("VTUNE (V)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("Frequency (MHz)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=8, loc="lower center", ncol=4, frameon=False)
    figure.suptitle("Frequency against VTUNE: model with each corner's fitted parameters,"
                    " extracted core as markers", fontsize=10)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, folder, "f_vtune.png")


# ------------------------------------------------------------------------------
#  Frequency against code
# ------------------------------------------------------------------------------

def f_code(corners, sweep, transistors, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhline(TARGET, color="black", linewidth=1.0, label="960 MHz")
    axes.axhline(SPAN_HIGH, color="grey", linewidth=0.8, linestyle="--",
                 label="span limits, 910 and 1010 MHz")
    axes.axhline(SPAN_LOW, color="grey", linewidth=0.8, linestyle="--")

    for corner in corners:
        name = corner["corner"]
        colour = CORNER_COLOURS.get(name, "tab:gray")
        points = [row for row in sweep if row["corner"] == name]
        if not points:
            fail(f"f_code.txt has no rows at {name}")
        axes.plot([row["code"] for row in points], [row["f_mhz"] for row in points],
                  color=colour, linewidth=1.2, label=f"model, {corner_label(corner)}")
        marks = [row for row in transistors if row["corner"] == name]
        if not marks:
            fail(f"transistors.txt has no rows at {name}")
        axes.plot([row["code"] for row in marks], [row["transistor_mhz"] for row in marks],
                  linestyle="none", marker="o", markersize=6, markerfacecolor="none",
                  color=colour, label=f"transistors, {name}")

    axes.set_xlabel("Code")
    axes.set_ylabel("Frequency (MHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_xticks(range(0, 32, 4))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title("Frequency against code at VTUNE 0.6 V: model with each corner's"
                   " parameters,\nextracted core as markers", fontsize=10)
    figure.tight_layout()
    save(figure, folder, "f_code.png")


# ------------------------------------------------------------------------------
#  Start-up
# ------------------------------------------------------------------------------

def startup(conditions, wave, folder):
    time = [row["time"] * 1e9 for row in wave]
    differential = [row["v(lp)"] - row["v(ln)"] for row in wave]
    divided = [row["v(ck4)"] for row in wave]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(time, differential, color="tab:blue", linewidth=0.4, label="V(LP) - V(LN)")
    upper.set_ylabel("V(LP) - V(LN) (V)")
    lower.plot(time, divided, color="tab:red", linewidth=0.4, label="CK4")
    lower.set_ylabel("CK4 (V)")
    lower.set_xlabel("Time (ns)")
    lower.set_xlim(time[0], time[-1])
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8, loc="upper left")
    upper.set_title(
        f"Start-up: extracted core, schematic buffer and dividers, "
        f"{conditions['corner']}, {conditions['temp_c']:g} C, {conditions['vdd_v']:g} V, "
        f"code {conditions['code']:g}, VTUNE {conditions['vtune_v']:g} V", fontsize=9)
    figure.tight_layout()
    save(figure, folder, "startup.png")


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    data = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "plots")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc")
    corners = read_table(data, "corners.txt", ["corner", "process", "vdd_v", "temp_c"])
    sweep = read_table(data, "f_vtune.txt", ["corner", "code", "vtune_v", "f_mhz"])
    codes = read_table(data, "f_code.txt", ["corner", "code", "vtune_v", "f_mhz"])
    transistors = read_table(data, "transistors.txt",
                             ["corner", "code", "vtune_v", "transistor_mhz"])
    conditions = read_table(data, "startup_conditions.txt",
                            ["corner", "process", "vdd_v", "temp_c", "code", "vtune_v"])
    wave = read_table(data, "startup.txt", ["time", "v(lp)", "v(ln)", "v(ck4)"])
    if len(conditions) != 1:
        fail("startup_conditions.txt must hold one row")

    os.makedirs(out, exist_ok=True)
    f_vtune(corners, sweep, transistors, out)
    f_code(corners, codes, transistors, out)
    startup(conditions[0], wave, out)


main()
