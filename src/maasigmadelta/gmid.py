"""gm/ID characterisation of the kit's sg13_lv devices through ngspice."""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys

CORNERS = {
    "typical": ("tt", 1.2, 27),
    "slow": ("ss", 1.08, -40),
    "fast": ("ff", 1.32, 85),
    "fast_low": ("ff", 1.08, 85),
}
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH_UM = 5.0
VDS_LOW = 0.2  # a stacked device at the edge of the output swing
VGS_STEP = 0.01
VGS_START = 0.05
COLUMNS = ("l_um", "vds", "vgs", "id", "gm", "gds", "cgg", "vdsat", "gm_id", "id_wl", "gm_gds", "ft")
OPERATING = ("ids", "gm", "gds", "cgg", "vdss")
DIFFUSION_UM = 0.34
JUNCTIONS = (f"as={WIDTH_UM * DIFFUSION_UM:g}p ad={WIDTH_UM * DIFFUSION_UM:g}p "
             f"ps={2 * (WIDTH_UM + DIFFUSION_UM):g}u pd={2 * (WIDTH_UM + DIFFUSION_UM):g}u")
FT_SHARE = 0.1  # the input pair may add this share of CL through its own gate


class GmidError(Exception):
    pass


def drain_voltages(vdd):
    return (round(vdd / 2, 3), VDS_LOW)


def deck(corner):
    """One deck a corner: every length of both devices on shared gate and drain sources."""
    process, vdd, temp = CORNERS[corner]
    lines = [f"gm/ID sweep at {corner}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", ""]
    for device in DEVICES:
        lines += [f"v{device}g g{device} 0 0", f"v{device}d d{device} 0 0"]
        for index, length in enumerate(LENGTHS_UM):
            lines.append(f"x{device}{index} d{device} g{device} 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1 {JUNCTIONS}")
        lines.append("")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for device in DEVICES:
        sign = 1 if device == "nmos" else -1
        vectors = " ".join(f"@n.x{device}{index}.nsg13_lv_{device}[{name}]" for index in range(len(LENGTHS_UM)) for name in OPERATING)
        lines.append(f"save {vectors}")
        for step, vds in enumerate(drain_voltages(vdd)):
            lines.append(f"alter v{device}d dc = {sign * vds:g}")
            lines.append(f"dc v{device}g {sign * VGS_START:g} {sign * vdd:g} {sign * VGS_STEP:g}")
            lines.append(f"wrdata {device}{step}.dat {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    with open(path) as handle:
        handle.readline()
        return [[float(word) for word in line.split()] for line in handle if line.strip()]


def table(rows, vds):
    """Rows of (l_um, vds, vgs, ...) from one device's wrdata columns at one drain voltage."""
    out = []
    for row in rows:
        vgs = abs(row[0])
        for index, length in enumerate(LENGTHS_UM):
            ids, gm, gds, cgg, vdss = (abs(value) for value in row[1 + index * len(OPERATING):1 + (index + 1) * len(OPERATING)])
            if ids <= 0 or gds <= 0 or cgg <= 0:
                raise GmidError(f"ngspice gave a zero current, gds or cgg at L={length} um, VGS={vgs:.3f} V")
            out.append({
                "l_um": length, "vds": vds, "vgs": vgs, "id": ids, "gm": gm, "gds": gds, "cgg": cgg, "vdsat": vdss,
                "gm_id": gm / ids, "id_wl": ids / (WIDTH_UM / length), "gm_gds": gm / gds,
                "ft": gm / (2 * math.pi * cgg),
            })
    return out


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])


def sweep(corner, work):
    """Run one corner's deck and return {device: rows}."""
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gmid.sp").write_text(deck(corner))
    init = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(init, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "gmid.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or any(word in done.stdout for word in ("Error", "error:")):
        raise GmidError(f"ngspice failed at {corner}, see {folder / 'gmid.log'}")
    process, vdd, temp = CORNERS[corner]
    tables = {}
    for device in DEVICES:
        rows = []
        for step, vds in enumerate(drain_voltages(vdd)):
            rows += table(read_wrdata(folder / f"{device}{step}.dat"), vds)
        rows.sort(key=lambda entry: (entry["l_um"], -entry["vds"], entry["vgs"]))
        tables[device] = rows
    return tables


def gbw_window(tables, cl):
    """GBW reachable by the NMOS input pair against its current, from the weakest to the strongest inversion swept."""
    rows = []
    for corner, devices in tables.items():
        for length in LENGTHS_UM:
            curve = [row for row in devices["nmos"] if row["l_um"] == length and row["vds"] > VDS_LOW]
            gm_id_low = min(row["gm_id"] for row in curve)
            gm_id_high = max(row["gm_id"] for row in curve)
            design = min(curve, key=lambda row: abs(row["gm_id"] - 16))
            for current in (10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6):
                rows.append([corner, f"{length:g}", f"{current:g}",
                             f"{gm_id_low * current / (2 * math.pi * cl):.4g}",
                             f"{gm_id_high * current / (2 * math.pi * cl):.4g}",
                             f"{FT_SHARE * design['ft']:.4g}"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep sg13_lv_nmos and sg13_lv_pmos at each corner into gm/ID tables.")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--cl", default="1e-12", help="load for the GBW window, in F")
    args = parser.parse_args(argv)
    try:
        cl = float(args.cl)
        if not cl > 0:
            raise ValueError
    except ValueError:
        print(f"gmid: CL must be a positive number of farads, not {args.cl!r}", file=sys.stderr)
        return 2
    if "PDK_ROOT" not in os.environ:
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 2
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # two ngspice runs at a time, one thread each
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            runs = {corner: pool.submit(sweep, corner, out / "work") for corner in CORNERS}
            tables = {corner: run.result() for corner, run in runs.items()}
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    for corner, devices in tables.items():
        for device, rows in devices.items():
            write_csv(out / f"{corner}_{device}.csv", rows)
    with open(out / "gbw_window.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "l_um", "id", "gbw_min", "gbw_max", "gbw_ft_limit"])
        writer.writerows(gbw_window(tables, cl))
    print(f"gmid: wrote {len(CORNERS) * len(DEVICES)} tables and gbw_window.csv to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
