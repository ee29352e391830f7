#!/usr/bin/env python3
"""Write gm/ID sizing tables of the sky130 1.8 V core devices to build/tables/."""
import argparse
import os
import subprocess
import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
RUN = os.path.join("build", "tables")
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1.0, 2.0)
WIDTH = 5.0
VDS = 0.9
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz",
           "cgg_ff_per_um", "delay_ps")


def deck(device, corner, temp):
    # pfet runs with source and bulk at 0 and negative gate and drain
    sign = -1 if device.startswith("p") else 1
    lines = [f"* {device} gm/id sweep", f".lib {LIB} {corner}", f".temp {temp}",
             f"vg g 0 0", f"vd d 0 {sign * VDS}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        junction = f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}"
        lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 {junction}")
        inner = f"@m.x{index}.msky130_fd_pr__{device}"
        saves += [f"{inner}[{name}]" for name in ("id", "gm", "gds", "cgg")]
    sweep = f"dc vg 0 {sign * 1.8} {sign * 0.01}"
    lines += [".control", "save " + " ".join(saves), sweep,
              "set wr_singlescale", f"wrdata {device}.raw.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, corner, temp):
    with open(os.path.join(RUN, f"{device}.sp"), "w") as handle:
        handle.write(deck(device, corner, temp))
    subprocess.run(["ngspice", "-b", f"{device}.sp", "-o", f"{device}.log"],
                   cwd=RUN, check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(os.path.join(RUN, f"{device}.raw.txt"))
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS):
        drain, gm, gds, cgg = (np.abs(data[:, 1 + 4 * index + k]) for k in range(4))
        gm = np.maximum(gm, 1e-15)
        rows.append(np.column_stack([
            np.full_like(vgs, length), vgs, drain / WIDTH * 1e6,
            gm / np.maximum(drain, 1e-15), gm / np.maximum(gds, 1e-15),
            gm / (2 * np.pi * cgg) / 1e9, cgg / WIDTH * 1e15, cgg / gm * 1e12]))
    return np.vstack(rows)


def summary(device, table):
    print(f"{device}: Vds = {VDS} V, W = {WIDTH} um")
    print("   l_um  gm/id   vgs  id/um[uA]  gm/gds  ft[GHz]  cgg[fF/um]  delay[ps]")
    for length in LENGTHS:
        rows = table[table[:, 0] == length]
        # walk down from the top of the sweep to the nearest gm/id peak, because
        # short pfets show a leakage hump below threshold
        start = len(rows) - 1
        while start > 0 and rows[start - 1, 3] > rows[start, 3]:
            start -= 1
        rows = rows[start:]
        for target in (8, 12, 16):
            if not rows[-1, 3] <= target <= rows[0, 3]:
                continue
            values = [np.interp(target, rows[::-1, 3], rows[::-1, k]) for k in (1, 2, 4, 5, 6, 7)]
            print("  {:5.2f}  {:5.1f}  {:5.3f}  {:8.2f}  {:6.1f}  {:7.2f}  {:9.3f}  {:9.2f}".format(
                length, target, *values))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()

    os.makedirs(RUN, exist_ok=True)
    with open(os.path.join(RUN, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    suffix = "" if (args.corner, args.temp) == ("tt", 27.0) else f"_{args.corner}_{args.temp:g}c"

    for device in DEVICES:
        table = simulate(device, args.corner, args.temp)
        path = os.path.join(RUN, f"{device}{suffix}.csv")
        np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.5g")
        summary(device, table)


if __name__ == "__main__":
    main()
