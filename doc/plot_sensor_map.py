# Generator of doc/sensor_map.png; `make sensor-map` runs it after the map.

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.patches import Rectangle
from PIL import Image, PngImagePlugin

from spice_values import SUFFIXES, figures_in_log, spice_number

FOLDER = re.compile(r"(?P<corner>\w+?)_cdl_(?P<cdl>[^_]+)_iin_(?P<iin>[^_]+)_rs_(?P<rs>[^_]+)")

# the specification's Randles cell
SPEC_RS = 1e3
SPEC_CDL = 10e-9
PM_LIMIT_DEG = 50
PM_HELD_DEG = 45

# porous gas-sensor electrodes, for the eye
POROUS_RS = (10, 100)
POROUS_CDL = (1e-6, 1e-3)

problems = []


def spice_text(value):
    for suffix in ("meg", "k", "", "m", "u", "n", "p", "f"):
        if abs(value) >= SUFFIXES[suffix] * 0.9995:
            return f"{value / SUFFIXES[suffix]:.3g}{suffix}"
    return f"{value:g}"


def same(a, b):
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b))


def position(values, target):
    return next((index for index, value in enumerate(values) if same(value, target)), None)


def find_folders(runs, corner):
    """Run folders of the corner by their (iin, rs, cdl), read from the folder names."""
    folders = {}
    if not runs.is_dir():
        problems.append(f"{runs}: no such folder of runs")
        return folders
    for folder in sorted(runs.iterdir()):
        match = FOLDER.fullmatch(folder.name)
        if not match or match["corner"] != corner:
            continue
        try:
            key = tuple(spice_number(match[name]) for name in ("iin", "rs", "cdl"))
        except ValueError:
            problems.append(f"{folder}: parameters in the name cannot be read")
            continue
        folders[key] = folder
    return folders


def read_map(runs, corner, inputs, rs_values, cdl_values):
    folders = find_folders(runs, corner)
    margins = {}
    for iin in inputs:
        grid = [[math.nan] * len(rs_values) for _ in cdl_values]
        for row, cdl in enumerate(cdl_values):
            for column, rs in enumerate(rs_values):
                point = f"iin {spice_text(iin)}, rs {spice_text(rs)}, cdl {spice_text(cdl)}"
                folder = next((path for key, path in folders.items()
                               if same(key[0], iin) and same(key[1], rs) and same(key[2], cdl)), None)
                if folder is None:
                    problems.append(f"{runs}: no run at {corner}, {point}")
                    continue
                figures = figures_in_log(folder / "run.log", ["pm_deg", "crossover_rad_s", "rs_ohm", "cdl_f"], problems)
                if figures is None:
                    continue
                if not (same(figures["rs_ohm"], rs) and same(figures["cdl_f"], cdl)):
                    problems.append(f"{folder}: ran with rs {spice_text(figures['rs_ohm'])} and "
                                    f"cdl {spice_text(figures['cdl_f'])}, "
                                    f"not the grid's {point}")
                    continue
                grid[row][column] = figures["pm_deg"]
        margins[iin] = grid
    return margins


def save(figure, path):
    figure.canvas.draw()
    # a palette keeps the file near 20 kB
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plot_sensor_map.py (make sensor-map)")
    image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)
    plt.close(figure)
    print(f"plot_sensor_map: wrote {path}")


def plot(margins, corner, rs_values, cdl_values, path):
    x = [math.log10(rs) for rs in rs_values]
    y = [math.log10(cdl) for cdl in cdl_values]
    levels = list(range(0, 181, 15))
    figure, axes_grid = plt.subplots(1, len(margins), figsize=(9.6, 4.4), sharey=True, squeeze=False)
    axes_pair = axes_grid[0]
    for axes, (iin, grid) in zip(axes_pair, margins.items()):
        filled = axes.contourf(x, y, grid, levels=levels, cmap="viridis")
        axes.contourf(x, y, grid, levels=[0, PM_HELD_DEG], colors="none", hatches=["//"])
        axes.contour(x, y, grid, levels=[PM_HELD_DEG], colors="white", linewidths=1.6)
        axes.contour(x, y, grid, levels=[PM_LIMIT_DEG], colors="white", linewidths=1.0, linestyles="--")

        spec = grid[position(cdl_values, SPEC_CDL)][position(rs_values, SPEC_RS)]
        axes.plot(math.log10(SPEC_RS), math.log10(SPEC_CDL), marker="*", markersize=13, color="red",
                  markeredgecolor="white")
        axes.annotate(f"specification's cell\n{spec:.1f} deg", (math.log10(SPEC_RS), math.log10(SPEC_CDL)),
                      xytext=(6, 8), textcoords="offset points", color="white", fontsize=8)
        axes.add_patch(Rectangle((math.log10(POROUS_RS[0]), math.log10(POROUS_CDL[0])),
                                 math.log10(POROUS_RS[1] / POROUS_RS[0]),
                                 math.log10(POROUS_CDL[1] / POROUS_CDL[0]),
                                 fill=False, edgecolor="orange", linestyle=":", linewidth=1.5))
        axes.text(math.log10(POROUS_RS[0]) + 0.05, math.log10(POROUS_CDL[1]) - 0.35, "porous\nelectrodes",
                  color="orange", fontsize=8, va="top")

        axes.set_xticks(range(1, 5), ["10", "100", "1k", "10k"])
        axes.set_xlabel("solution resistance Rs (Ohm)")
        axes.set_title(f"Iin = {iin * 1e9:+g} nA" if abs(iin) < 1e-6 else f"Iin = {iin * 1e6:+g} uA", fontsize=10)
    axes_pair[-1].legend([Line2D([], [], color="white", linewidth=1.6),
                          Line2D([], [], color="white", linewidth=1.0, linestyle="--")],
                         [f"{PM_HELD_DEG} deg", f"{PM_LIMIT_DEG} deg (specification)"],
                         loc="upper right", fontsize=8, facecolor="gray", labelcolor="white", framealpha=0.6)
    axes_pair[0].set_yticks(range(-9, -2), ["1n", "10n", "100n", "1u", "10u", "100u", "1m"])
    axes_pair[0].set_ylabel("double layer Cdl (F)")
    figure.suptitle(f"Conveyor loop phase margin over the sensor's Randles cell, {corner} "
                    f"(schematic conveyor, hatched under {PM_HELD_DEG} deg)", fontsize=10)
    figure.tight_layout(rect=(0, 0, 0.89, 1))
    bar = figure.add_axes((0.9, 0.15, 0.015, 0.7))
    figure.colorbar(filled, cax=bar, label="phase margin (deg)")
    save(figure, path)


def number_list(parser, option, text):
    try:
        values = [spice_number(item) for item in text.split(",") if item]
    except ValueError as error:
        parser.error(f"{option}: {error}")
    if len(values) < 2 or values != sorted(values) or any(value <= 0 for value in values):
        parser.error(f"{option}: give two or more rising positive values")
    return values


def main():
    parser = argparse.ArgumentParser(description="Plots the conveyor's phase margin over Rs and Cdl.")
    parser.add_argument("--runs", default="build/sensor_map/spec/sensor_map",
                        help="folder holding CORNER_cdl_C_iin_I_rs_R/run.log")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--inputs", default="10n,-1u", help="sensor currents, with commas, one panel each")
    parser.add_argument("--rs", required=True, help="Rs of the grid, with commas")
    parser.add_argument("--cdl", required=True, help="Cdl of the grid, with commas")
    parser.add_argument("--out", default="doc/sensor_map.png")
    arguments = parser.parse_args()

    try:
        inputs = [spice_number(text) for text in arguments.inputs.split(",") if text]
    except ValueError as error:
        parser.error(f"--inputs: {error}")
    rs_values = number_list(parser, "--rs", arguments.rs)
    cdl_values = number_list(parser, "--cdl", arguments.cdl)
    if position(rs_values, SPEC_RS) is None or position(cdl_values, SPEC_CDL) is None:
        parser.error("the grid must hold the specification's cell, 1k and 10n")

    margins = read_map(Path(arguments.runs), arguments.corner, inputs, rs_values, cdl_values)
    out = Path(arguments.out)
    if not out.parent.is_dir():
        problems.append(f"{out.parent}: no such folder for the plot")
    if problems:
        for problem in problems:
            print(f"plot_sensor_map: {problem}", file=sys.stderr)
        print(f"plot_sensor_map: {len(problems)} problems, no plot written", file=sys.stderr)
        return 1

    plot(margins, arguments.corner, rs_values, cdl_values, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
