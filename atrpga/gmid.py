"""gm/ID tables from ngspice sweeps of the kit's 1.8 V devices."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
}

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", 0),
    "ss_hot": ("ss", 70),
    "ff_cold": ("ff", 0),
    "ff_hot": ("ff", 70),
}

VDS_POINTS = [0.1, 0.2, 0.3, 0.6]
VGS_STEP = 0.01
VGS_MAX = 1.2
WIDTH_UM = 5.0

COLUMNS = ["device", "corner", "l_um", "vds", "vgs", "id_per_um", "gm_id",
           "gm_gds", "ft_hz", "vdsat", "vth", "cgg_per_um"]

LIBRARY = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"


def sweep_deck(device, corner, lengths, data_file):
    """DC sweeps of VGS at every VDS point, one instance per length on shared nodes."""
    polarity, _ = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("gmid: PDK_ROOT is not set; the kit's models are read from it")
    width = WIDTH_UM
    junction = (f"ad={0.29 * width:.4f} as={0.29 * width:.4f} "
                f"pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}")
    lines = [
        f"gm/ID sweep {device} {corner}",
        f'.lib "{LIBRARY.format(pdk=pdk)}" {process}',
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"xdut{index} d g 0 0 sky130_fd_pr__{device} w={width} l={length} nf=1 {junction}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    saves = []
    for index in range(len(lengths)):
        instance = f"@m.xdut{index}.msky130_fd_pr__{device}"
        saves.append(" ".join(f"{instance}[{name}]" for name in ("id", "gm", "gds", "cgg", "vdsat", "vth")))
    lines.append("save " + " ".join(saves))
    for vds_index, vds in enumerate(VDS_POINTS):
        lines += [f"alter vd dc = {sign * vds}", f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}"]
        for index in range(len(lengths)):
            lines.append(f"wrdata {data_file}.{vds_index}.{index} {saves[index]}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """Rows of floats from an ngspice wrdata file with vector names."""
    rows = []
    with open(path) as handle:
        header = handle.readline()
        if not header.strip():
            raise ValueError(f"{path}: empty sweep file")
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(value) for value in fields])
    if not rows:
        raise ValueError(f"{path}: no sweep points")
    return rows


def table_rows(device, corner, length, sweeps):
    """Turn raw sweeps into table rows with magnitudes for pMOS."""
    rows = []
    for vds, sweep in zip(VDS_POINTS, sweeps):
        for vgs, drain, gm, gds, cgg, vdsat, vth in sweep:
            drain = abs(drain)
            if drain < 1e-12 or gm <= 0:
                continue
            rows.append({
                "device": device, "corner": corner, "l_um": length, "vds": vds,
                "vgs": round(abs(vgs), 4),
                "id_per_um": drain / WIDTH_UM,
                "gm_id": gm / drain,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "ft_hz": gm / (2 * math.pi * abs(cgg)) if cgg else float("nan"),
                "vdsat": abs(vdsat),
                "vth": abs(vth),
                "cgg_per_um": abs(cgg) / WIDTH_UM,
            })
    return rows


def build(device, corner, out_dir):
    """Sweep one device at one corner and write its CSV table."""
    _, lengths = DEVICES[device]
    rows = []
    with tempfile.TemporaryDirectory(prefix=f"gmid_{device}_{corner}_") as work:
        data = os.path.join(work, "sweep")
        deck = os.path.join(work, "sweep.sp")
        Path(deck).write_text(sweep_deck(device, corner, lengths, data))
        # run in the kit's own compatibility mode, as every bench does
        Path(work, ".spiceinit").write_text("set ngbehavior=hsa\n")
        print(f"sweeping {device} at {corner}, {len(lengths)} lengths", flush=True)
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}")
        for index, length in enumerate(lengths):
            sweeps = [read_sweep(f"{data}.{vds_index}.{index}") for vds_index in range(len(VDS_POINTS))]
            rows += table_rows(device, corner, length, sweeps)
    out = Path(out_dir) / f"{device}_{corner}.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {out} ({len(rows)} points)", flush=True)
    return out


def load(device, corner="tt", table_dir="build/gmid"):
    path = Path(table_dir) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no table; run 'python3 -m atrpga.gmid build'")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        for key in COLUMNS[2:]:
            row[key] = float(row[key])
    return rows


def interpolate(points, key, target, fields):
    """Linear interpolation along one monotonic stretch of a curve."""
    for first, second in zip(points, points[1:]):
        low, high = first[key], second[key]
        if (low - target) * (high - target) <= 0 and low != high:
            weight = (target - low) / (high - low)
            return {name: first[name] + weight * (second[name] - first[name]) for name in fields}
    return None


def point(device, length, gm_id, vds=0.3, corner="tt", table_dir="build/gmid"):
    """Table values at a gm/ID, for the nearest tabulated L and VDS."""
    rows = load(device, corner, table_dir)
    lengths = sorted({row["l_um"] for row in rows})
    chosen_length = min(lengths, key=lambda value: abs(value - length))
    chosen_vds = min(VDS_POINTS, key=lambda value: abs(value - vds))
    curve = [row for row in rows if row["l_um"] == chosen_length and row["vds"] == chosen_vds]
    curve.sort(key=lambda row: row["vgs"])
    fields = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vdsat", "vth", "cgg_per_um"]
    # gm/ID falls with VGS above weak inversion, so search from the top down
    strong = [row for row in curve if row["vgs"] >= curve[max(range(len(curve)), key=lambda i: curve[i]["gm_id"])]["vgs"]]
    found = interpolate(strong, "gm_id", gm_id, fields)
    if found is None:
        raise ValueError(f"gm/ID {gm_id} is outside the {device} table at L={chosen_length}, VDS={chosen_vds}")
    found.update({"device": device, "corner": corner, "l_um": chosen_length, "vds": chosen_vds})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atrpga.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="sweep the devices and write the tables")
    make.add_argument("--corner", action="append", choices=sorted(CORNERS))
    make.add_argument("--device", action="append", choices=sorted(DEVICES))
    make.add_argument("--out", default="build/gmid")
    ask = commands.add_parser("point", help="print one table point")
    ask.add_argument("device", choices=sorted(DEVICES))
    ask.add_argument("--l", type=float, required=True)
    ask.add_argument("--gmid", type=float, required=True)
    ask.add_argument("--vds", type=float, default=0.3)
    ask.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ask.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)

    if args.command == "build":
        for corner in args.corner or ["tt"]:
            for device in args.device or sorted(DEVICES):
                build(device, corner, args.out)
        return 0

    found = point(args.device, args.l, args.gmid, args.vds, args.corner, args.tables)
    print(f"{found['device']} {found['corner']} L={found['l_um']} VDS={found['vds']}: "
          f"gm/ID {found['gm_id']:.2f} VGS {found['vgs']:.3f} V  ID/W {found['id_per_um'] * 1e6:.3g} uA/um  "
          f"gm/gds {found['gm_gds']:.1f}  fT {found['ft_hz'] / 1e9:.3g} GHz  VDSAT {found['vdsat']:.3f} V  "
          f"VTH {found['vth']:.3f} V  Cgg/W {found['cgg_per_um'] * 1e15:.3g} fF/um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
