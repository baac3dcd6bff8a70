#!/usr/bin/env python3
# Datasheet plots

import argparse
import math
import os
import re
import subprocess
import sys

CONFIG = "doc/plots/plots.toml"
CORNER = "tt"
WIDTH_INCHES = 8.0
DPI = 100

# Limits drawn on the plots, from the specification
WAKE_LIMIT_NS = 1.0
S11_LIMIT_DB = -6.0
ENERGY_LIMIT_PJ = 230.0

# Simulated with the drawn core, as the receiver's sign-off simulates it
SOURCE = "extracted rx_core, schematic amp5t, strongarm and bias_gen"

# ngspice lines that void a run
VOIDING = (
    re.compile(r"^Error"),
    re.compile(r"failed!$"),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
)

FIGURE_LINE = re.compile(r"^([A-Za-z]\w*) = (\S+)$")


class PlotError(Exception):
    pass


def run_folder(build, bench):
    return os.path.join(build, "signoff", f"plots.sim.{bench}", "spec", bench, CORNER)


def run_command(bench):
    return f"signoff sim {CONFIG} {bench} --corner {CORNER}"


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing file {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def check_log(text, name):
    for line in text.splitlines():
        line = line.strip()
        for pattern in VOIDING:
            if pattern.search(line):
                raise PlotError(f"{name}: the run failed ({line})")


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: not a finite number: {text}")
    return value


def read_figures(text, names, where):
    """Return the value of each "NAME = VALUE" line asked for; each must appear once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise PlotError(f"{where}: no figure {name}")
        if len(set(found[name])) > 1:
            raise PlotError(f"{where}: figure {name} printed with different values {found[name]}")
        values[name] = to_number(found[name][0], f"{where}: figure {name}")
    return values


def read_table(path, columns, least_rows=10):
    """Read an ngspice wrdata file whose header names exactly these columns."""
    lines = read_text(path).splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    if header != list(columns):
        raise PlotError(f"{path}: columns {header}, expected {list(columns)}")
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            table[name].append(to_number(field, f"{path}:{number}"))
    if len(table[columns[0]]) < least_rows:
        raise PlotError(f"{path}: {len(table[columns[0]])} rows, expected at least {least_rows}")
    return table


def load_run(build, bench, figures):
    folder = run_folder(build, bench)
    log = read_text(os.path.join(folder, "run.log"))
    check_log(log, bench)
    return folder, read_figures(log, figures, bench)


def tree_name(root):
    """Commit of the tree the plots are drawn in, and whether it has changes."""
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", root, "status", "--porcelain"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "tree of no known commit"
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def new_figure(rows, height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_INCHES, height), dpi=DPI,
                                   squeeze=False, constrained_layout=True)
    return figure, [row[0] for row in axes]


def finish(figure, bench, tree, path):
    import matplotlib.pyplot as pyplot
    figure.text(0.01, 0.005, f"{run_command(bench)}, {tree}", fontsize=7, color="0.35",
                ha="left", va="bottom")
    figure.get_layout_engine().set(h_pad=0.12)
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    squeeze_png(path)
    print(f"plots: wrote {path}")


def squeeze_png(path):
    """Store the picture with a palette, which keeps it to tens of kB."""
    from PIL import Image
    with Image.open(path) as image:
        paletted = image.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    paletted.save(path, optimize=True)


# LNA gain
def plot_lna_gain(build, tree, path):
    bench = "lna_gain"
    names = ["trim_code"] + [f"peak_ghz_code{code}" for code in range(4)]
    folder, figures = load_run(build, bench, names)
    best = int(figures["trim_code"])
    if best not in range(4):
        raise PlotError(f"{bench}: trim code {best} out of range")
    figure, (gain_axes, match_axes) = new_figure(2, 5.6)
    for code in range(4):
        table = read_table(os.path.join(folder, f"gain_code{code}.dat"),
                           ["frequency", "gain_db", "s11_db"])
        frequency = [value / 1e9 for value in table["frequency"]]
        label = f"code {code}, peak {figures[f'peak_ghz_code{code}']:.2f} GHz"
        width = 2.0 if code == best else 1.0
        if code == best:
            label += " (best at 4 GHz)"
            match_axes.plot(frequency, table["s11_db"], color="C0", linewidth=2.0,
                            label=f"S11 at code {code}")
        gain_axes.plot(frequency, table["gain_db"], linewidth=width, label=label)
    for marker in (2.4, 4.0, 5.5):
        for axes in (gain_axes, match_axes):
            axes.axvline(marker, color="0.6", linestyle=":", linewidth=1)
    match_axes.axhline(S11_LIMIT_DB, color="C3", linestyle="--", linewidth=1, label="limit -6 dB")
    gain_axes.set_title(f"LNA gain, matched input to differential tank, tt ({SOURCE})", fontsize=9)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.legend(fontsize=8, loc="lower center")
    match_axes.set_ylabel("S11 (dB)")
    match_axes.set_xlabel("frequency (GHz); dotted lines at 2.4, 4 and 5.5 GHz")
    match_axes.legend(fontsize=8, loc="lower left")
    for axes in (gain_axes, match_axes):
        axes.set_xlim(1, 7)
        axes.grid(True, linewidth=0.3)
    finish(figure, bench, tree, path)


# Wake-up envelope
PHASES = (0, 90, 180, 270)


def plot_wake(build, tree, path):
    bench = "wake_envelope"
    names = ["trim_code", "settle_ns"] + [f"settle_ns_{phase}" for phase in PHASES]
    folder, figures = load_run(build, bench, names)
    worst = max(PHASES, key=lambda phase: figures[f"settle_ns_{phase}"])
    settle = figures[f"settle_ns_{worst}"]
    if settle != figures["settle_ns"]:
        raise PlotError(f"{bench}: settle_ns {figures['settle_ns']} is not the worst phase's {settle}")
    tank = read_table(os.path.join(folder, f"tank_{worst}.dat"),
                      ["time", "since_edge_ns", "vd", "v(en_lna)"])
    envelope = read_table(os.path.join(folder, f"envelope_{worst}.dat"),
                          ["time_ns", "envelope", "band_low", "band_high"])
    figure, (axes,) = new_figure(1, 4.5)
    axes.plot(tank["since_edge_ns"], [1e3 * value for value in tank["vd"]], color="0.7",
              linewidth=0.6, label="TANK_P - TANK_N")
    axes.plot(envelope["time_ns"], [1e3 * value for value in envelope["envelope"]], color="C0",
              linewidth=1.8, label="envelope")
    axes.fill_between(envelope["time_ns"], [1e3 * value for value in envelope["band_low"]],
                      [1e3 * value for value in envelope["band_high"]], color="C2", alpha=0.25,
                      label="1 dB band around the envelope at 5 ns")
    axes.axvline(settle, color="C0", linestyle="--", linewidth=1,
                 label=f"last exit from the band, {settle:.2f} ns")
    axes.axvline(WAKE_LIMIT_NS, color="C3", linestyle="--", linewidth=1, label="limit 1.0 ns")
    axes.set_xlim(-0.5, 5.0)
    axes.set_xlabel("time from EN_LNA's edge (ns)")
    axes.set_ylabel("differential tank voltage (mV)")
    axes.set_title(f"LNA wake-up, -40 dBm 4 GHz tone, carrier phase {worst} deg (the slowest of "
                   f"four), trim code {int(figures['trim_code'])}, tt\n{SOURCE}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(True, linewidth=0.3)
    finish(figure, bench, tree, path)


# Correlator integral
FRAME_PERIOD_NS = 50.0
FIRST_TRANSMIT_NS = 5.0
FRAMES = ((1, "echo at 3 ns"), (2, "echo at 5 ns"), (3, "echo at 7 ns"), (4, "no echo"))
LATCH_NS = 11.0


def frame_slice(table, frame, columns, start_ns=-1.0, stop_ns=14.0):
    transmit = FIRST_TRANSMIT_NS + frame * FRAME_PERIOD_NS
    picked = {name: [] for name in ["since_ns"] + list(columns)}
    for index, time in enumerate(table["time"]):
        since = time * 1e9 - transmit
        if start_ns <= since <= stop_ns:
            picked["since_ns"].append(since)
            for name in columns:
                picked[name].append(table[name][index])
    if len(picked["since_ns"]) < 10:
        raise PlotError(f"frame {frame}: too few samples between {start_ns} and {stop_ns} ns")
    return picked


def plot_corr(build, tree, path):
    bench = "corr_integral"
    names = ["trim_code", "vth_v"] + [f"integral_{name}_mv" for name in ("3ns", "5ns", "7ns", "none")]
    folder, figures = load_run(build, bench, names)
    columns = ["time", "corr_diff", "v(xrx.xafe.amp_out)", "v(vth)", "v(xrx.comp)"]
    table = read_table(os.path.join(folder, "frames.dat"), columns, least_rows=100)
    figure, (integral_axes, decision_axes) = new_figure(2, 6.0)
    keys = ("3ns", "5ns", "7ns", "none")
    for (frame, label), key, colour in zip(FRAMES, keys, ("C0", "C1", "C2", "0.3")):
        picked = frame_slice(table, frame, columns[1:])
        integral = figures[f"integral_{key}_mv"]
        integral_axes.plot(picked["since_ns"], [1e3 * value for value in picked["corr_diff"]],
                           color=colour, label=f"{label}: {integral:+.1f} mV from 3 to 9 ns")
        decision_axes.plot(picked["since_ns"], picked["v(xrx.xafe.amp_out)"], color=colour,
                           label=f"AMP_OUT, {label}")
    vth = frame_slice(table, 4, ["v(vth)"])
    decision_axes.plot(vth["since_ns"], vth["v(vth)"], color="C3", linestyle="--",
                       label=f"VTH, no-echo level + 0.2 V ({figures['vth_v']:.3f} V at 11 ns)")
    for axes in (integral_axes, decision_axes):
        axes.axvspan(3.0, 9.0, color="C2", alpha=0.08)
        axes.axvline(LATCH_NS, color="0.4", linestyle=":", linewidth=1)
        axes.set_xlim(-1.0, 14.0)
        axes.grid(True, linewidth=0.3)
    integral_axes.set_title(f"Correlator integral, -40 dBm echoes, no noise, tt "
                            f"(trim code {int(figures['trim_code'])})\n{SOURCE}", fontsize=9)
    integral_axes.set_ylabel("CORR_P - CORR_N (mV)")
    integral_axes.legend(fontsize=7, loc="upper left")
    decision_axes.set_ylabel("volts")
    decision_axes.set_xlabel("time from transmit (ns); shaded: INT high; dotted: latch instant, 11 ns")
    decision_axes.legend(fontsize=7, loc="upper left", ncol=2)
    finish(figure, bench, tree, path)


# Energy per pulse
BLOCKS = (
    ("lna", "LNA (tank coil current)"),
    ("core", "correlator (rx_core supply pin,\nLNA cascode drivers included)"),
    ("amp", "amp5t"),
    ("comparator", "StrongARM comparator"),
    ("bias", "bias_gen (all reference\ncurrents included)"),
)

# The blocks' supplies must account for the whole supply current.
UNASSIGNED_LIMIT_PJ = 0.5


def plot_energy(build, tree, path):
    bench = "energy_split"
    names = ["trim_code", "pj_per_pulse", "idle_pj", "idle_ua", "unassigned_pj"]
    for block, _ in BLOCKS:
        names += [f"{block}_active_pj", f"{block}_idle_pj", f"{block}_idle_ua"]
    _, figures = load_run(build, bench, names)
    if abs(figures["unassigned_pj"]) > UNASSIGNED_LIMIT_PJ:
        raise PlotError(f"{bench}: {figures['unassigned_pj']:.2f} pJ of the supply's energy is in no block")
    figure, (axes,) = new_figure(1, 4.6)
    labels = [label for _, label in reversed(BLOCKS)]
    active = [figures[f"{block}_active_pj"] for block, _ in reversed(BLOCKS)]
    idle = [figures[f"{block}_idle_pj"] for block, _ in reversed(BLOCKS)]
    currents = [figures[f"{block}_idle_ua"] for block, _ in reversed(BLOCKS)]
    positions = range(len(labels))
    axes.barh(positions, active, color="C0", label="in the frame, above the idle current")
    axes.barh(positions, idle, left=active, color="C1", label="idle current over the 1 us period")
    for position, first, second, current in zip(positions, active, idle, currents):
        axes.text(first + second + 2, position,
                  f"{first + second:.1f} pJ ({first:.1f} + {second:.1f}), idle {current:.2f} uA",
                  va="center", fontsize=7)
    axes.set_yticks(list(positions))
    axes.set_yticklabels(labels, fontsize=8)
    axes.set_xlim(0, 1.6 * max(a + b for a, b in zip(active, idle)))
    axes.set_xlabel("energy per pulse at 1 MHz PRF (pJ)")
    axes.set_title(f"Energy per pulse by block at tt, -40 dBm echo at 5 ns: "
                   f"{figures['pj_per_pulse']:.1f} pJ (limit {ENERGY_LIMIT_PJ:.0f} pJ),\n"
                   f"of which {figures['idle_pj']:.1f} pJ is the idle current of {figures['idle_ua']:.1f} uA\n"
                   f"{SOURCE}", fontsize=9)
    axes.legend(fontsize=8, loc="center right")
    axes.grid(True, axis="x", linewidth=0.3)
    finish(figure, bench, tree, path)


PLOTS = {
    "lna_gain": (plot_lna_gain, "doc/lna_gain.png"),
    "wake_envelope": (plot_wake, "doc/wake_envelope.png"),
    "corr_integral": (plot_corr, "doc/corr_integral.png"),
    "energy_split": (plot_energy, "doc/energy_split.png"),
}


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the plot benches' runs.")
    parser.add_argument("benches", nargs="*", help=f"benches to plot (default: all of {', '.join(PLOTS)})")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--build", default=None, help="build folder (default: ROOT/build)")
    parser.add_argument("--out", default=None, help="folder for the pictures (default: ROOT/doc)")
    options = parser.parse_args(arguments)
    build = options.build or os.path.join(options.root, "build")
    tree = tree_name(options.root)
    failed = 0
    for bench in options.benches or PLOTS:
        if bench not in PLOTS:
            print(f"plots: unknown bench {bench}", file=sys.stderr)
            return 2
        draw, picture = PLOTS[bench]
        if options.out:
            picture = os.path.join(options.out, os.path.basename(picture))
        else:
            picture = os.path.join(options.root, picture)
        print(f"plots: {bench} from {run_folder(build, bench)}")
        try:
            draw(build, tree, picture)
        except PlotError as error:
            print(f"plots: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
