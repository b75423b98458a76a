# Plots of the channel's results for the documents; `make plots` runs it after `make test`.

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from spice_values import figures_in_log, spice_number

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# chain inputs of the signoff rows, a 256-clock frame each
CHAIN_INPUTS = {
    "tt": ["-1u", "-0.5u", "0", "0.5u", "1u"],
    "ss_cold": ["-1u", "-0.5u", "0.5u", "1u"],
    "ff_hot": ["-1u", "-0.5u", "0.5u", "1u"],
}
CHAIN_CLOCKS = 256
MODEL_CLOCKS = 4096
MODEL_STEPS = 41
IREF_UA = 1.25
PM_LIMIT_DEG = 50
PM_INPUTS = "-1u,-300n,-100n,-30n,-10n,-3n,3n,10n,30n,100n,300n,1u"

problems = []


def figure_in_log(path, name):
    """The one value printed as `name = value` in a log, or None with a problem noted."""
    figures = figures_in_log(path, [name], problems)
    return figures[name] if figures else None


def read_model(root, corner):
    path = Path(root.format(corner=corner)) / corner / "model_codes.csv"
    try:
        with path.open(newline="") as table:
            rows = list(csv.DictReader(table))
    except OSError as error:
        problems.append(f"{path}: cannot be read ({error.strerror})")
        return None
    if len(rows) != MODEL_STEPS:
        problems.append(f"{path}: {len(rows)} rows, expected {MODEL_STEPS}")
        return None
    try:
        iin = [float(row["iin_ua"]) for row in rows]
        code = [int(row["code"]) for row in rows]
        inl = [float(row["inl_lsb"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        problems.append(f"{path}: unreadable row or missing column ({error})")
        return None
    if abs(iin[0] + 1) > 1e-6 or abs(iin[-1] - 1) > 1e-6:
        problems.append(f"{path}: inputs run from {iin[0]} to {iin[-1]} uA, expected -1 to 1 uA")
        return None
    return {"iin": iin, "code": code, "inl": inl}


def read_chain(root, corner):
    points = []
    for text in CHAIN_INPUTS[corner]:
        log = Path(root) / f"{corner}_iin_{text}" / "command.log"
        code = figure_in_log(log, "code")
        if code is not None:
            points.append((spice_number(text) * 1e6, code / CHAIN_CLOCKS))
    return points


def read_pm(root, corner, inputs):
    points = []
    for text in inputs:
        log = Path(root.format(corner=corner)) / f"{corner}_iin_{text}" / "run.log"
        pm = figure_in_log(log, "pm_deg")
        if pm is not None:
            points.append((spice_number(text), pm))
    return points


def save(figure, path):
    figure.tight_layout()
    figure.canvas.draw()
    # a palette keeps each file well under 80 kB
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    plt.close(figure)
    print(f"plot_results: wrote {path}")


def plot_inl(models, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        model = models[corner]
        axes.plot(model["iin"], model["inl"], marker=".", color=COLORS[corner], label=corner)
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("INL (LSB of 4096)")
    axes.set_title(f"INL of the behavioural model, {MODEL_STEPS} steps of {MODEL_CLOCKS} clocks, endpoint fit",
                   fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(title="model corner")
    save(figure, path)


def plot_transfer(models, chains, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot([-1, 1], [(1 - 1 / IREF_UA) / 2, (1 + 1 / IREF_UA) / 2],
              color="gray", linestyle="--", linewidth=1, label="ideal (1 + Iin/1.25 uA)/2")
    for corner in CORNERS:
        model = models[corner]
        density = [code / MODEL_CLOCKS for code in model["code"]]
        axes.plot(model["iin"], density, color=COLORS[corner], linewidth=1, label=f"model, {corner}")
    for corner in CORNERS:
        iin, density = zip(*chains[corner])
        axes.plot(iin, density, linestyle="none", marker="o", markerfacecolor="none",
                  markersize=7, color=COLORS[corner], label=f"transistors, {corner}")
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("ones density")
    axes.set_title("Transfer: model (4096 clocks) and transistor chain\n"
                   "(schematic conveyor, extracted core, 256 clocks)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, path)


def plot_pm(margins, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        for sign, marker, fill in ((1, "o", COLORS[corner]), (-1, "v", "none")):
            points = sorted((abs(iin), pm) for iin, pm in margins[corner] if iin * sign > 0)
            current, pm = zip(*points)
            axes.plot([1e9 * value for value in current], pm, marker=marker, markerfacecolor=fill,
                      color=COLORS[corner], linestyle="-" if sign > 0 else ":",
                      label=f"{corner}, Iin {'> 0' if sign > 0 else '< 0'}")
    axes.axhline(PM_LIMIT_DEG, color="black", linestyle="--", linewidth=1, label=f"limit {PM_LIMIT_DEG} deg")
    axes.set_xscale("log")
    axes.set_xlabel("|input current| (nA)")
    axes.set_ylabel("phase margin (deg)")
    axes.set_title("Conveyor loop phase margin with the Randles cell (schematic conveyor)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Plots INL, transfer and conveyor phase margin into doc/.")
    parser.add_argument("--model", default="build/signoff/mahcurrentadc/spec/model",
                        help="folder holding CORNER/model_codes.csv; {corner} is replaced")
    parser.add_argument("--chain", default="build/signoff/mahcurrentadc/spec/chain",
                        help="folder holding CORNER_iin_VALUE/command.log")
    parser.add_argument("--pm", default="build/plots/conveyor_pm/spec/conveyor_ac",
                        help="folder holding CORNER_iin_VALUE/run.log; {corner} is replaced")
    parser.add_argument("--pm-inputs", default=PM_INPUTS, help="inputs of the phase margin sweep, with commas")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()

    inputs = [text for text in arguments.pm_inputs.split(",") if text]
    try:
        values = [spice_number(text) for text in inputs]
    except ValueError as error:
        parser.error(f"--pm-inputs: {error}")
    if not (any(value > 0 for value in values) and any(value < 0 for value in values)):
        parser.error("--pm-inputs needs inputs of both signs")
    if 0 in values:
        parser.error("--pm-inputs: zero cannot go on the log axis")
    models = {corner: read_model(arguments.model, corner) for corner in CORNERS}
    chains = {corner: read_chain(arguments.chain, corner) for corner in CORNERS}
    margins = {corner: read_pm(arguments.pm, corner, inputs) for corner in CORNERS}
    out = Path(arguments.out)
    if not out.is_dir():
        problems.append(f"{out}: no such folder for the plots")

    # every plot or none
    if problems:
        for problem in problems:
            print(f"plot_results: {problem}", file=sys.stderr)
        print("plot_results: no plot written", file=sys.stderr)
        return 1

    plot_inl(models, out / "inl.png")
    plot_transfer(models, chains, out / "transfer.png")
    plot_pm(margins, out / "conveyor_pm.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
