# ----------------------------------------------------------------
# plot_model.py  model efficiency and pulse density against load
# ----------------------------------------------------------------
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def read_sweeps(folders):
    sweeps = []
    for folder in folders:
        path = Path(folder) / "model_sweep.json"
        if not path.is_file():
            raise SystemExit(f"error: no model_sweep.json in {folder}")
        sweeps.append(json.loads(path.read_text()))
    return sweeps


def plot(sweeps, target, title):
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    for sweep in sweeps:
        corner = sweep["corner"]
        colour = COLOURS.get(corner, "tab:gray")
        loads = [point["iload_a"] * 1e6 for point in sweep["model"]]
        upper.plot(loads, [point["efficiency_pct"] for point in sweep["model"]], color=colour,
                   linewidth=1.0, marker=".", label=f"{corner} model")
        lower.plot(loads, [point["pulse_density"] for point in sweep["model"]], color=colour,
                   linewidth=1.0, marker=".")
        for point in sweep["transistors"]:
            upper.plot(point["iload_a"] * 1e6, point["efficiency_pct"], color=colour, marker="o",
                       markerfacecolor="none", markersize=8, linestyle="none", label=f"{corner} transistors")
            lower.plot(point["iload_a"] * 1e6, point["pulse_density"], color=colour, marker="o",
                       markerfacecolor="none", markersize=8, linestyle="none")
    upper.set_xscale("log")
    upper.set_ylabel("efficiency (%)")
    upper.set_title(title, fontsize=8)
    upper.grid(alpha=0.3, which="both")
    upper.legend(fontsize=7, ncol=2, loc="lower right")
    lower.set_ylabel("pulse density")
    lower.set_xlabel("mirror reference current (uA)")
    lower.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m tools.plot_model")
    parser.add_argument("target", help="the PNG to write")
    parser.add_argument("runs", nargs="+", help="run folders of the model bench, one a corner")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    plot(read_sweeps(args.runs), args.target, args.title)


if __name__ == "__main__":
    main()
