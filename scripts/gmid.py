#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# DEVICES AND CORNERS

DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0, 4.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8": ("p", (0.15, 0.25, 0.35, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0)),
}

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ss_hot": ("ss", 85.0),
    "ff_cold": ("ff", -40.0),
}

KIT_PREFIX = "sky130_fd_pr__"
WIDTH = 5.0      # um
VDS = 0.6        # V, magnitude
VGS_MAX = 1.8    # V
VGS_STEP = 0.01  # V
MAX_JOBS = 8

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_DIR = ROOT / "build" / "gmid"

COLUMNS = ("l", "w", "vgs", "vds", "id", "gm", "gds", "gm_id", "id_w",
           "gm_gds", "cgg", "cgs", "cgd", "vth")
PROBES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth")
LOG_COLUMNS = ("id", "id_w", "gm", "gds")


class GmidError(ValueError):
    pass


def canonical_device(device):
    name = device[len(KIT_PREFIX):] if device.startswith(KIT_PREFIX) else device
    if name not in DEVICES:
        raise GmidError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


def check_corner(corner):
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return corner


def table_path(device, corner, directory=None):
    directory = Path(directory) if directory is not None else DEFAULT_DIR
    return directory / f"{canonical_device(device)}_{check_corner(corner)}.csv"


# NGSPICE DECK

def model_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise GmidError(f"kit library not found: {library}")
    return library


def probe_name(device, index, quantity):
    return f"@m.xl{index}.m{KIT_PREFIX}{device}[{quantity}]"


def deck(device, corner, library):
    device = canonical_device(device)
    process, temperature = CORNERS[check_corner(corner)]
    polarity, lengths = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    junction_area = WIDTH * 0.29
    junction_perimeter = 2 * (WIDTH + 0.29)

    lines = [
        f"gm/ID sweep {device} {corner}",
        f".lib {library} {process}",
        f".temp {temperature:g}",
        ".option num_threads=1",
        "vg g 0 0",
        f"vd d 0 {sign * VDS:g}",
    ]
    for index, length in enumerate(lengths):
        lines.append(
            f"xl{index} d g 0 0 {KIT_PREFIX}{device} w={WIDTH:g} l={length:g} "
            f"ad={junction_area:g} as={junction_area:g} "
            f"pd={junction_perimeter:g} ps={junction_perimeter:g}")

    probes = [probe_name(device, index, quantity)
              for index in range(len(lengths)) for quantity in PROBES]
    lines += [
        ".control",
        "save " + " ".join(probes),
        f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata sweep.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SWEEP RESULTS

def parse_sweep(path, device):
    """Turn ngspice wrdata output into table rows, magnitudes for both polarities."""
    device = canonical_device(device)
    _, lengths = DEVICES[device]
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"sweep output missing: {path}")
    text = path.read_text().split("\n")
    header = text[0].split() if text else []
    expected = len(lengths) * len(PROBES) + 1
    if len(header) != expected:
        raise GmidError(f"{path}: {len(header)} columns, expected {expected}")
    try:
        data = np.array([[float(field) for field in line.split()]
                         for line in text[1:] if line.strip()])
    except ValueError as error:
        raise GmidError(f"{path}: {error}") from None
    points = round(VGS_MAX / VGS_STEP) + 1
    if data.shape != (points, expected) or not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: bad sweep data, shape {data.shape}")

    rows = []
    vgs = np.abs(data[:, 0])
    for index, length in enumerate(lengths):
        block = data[:, 1 + index * len(PROBES):1 + (index + 1) * len(PROBES)]
        value = {quantity: block[:, k] for k, quantity in enumerate(PROBES)}
        drain_current = np.abs(value["id"])
        gm = np.abs(value["gm"])
        gds = np.abs(value["gds"])

        # The BSIM cgg/cgs/cgd are intrinsic only, so the overlap terms are added back in.
        cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
        cgs = -value["cgs"] + value["cgso"]
        cgd = -value["cgd"] + value["cgdo"]

        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(drain_current > 0, gm / drain_current, 0.0)
            gm_gds = np.where(gds > 0, gm / gds, 0.0)
        for k in range(points):
            rows.append((length, WIDTH, vgs[k], VDS, drain_current[k], gm[k], gds[k],
                         gm_id[k], drain_current[k] / WIDTH, gm_gds[k],
                         cgg[k], cgs[k], cgd[k], abs(value["vth"][k])))
    return rows


def write_table(path, rows, device, corner, command):
    process, temperature = CORNERS[corner]
    with open(path, "w") as out:
        out.write(f"# generated by: {command}\n")
        out.write(f"# {KIT_PREFIX}{device} {process} {temperature:g} C, W={WIDTH:g} um, "
                  f"|VDS|={VDS:g} V, VSB=0, magnitudes, SI units, id_w in A/um\n")
        out.write(",".join(COLUMNS) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.8g}" for value in row) + "\n")


def sweep(device, corner, out_dir, command):
    device = canonical_device(device)
    check_corner(corner)
    run_dir = Path(out_dir) / "run" / f"{device}_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    output = run_dir / "sweep.txt"
    if output.exists():
        output.unlink()
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (run_dir / "sweep.sp").write_text(deck(device, corner, model_library()))

    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run_dir,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise GmidError("ngspice not found") from None
    (run_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GmidError(f"ngspice failed for {device} {corner}, see {run_dir / 'ngspice.log'}")

    rows = parse_sweep(output, device)
    path = Path(out_dir) / f"{device}_{corner}.csv"
    write_table(path, rows, device, corner, command)
    return path


def generate(out_dir, devices, corners, jobs, command):
    jobs = max(1, min(jobs, MAX_JOBS))
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    tasks = [(device, corner) for device in devices for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sweep, device, corner, out_dir, command)
                   for device, corner in tasks]
        paths = [future.result() for future in futures]
    for path in paths:
        Table.read(path)
    return paths


# LOOKUP

class Table:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"table not found: {path}")
        lines = [line.strip() for line in path.read_text().splitlines()]
        lines = [line for line in lines if line and not line.startswith("#")]
        if not lines:
            raise GmidError(f"{path}: empty table")
        header = lines[0].split(",")
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise GmidError(f"{path}: missing columns {', '.join(missing)}")
        values = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split(",")
            if len(fields) != len(header):
                raise GmidError(f"{path}: data row {number} has {len(fields)} fields, "
                                f"expected {len(header)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise GmidError(f"{path}: data row {number} is not numeric") from None
            if not all(math.isfinite(value) for value in row):
                raise GmidError(f"{path}: data row {number} is not finite")
            values.append(row)
        if len(values) < 2:
            raise GmidError(f"{path}: fewer than two data rows")
        array = np.array(values)
        data = {column: array[:, header.index(column)] for column in header}
        return cls(path, data)

    def lengths(self):
        return sorted(set(self.data["l"].tolist()))

    def branch(self, length):
        """Rows of one length from the gm/ID peak upwards in VGS, where gm/ID falls."""
        selected = np.isclose(self.data["l"], length, rtol=1e-6, atol=1e-9)
        if not np.any(selected):
            available = ", ".join(f"{value:g}" for value in self.lengths())
            raise GmidError(f"{self.path}: no length {length:g}, available {available}")
        order = np.argsort(self.data["vgs"][selected])
        rows = {column: values[selected][order] for column, values in self.data.items()}
        gm_id = rows["gm_id"]

        # Deep in weak inversion gm/ID is flat to the printed digits, and the pfet_01v8
        # model has a shallow hump near threshold. Only rows below every earlier gm/ID
        # are kept, so the branch is strictly falling and the lowest VGS wins.
        keep = []
        for index in range(int(np.argmax(gm_id)), len(gm_id)):
            if not keep or gm_id[index] < gm_id[keep[-1]]:
                keep.append(index)
        if len(keep) < 2:
            raise GmidError(f"{self.path}: L={length:g} has no falling gm/ID branch")
        branch = {column: values[keep] for column, values in rows.items()}
        branch["step"] = float(np.median(np.diff(rows["vgs"])))
        return branch

    def lookup(self, length, gm_id, column):
        rows = self.branch(length)
        if column.endswith("_w") and column not in rows and column[:-2] in rows:
            values = rows[column[:-2]] / rows["w"]
        elif column in rows:
            values = rows[column]
        else:
            raise GmidError(f"{self.path}: unknown column {column!r}")

        # np.interp needs rising abscissae, so the falling branch is reversed.
        axis = rows["gm_id"][::-1]
        values = values[::-1]
        if not axis[0] <= gm_id <= axis[-1]:
            raise GmidError(f"{self.path}: gm/ID {gm_id:g} outside {axis[0]:.3g} to "
                            f"{axis[-1]:.3g} at L={length:g}")

        # Rows dropped from a hump leave a gap that would be bridged by a straight line.
        upper = min(int(np.searchsorted(axis, gm_id)), len(axis) - 1)
        lower = max(upper - 1, 0)
        vgs = rows["vgs"][::-1]
        if abs(vgs[lower] - vgs[upper]) > 1.5 * rows["step"]:
            raise GmidError(f"{self.path}: gm/ID {gm_id:g} falls in a hump between "
                            f"VGS {vgs[upper]:.3f} and {vgs[lower]:.3f} V at L={length:g}")
        if column in LOG_COLUMNS and np.all(values > 0):
            return float(np.exp(np.interp(gm_id, axis, np.log(values))))
        return float(np.interp(gm_id, axis, values))


def lookup(device, length, corner, gm_id, column, directory=None):
    """Interpolated value of column at gm_id for one device, length and corner."""
    device = canonical_device(device)
    check_corner(corner)
    if not any(math.isclose(length, value) for value in DEVICES[device][1]):
        available = ", ".join(f"{value:g}" for value in DEVICES[device][1])
        raise GmidError(f"no length {length:g} for {device}, available {available}")
    return Table.read(table_path(device, corner, directory)).lookup(length, gm_id, column)


# COMMAND LINE

SIZING_POINTS = (5, 8, 10, 12, 15, 18, 20, 22)


def print_table(device, length, corner, directory, points=SIZING_POINTS):
    table = Table.read(table_path(device, corner, directory))
    table.branch(length)
    gate = "vgs" if DEVICES[canonical_device(device)][0] == "n" else "vsg"
    print(f"{canonical_device(device)} L={length:g} {corner}")
    print(f"{'gm/ID':>6} {gate + ' V':>8} {'ID/W uA/um':>11} {'gm/gds':>8} "
          f"{'cgg/W fF/um':>12} {'fT GHz':>8}")
    for point in points:
        try:
            vgs = table.lookup(length, point, "vgs")
            id_w = table.lookup(length, point, "id_w")
            gm_gds = table.lookup(length, point, "gm_gds")
            cgg_w = table.lookup(length, point, "cgg_w")
        except GmidError as error:
            reason = "outside table" if "outside" in str(error) else "in a hump"
            print(f"{point:>6g} {reason:>8}")
            continue
        transit = point * id_w / cgg_w / (2 * math.pi)
        print(f"{point:>6g} {vgs:>8.3f} {id_w * 1e6:>11.4g} {gm_gds:>8.1f} "
              f"{cgg_w * 1e15:>12.3f} {transit / 1e9:>8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 core devices")
    commands = parser.add_subparsers(dest="command", required=True)

    make = commands.add_parser("generate", help="sweep the devices in ngspice")
    make.add_argument("--out", default=str(DEFAULT_DIR))
    make.add_argument("--jobs", type=int, default=MAX_JOBS)
    make.add_argument("--device", action="append", choices=list(DEVICES))
    make.add_argument("--corner", action="append", choices=list(CORNERS))

    show = commands.add_parser("table", help="print a sizing table")
    show.add_argument("device")
    show.add_argument("length", type=float)
    show.add_argument("corner")
    show.add_argument("--dir", default=None)

    args = parser.parse_args(argv)
    try:
        if args.command == "generate":
            command = "python3 " + " ".join(sys.argv)
            paths = generate(args.out, args.device or list(DEVICES),
                             args.corner or list(CORNERS), args.jobs, command)
            for path in paths:
                print(path)
        else:
            print_table(args.device, args.length, args.corner, args.dir)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
