import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kontia import model, records
from kontia.measure import MeasureError, read_columns

CONFIG = "signoff/kontia.toml"
CORNERS = records.CORNERS
SOURCE = "every leaf cell extracted"
FOOTER = SOURCE + ", {corners},\nfrom signoff sim {bench}; drawn by kontia/plots.py (make plots)"
DRAWN = ["kontia_core", "kontia_boost_n", "kontia_boost_p", "kontia_bias", "kontia_sink", "kontia_follower",
         "kontia_feedback", "kontia_enable", "kontia"]
LAYOUT_LAYERS = [  # GDS layer, datatype, colour, drawn from the bottom up
    ((64, 20), "#c8e6c9"), ((65, 20), "#66bb6a"), ((65, 44), "#2e7d32"), ((66, 20), "#e53935"),
    ((67, 20), "#8d6e63"), ((68, 20), "#42a5f5"), ((69, 20), "#ab47bc"), ((70, 20), "#26c6da"),
    ((71, 20), "#ffa726"),
]


def run_bench(bench, corner="tt"):
    """Run one bench at one corner, nominal devices, and return its run folder."""
    top = Path("build/plots") / f"{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                             "-j", "1", "--out", str(top)], capture_output=True, text=True)
    folder = top / "spec" / bench / corner
    if result.returncode != 0 or not folder.is_dir():
        raise MeasureError(f"signoff sim {bench} at {corner} failed:\n{result.stdout}{result.stderr}")
    return folder


def finish(figure, bench, path, corners="tt (1.8 V, 27 C)"):
    figure.text(0.01, 0.01, FOOTER.format(bench=bench, corners=corners), fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def spectra(bench, data, ylabel, scale, log_y):
    """One frequency sweep of a bench at each corner, on a log frequency axis."""
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.set_xscale("log")
    axis.set_yscale("log" if log_y else "linear")
    for corner in CORNERS:
        table, _ = read_columns(run_bench(bench, corner) / data)
        axis.plot(table[:, 0], scale(table[:, 1]), label=corner, linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    return figure, axis


def transimpedance(out):
    figure, axis = spectra("ac", "ac.dat", "transimpedance (dBohm)",
                           lambda zmag: 20 * np.log10(zmag), log_y=False)
    axis.set_xlim(10, 1e7)
    axis.set_ylim(40, 130)
    finish(figure, "ac", out / "transimpedance.png", "five corners")


def noise(out):
    figure, axis = spectra("noise", "noise.dat", "input noise (pA/rtHz)",
                           lambda density: density * 1e12, log_y=True)
    axis.axvspan(500, 10e3, color="0.9")
    finish(figure, "noise", out / "noise.png", "five corners")


def sink_transfer(out):
    figure, (axis, error) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for corner in CORNERS:
        table, _ = read_columns(run_bench("sink", corner) / "sink.dat")
        code, current = table[:, 0], table[:, 1]
        axis.plot(code, current / 1e3, marker=".", markersize=3, linewidth=0.8, label=corner)
        error.plot(code[1:], 100 * (current[1:] / (100 * code[1:]) - 1), linewidth=0.8, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("sink current (uA)")
    error.set_xlabel("code")
    error.set_ylabel("error against 100 nA a step (%)")
    for each in (axis, error):
        each.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, "sink", out / "sink.png", "five corners")


def eye_traces(axis, time, level, bits, start, rate, skip=8):
    """Overlaid two-bit windows of a PRBS response from the given start."""
    period = 1 / rate
    for index in range(skip, len(bits) - 1):
        begin = start + index * period
        window = (time >= begin) & (time <= begin + 2 * period)
        axis.plot((time[window] - begin) * 1e6, level[window] * 1e3, color="C0", linewidth=0.4)
    axis.set_xlabel("time in two bits (us)")
    axis.grid(True, linewidth=0.3)


def eye(out):
    table, _ = read_columns(run_bench("prbs") / "eye.dat")
    channel = model.load(run_bench("model") / "model.json")
    time, level, settings, bits = records.bench_response(channel)

    figure, (transistors, modelled) = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    eye_traces(transistors, table[:, 0], table[:, 1], bits, settings.t0, settings.rate)
    eye_traces(modelled, time, level, bits, settings.t0, settings.rate)
    transistors.set_ylabel("out (mV)")
    transistors.set_title("transistors (prbs bench)", fontsize=9)
    modelled.set_title("model, same stimulus, noise-free", fontsize=9)
    finish(figure, "prbs and model", out / "eye.png")


def layout_picture(cell, out):
    """A plan view of a drawn cell from its built GDS, one translucent colour a layer."""
    import klayout.db as db
    from matplotlib.collections import PolyCollection

    path = Path("build/gds") / f"{cell}.gds"
    if not path.is_file():
        raise MeasureError(f"no {path}: run make layout first")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise MeasureError(f"{path} holds no cell {cell}")

    box = top.dbbox()
    figure, axis = plt.subplots(figsize=(5.5, 5.5 * max(box.height(), 1) / max(box.width(), 1) + 0.4))
    for (number, datatype), colour in LAYOUT_LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        # Unmerged, so a ring stays four strips rather than becoming its filled hull
        region = db.Region(top.begin_shapes_rec(index))
        shapes = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                  for polygon in region.each()]
        axis.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45))
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(f"{cell}, {box.width():.1f} x {box.height():.1f} um", fontsize=9)
    figure.text(0.01, 0.01, f"from build/gds/{cell}.gds (make layout); drawn by kontia/plots.py (make plots)",
                fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / f"layout_{cell}.png", dpi=110)
    plt.close(figure)


def layouts(out):
    for cell in DRAWN:
        layout_picture(cell, out)


PLOTS = {"transimpedance": transimpedance, "noise": noise, "sink": sink_transfer, "eye": eye,
         "layouts": layouts}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("names", nargs="*", metavar="NAME",
                        help=f"plots to draw, all by default: {', '.join(PLOTS)}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.names or PLOTS:
            PLOTS[name](out)
    except (MeasureError, model.ModelError, records.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
