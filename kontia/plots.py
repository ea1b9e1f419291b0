import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kontia.measure import MeasureError, read_columns
from kontia.prbs import prbs

CONFIG = "signoff/kontia.toml"
FOOTER = "schematic, tt (1.8 V, 27 C), from signoff sim {bench}; drawn by kontia/plots.py (make plots)"


def run_bench(bench):
    """Run one bench at tt and return its run folder."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"],
                            capture_output=True, text=True)
    folder = Path("build/signoff") / f"kontia.sim.{bench}" / "spec" / bench / "tt"
    if result.returncode != 0 or not folder.is_dir():
        raise MeasureError(f"signoff sim {bench} failed:\n{result.stdout}{result.stderr}")
    return folder


def finish(figure, bench, path):
    figure.text(0.01, 0.01, FOOTER.format(bench=bench), fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def spectrum(bench, data, ylabel, scale, log_y):
    """One frequency sweep of a bench, on a log frequency axis."""
    table, _ = read_columns(run_bench(bench) / data)
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.set_xscale("log")
    axis.set_yscale("log" if log_y else "linear")
    axis.plot(table[:, 0], scale(table[:, 1]))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", linewidth=0.3)
    return figure, axis


def transimpedance(out):
    figure, axis = spectrum("ac", "ac.dat", "transimpedance (dBohm)",
                            lambda zmag: 20 * np.log10(zmag), log_y=False)
    axis.set_xlim(10, 1e7)
    axis.set_ylim(40, 130)
    finish(figure, "ac", out / "transimpedance.png")


def noise(out):
    figure, axis = spectrum("noise", "noise.dat", "input noise (pA/rtHz)",
                            lambda density: density * 1e12, log_y=True)
    axis.axvspan(500, 10e3, color="0.9")
    finish(figure, "noise", out / "noise.png")


def eye(out):
    table, _ = read_columns(run_bench("prbs") / "eye.dat")
    rate, start, skip = 3e3, 2e-3, 8
    bits = prbs(7, 127)
    period = 1 / rate
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    time, level = table[:, 0], table[:, 1]
    for index in range(skip, len(bits) - 1):
        begin = start + index * period
        window = (time >= begin) & (time <= begin + 2 * period)
        axis.plot((time[window] - begin) * 1e6, level[window] * 1e3, color="C0", linewidth=0.4)
    axis.set_xlabel("time in two bits (us)")
    axis.set_ylabel("out (mV)")
    axis.grid(True, linewidth=0.3)
    finish(figure, "prbs", out / "eye.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        transimpedance(out)
        noise(out)
        eye(out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
