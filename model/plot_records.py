"""Plots of the model records."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def plot_map(rows, output):
    corners = []
    for row in rows:
        if row["corner"] not in corners:
            corners.append(row["corner"])
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, corners):
        points = [r for r in rows if r["corner"] == corner and r["level_dbm"] != "none"]
        delays = sorted({float(r["delay_ns"]) for r in points})
        levels = sorted({float(r["level_dbm"]) for r in points})
        grid = [[0.0] * len(delays) for _ in levels]
        for r in points:
            grid[levels.index(float(r["level_dbm"]))][delays.index(float(r["delay_ns"]))] = float(r["margin_mv"])
        step_x = delays[1] - delays[0]
        step_y = levels[1] - levels[0]
        image = axis.imshow(grid, origin="lower", aspect="auto", cmap="RdYlGn", vmin=-400, vmax=400,
                            extent=(delays[0] - step_x / 2, delays[-1] + step_x / 2,
                                    levels[0] - step_y / 2, levels[-1] + step_y / 2))
        misses = [r for r in points if r["det"] == "0"]
        axis.plot([float(r["delay_ns"]) for r in misses], [float(r["level_dbm"]) for r in misses],
                  "kx", markersize=4)
        axis.set_title(corner)
    for axis in axes[1]:
        axis.set_xlabel("echo delay (ns)")
    for axis in axes[:, 0]:
        axis.set_ylabel("level (dBm)")
    figure.colorbar(image, ax=axes, label="AMP_OUT - VTH (mV); x: no DET")
    figure.suptitle("Detection map of the real-number model, not of the transistors\n"
                    "noise-free decisions with the model bench's parameters at each corner (make model-map)",
                    fontsize=9)
    figure.savefig(output, dpi=80)


def plot_yield(rows, output):
    passing = [r for r in rows if r["pass"] == "1"]
    failing = [r for r in rows if r["pass"] != "1"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.5))
    left.hist([[float(r["level_v"]) for r in passing], [float(r["level_v"]) for r in failing]],
              bins=30, stacked=True, label=["pass", "fail"], color=["tab:green", "tab:red"])
    left.set_xlabel("no-echo AMP_OUT at the latch instant (V)")
    left.set_ylabel("parts")
    left.legend()
    for group, colour, label in ((passing, "tab:green", "pass"), (failing, "tab:red", "fail")):
        right.plot([float(r["offset_ua"]) for r in group], [float(r["comparator_mv"]) for r in group],
                   ".", color=colour, label=label)
    right.set_xlabel("offset current (uA)")
    right.set_ylabel("comparator offset (mV)")
    right.legend()
    figure.suptitle("Yield of 200 parts, real-number model (not transistors), drawn from the 8 mismatch "
                    "samples at tt; make model-yield", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("map", "yield"):
        sys.exit("usage: plot_records.py map|yield CSV PNG")
    rows = read_rows(sys.argv[2])
    if not rows:
        sys.exit(f"no rows in {sys.argv[2]}")
    if sys.argv[1] == "map":
        plot_map(rows, sys.argv[3])
    else:
        plot_yield(rows, sys.argv[3])


if __name__ == "__main__":
    main()
