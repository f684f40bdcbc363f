# ----------------------------------------------------------------
# plot_steady.py  output and burst plot of one converter run
# ----------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from . import record  # noqa: E402


def plot(run, target, title):
    data = record.read(Path(run) / "converter.dat")
    time = data["time"] * 1e6
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=90,
                                             gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, data["vout"] * 1e3, linewidth=0.8)
    upper.set_ylabel("VOUT (mV)")
    upper.set_title(title, fontsize=10)
    upper.grid(alpha=0.3)
    lower.plot(time, data["en"] / data["vin"], linewidth=0.6, label="EN")
    lower.plot(time, data["fire"] / data["vin"] * 0.8, linewidth=0.6, label="FIRE")
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m tools.plot_steady")
    parser.add_argument("run", help="a run folder holding converter.dat")
    parser.add_argument("target", help="the PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    plot(args.run, args.target, args.title)


if __name__ == "__main__":
    main()
