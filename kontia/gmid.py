import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

# SWEEP CONDITIONS
WIDTH_UM = 10.0
VDS_V = 0.6
VGS_START_V = 0.0
VGS_STOP_V = 1.6
VGS_STEP_V = 0.02
NOISE_HZ = 1e3
CGG_HZ = 1e6
DIFFUSION_UM = 0.29
MAX_PROCESSES = 6

DEVICES = {
    "nfet_01v8": (+1, (0.5, 1, 2, 4, 8)),
    "pfet_01v8": (-1, (0.5, 1, 2, 4, 8)),
    "nfet_01v8_lvt": (+1, (0.5, 1, 2, 4, 8)),
    "pfet_01v8_lvt": (-1, (0.5, 1, 2, 4, 8)),
}

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 85),
}

COLUMNS = (
    "l_um", "vgs_v", "id_ua", "id_per_w_ua_um", "gm_id", "gm_ro", "ft_mhz",
    "vth_v", "vdsat_v", "flicker_1k_nv_um", "thermal_nv",
)

DEFAULT_TABLES = Path(__file__).resolve().parent.parent / "tables"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class GmidError(RuntimeError):
    pass


def library_file():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise GmidError(f"model library not found: {path} (check PDK_ROOT)")
    return path


def gate_voltages():
    count = int(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V)) + 1
    return [round(VGS_START_V + index * VGS_STEP_V, 4) for index in range(count)]


def table_path(directory, device, corner):
    return Path(directory) / f"gmid_{device}_{corner}.csv"


# DECK

def inner_instance(device):
    return f"m.x1.msky130_fd_pr__{device}"


def deck(device, corner, length_um):
    polarity, _ = DEVICES[device]
    section, temperature = CORNERS[corner]
    model = f"sky130_fd_pr__{device}"
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    geometry = (f"W={WIDTH_UM:g} L={length_um:g} nf=1 ad={area:g} as={area:g} "
                f"pd={perimeter:g} ps={perimeter:g}")
    device_node = inner_instance(device)

    lines = [
        f"* gm/ID sweep {device} {corner} L={length_um:g}",
        f".lib {library_file()} {section}",
        # KLU gives wrong .noise results in this build, so use the Sparse solver
        ".option sparse",
        f".temp {temperature}",
        "",
        f"X1 d1 g1 0 0 {model} {geometry}",
        f"vg1 g1 0 dc {polarity * VGS_START_V:g} ac 1",
        f"vd1 dd 0 dc {polarity * VDS_V:g}",
        "vsense dd d1 dc 0",
        "",
        "* drain noise current read as a voltage",
        "hsense sense 0 vsense 1",
        "",
        ".control",
    ]
    for index, vgs in enumerate(gate_voltages()):
        lines += [
            f"alter vg1 dc = {polarity * vgs:g}",
            "op",
            f"echo @@point {index}",
            "print " + " ".join(f"@{device_node}[{name}]"
                                for name in ("id", "gm", "gds", "vth", "vdsat")),
            f"ac lin 1 {CGG_HZ:g} {CGG_HZ:g}",
            f"let cgg = -imag(i(vg1)) / (2 * pi * {CGG_HZ:g})",
            "print cgg",
            f"noise v(sense) vg1 lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
            "print all",
            "destroy all",
        ]
    lines += ["echo @@done", ".endc", ".end", ""]
    return "\n".join(lines)


# RUN AND PARSE

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def parse_output(text, device):
    node = inner_instance(device)
    points = {}
    current = None
    finished = False
    for line in text.splitlines():
        if line.startswith("@@point "):
            current = points.setdefault(int(line.split()[1]), {})
            continue
        if line.startswith("@@done"):
            finished = True
            continue
        match = VALUE_LINE.match(line)
        if current is None or not match:
            continue
        name, value = match.groups()
        bracket = re.fullmatch(rf"@{re.escape(node)}\[(\w+)\]", name)
        if bracket:
            name = bracket.group(1)
        try:
            current[name] = float(value)
        except ValueError:
            current[name] = math.nan
    if not finished:
        raise GmidError("ngspice stopped before the end of the sweep")
    return points, node


def reduce_point(values, node, length_um):
    required = ("id", "gm", "gds", "vth", "vdsat", "cgg",
                "inoise_spectrum", "onoise_spectrum", f"onoise.{node}.1overf")
    missing = [name for name in required if name not in values]
    if missing:
        raise GmidError(f"missing from ngspice output: {', '.join(missing)}")

    white = [value for name, value in values.items()
             if name.startswith(f"onoise.{node}.") and not name.endswith(".1overf")]
    if not white:
        raise GmidError(f"no thermal noise terms found for {node}")

    numbers = [values[name] for name in required] + white
    if not all(math.isfinite(number) for number in numbers):
        raise GmidError(f"non-finite value in ngspice output: {values}")
    noise = [values["inoise_spectrum"], values["onoise_spectrum"],
             values[f"onoise.{node}.1overf"]] + white
    if min(noise) < 0:
        raise GmidError(f"negative noise density in ngspice output: {values}")
    if min(values["gm"], values["gds"], values["cgg"]) <= 0 or values["id"] == 0:
        raise GmidError(f"zero or negative small-signal value in ngspice output: {values}")

    drain = abs(values["id"])
    gm = values["gm"]
    # Refer the drain noise current through gm, not through the transfer ngspice reports,
    # because at 1 kHz the Cgd feedthrough outweighs gm deep in weak inversion.
    flicker = values[f"onoise.{node}.1overf"] / gm
    thermal = math.sqrt(sum(term * term for term in white)) / gm

    return {
        "l_um": length_um,
        "id_ua": drain * 1e6,
        "id_per_w_ua_um": drain * 1e6 / WIDTH_UM,
        "gm_id": gm / drain,
        "gm_ro": gm / values["gds"],
        "ft_mhz": gm / (2 * math.pi * values["cgg"]) / 1e6,
        "vth_v": abs(values["vth"]),
        "vdsat_v": abs(values["vdsat"]),
        "flicker_1k_nv_um": flicker * 1e9 * math.sqrt(WIDTH_UM * length_um),
        "thermal_nv": thermal * 1e9,
    }


def run_job(device, corner, length_um, workdir):
    label = f"{device} {corner} L={length_um:g}"
    folder = Path(workdir) / f"{device}_{corner}_{length_um:g}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck(device, corner, length_um))

    result = subprocess.run(
        ["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise GmidError(f"{label}: ngspice exited with {result.returncode}\n{tail}")

    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if re.search(r"(?i)\berror\b", line)]
    if complaints:
        raise GmidError(f"{label}: ngspice reported errors\n" + "\n".join(complaints[:10]))

    try:
        points, node = parse_output(result.stdout, device)
        voltages = gate_voltages()
        if sorted(points) != list(range(len(voltages))):
            raise GmidError(f"expected {len(voltages)} points, got {len(points)}")
        rows = []
        for index, vgs in enumerate(voltages):
            row = reduce_point(points[index], node, length_um)
            row["vgs_v"] = vgs
            rows.append(row)
    except GmidError as error:
        raise GmidError(f"{label}: {error}") from None
    return rows


# TABLES

def format_number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def header(device, corner):
    section, temperature = CORNERS[corner]
    return [
        "# Generated by kontia/gmid.py (make gmid). Do not edit by hand.",
        f"# Device sky130_fd_pr__{device}, nf = 1, W = {WIDTH_UM:g} um, "
        f"|Vds| = {VDS_V:g} V, source tied to body",
        "# Models from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice "
        f"section {section}, {temperature} C",
        "# Magnitudes are given for the PMOS. ft_mhz uses the Cgg seen from the gate "
        f"at {CGG_HZ / 1e6:g} MHz.",
        "# Noise is the drain short-circuit noise current over gm. flicker_1k_nv_um is the "
        "1/f density at 1 kHz times sqrt(W*L), thermal_nv the white density of this device.",
    ]


def write_table(path, device, corner, rows):
    lines = header(device, corner) + [",".join(COLUMNS)]
    for row in sorted(rows, key=lambda row: (row["l_um"], row["vgs_v"])):
        lines.append(",".join(format_number(row[column]) for column in COLUMNS))
    staging = path.with_suffix(".csv.tmp")
    staging.write_text("\n".join(lines) + "\n")
    staging.replace(path)


def generate(out_dir):
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on PATH")
    library_file()

    jobs = [(device, corner, length)
            for device, (_, lengths) in DEVICES.items()
            for corner in CORNERS
            for length in lengths]
    results = {}
    with tempfile.TemporaryDirectory(prefix="kontia_gmid_") as workdir:
        with concurrent.futures.ThreadPoolExecutor(MAX_PROCESSES) as pool:
            futures = {pool.submit(run_job, *job, workdir): job for job in jobs}
            try:
                for future in concurrent.futures.as_completed(futures):
                    results[futures[future]] = future.result()
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

    # Tables are written only after every job has passed, to avoid leaving a partial set.
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for device, (_, lengths) in DEVICES.items():
        for corner in CORNERS:
            rows = [row for length in lengths for row in results[(device, corner, length)]]
            path = table_path(out_dir, device, corner)
            write_table(path, device, corner, rows)
            written.append(path)
    return written


# LOOKUP

def load(device, corner, tables=DEFAULT_TABLES):
    path = table_path(tables, device, corner)
    if not path.is_file():
        raise FileNotFoundError(
            f"no gm/ID table for {device} at corner {corner}: {path} is missing "
            "(run make gmid)")
    with path.open() as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ValueError(f"{path} does not have the columns {', '.join(COLUMNS)}")
        return [{name: float(value) for name, value in row.items()} for row in reader]


def lookup(device, corner, l_um, gm_id, tables=DEFAULT_TABLES):
    """Interpolate one table row at the given gm/ID, on the branch above the gm/ID peak.

    Where gm/ID crosses the value more than once (pfet_01v8 has a plateau in moderate
    inversion), the crossing at the lowest Vgs is used.
    """
    rows = load(device, corner, tables)
    lengths = sorted({row["l_um"] for row in rows})
    chosen = [row for row in rows if math.isclose(row["l_um"], l_um, rel_tol=1e-6)]
    if not chosen:
        raise ValueError(
            f"L = {l_um:g} um is not in the {device} {corner} table "
            f"(lengths: {', '.join(f'{length:g}' for length in lengths)})")

    chosen.sort(key=lambda row: row["vgs_v"])
    peak = max(range(len(chosen)), key=lambda index: chosen[index]["gm_id"])
    branch = chosen[peak:]
    for lower, upper in zip(branch, branch[1:]):
        if upper["gm_id"] <= gm_id <= lower["gm_id"] and upper["gm_id"] < lower["gm_id"]:
            fraction = (lower["gm_id"] - gm_id) / (lower["gm_id"] - upper["gm_id"])
            result = {column: lower[column] + fraction * (upper[column] - lower[column])
                      for column in COLUMNS}
            result["l_um"] = lower["l_um"]
            result["gm_id"] = float(gm_id)
            return result

    smallest = min(row["gm_id"] for row in branch)
    raise ValueError(
        f"gm/ID = {gm_id:g} is outside {smallest:.4g} to {branch[0]['gm_id']:.4g} "
        f"for {device} {corner} L = {l_um:g} um")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kontia.gmid",
        description="Regenerate the gm/ID tables of the SKY130 1.8 V devices.")
    parser.add_argument("--out", default="tables", help="output folder (default: tables)")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        written = generate(arguments.out)
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        print("gmid: no table was written", file=sys.stderr)
        return 1
    for path in written:
        print(f"gmid: wrote {path}")
    print(f"gmid: {len(written)} tables in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
