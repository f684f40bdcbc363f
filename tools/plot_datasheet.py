# ----------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a signoff run
# ----------------------------------------------------------------
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from . import record  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
FIGURE  = re.compile(r"^(\w+) = (\S+)$")


class PlotError(RuntimeError):
    pass


def figures(path):
    """name = value lines of a post or command log."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ---------------------------------------------------------------- load curves
def steady_points(spec):
    """{corner: [(iload, figures)]} of the steady runs, sorted by load."""
    points = {}
    for run in sorted((spec / "steady").glob("*_iload_*")):
        corner, load = run.name.split("_iload_")
        points.setdefault(corner, []).append((float(load), figures(run / "post.log")))
    if not points:
        raise PlotError(f"no steady runs in {spec / 'steady'}")
    return {corner: sorted(values) for corner, values in points.items()}


def plot_load(spec, target, title):
    points = steady_points(spec)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    for corner in CORNERS:
        if corner not in points:
            raise PlotError(f"no steady run at {corner}")
        loads = [load * 1e6 for load, _ in points[corner]]
        upper.plot(loads, [found["efficiency_pct"] for _, found in points[corner]],
                   "o-", color=COLOURS[corner], label=corner)
        lower.plot(loads, [found["vout_ratio"] for _, found in points[corner]],
                   "o-", color=COLOURS[corner], label=corner)

    upper.axhline(55, color="grey", linestyle=":", linewidth=0.8)
    upper.axhline(70, color="grey", linestyle=":", linewidth=0.8)
    upper.set_ylabel("efficiency (%)")
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=8)
    for limit in (0.46, 0.50):
        lower.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
    lower.set_ylabel("VOUT / VIN")
    lower.set_xlabel("load current (uA)")
    lower.set_xscale("log")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


# ---------------------------------------------------------------- start-up
def plot_startup(spec, target, title):
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=90)
    for corner in CORNERS:
        run = spec / "startup" / corner
        data = record.read(run / "converter.dat")
        settled = figures(run / "post.log")["settle_us"]
        axes.plot(data["time"] * 1e6, data["vout"], linewidth=0.7, color=COLOURS[corner],
                  label=f"{corner}, settled {settled:.2f} us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


# ---------------------------------------------------------------- trim over mismatch
def trim_samples(spec):
    """[(sample, untrimmed mV, trimmed mV, code)] of the trim runs."""
    samples = []
    for run in (spec / "trim").glob("tt_sample_*"):
        found = figures(run / "command.log")
        code = int(found["trim_code"])
        offsets = dict(re.findall(r"^offset at code ([01]{5}): (\S+) mV$",
                                  (run / "command.log").read_text(), re.MULTILINE))
        trimmed = float(offsets[f"{code:05b}"])
        samples.append((int(run.name.rsplit("_", 1)[1]), found["dv_untrimmed_mv"], trimmed, code))
    if not samples:
        raise PlotError(f"no trim runs in {spec / 'trim'}")
    return sorted(samples)


def plot_trim(spec, target, title):
    samples = trim_samples(spec)
    numbers = [sample for sample, *_ in samples]
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=90)
    axes.plot(numbers, [untrimmed for _, untrimmed, _, _ in samples], "o", color="tab:grey",
              label="before trim, nominal code")
    axes.plot(numbers, [trimmed for _, _, trimmed, _ in samples], "o", color="tab:green",
              label="after trim")
    axes.axhspan(12, 18, color="tab:green", alpha=0.1)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("dV (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


# ---------------------------------------------------------------- command line
def main():
    parser = argparse.ArgumentParser(prog="python3 -m tools.plot_datasheet")
    parser.add_argument("spec", help="the spec folder of a signoff run of the converter")
    parser.add_argument("folder", help="where the PNGs go")
    parser.add_argument("--source", default="", help="words naming the run, for the titles")
    args = parser.parse_args()
    spec, folder = Path(args.spec), Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    suffix = f" ({args.source})" if args.source else ""
    plot_load(spec, folder / "load_curves.png", f"Efficiency and VOUT against load, bench steady{suffix}")
    plot_startup(spec, folder / "startup.png", f"Start-up from 0 V at 200 uA, bench startup{suffix}")
    plot_trim(spec, folder / "trim_samples.png", f"dV over 30 mismatch samples at tt, bench trim{suffix}")


if __name__ == "__main__":
    main()
