#!/usr/bin/env python3
# Tests of the datasheet plots

import os
import sys
import tempfile
import unittest

# keep the source folder free of bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plots  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def read(path):
    with open(path) as handle:
        return handle.read()


def table_text(columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def picture_width(path):
    from PIL import Image
    with Image.open(path) as image:
        return image.size[0]


def subcircuit_lines(path, name):
    """Element lines of one subcircuit, lowercased, comments and blank lines dropped."""
    lines = []
    inside = False
    for line in read(path).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(" ".join(words).lower())
    raise AssertionError(f"no subcircuit {name} in {path}")


class SplitCopy(unittest.TestCase):

    def test_split_copy_matches_the_macro(self):
        root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
        original = subcircuit_lines(os.path.join(root, "spice", "moipul_afe.spice"), "moipul_afe")
        copy = subcircuit_lines(os.path.join(root, "doc", "plots", "afe_split.spice"), "moipul_afe_split")

        # join the split supplies again and drop the sense sources
        joined = []
        for line in copy:
            if line.startswith("vsense_"):
                continue
            for supply in ("vdd_lna", "vdd_core", "vdd_amp", "vdd_comparator", "vdd_bias"):
                line = line.replace(f" {supply} ", " vdd ")
            joined.append(line)
        self.assertEqual(sorted(joined), sorted(original))


class FigureLines(unittest.TestCase):

    def test_values_are_read(self):
        text = "g4 = 3.0e+01\nsettle_ns = 0.95\nphase 0: settled\ntrim_code = 3\n"
        values = plots.read_figures(text, ["settle_ns", "trim_code"], "log")
        self.assertEqual(values, {"settle_ns": 0.95, "trim_code": 3.0})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no figure settle_ns"):
            plots.read_figures("trim_code = 3\n", ["settle_ns"], "log")

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            plots.read_figures("settle_ns = 0.9x5\n", ["settle_ns"], "log")

    def test_nan_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "not a finite number"):
            plots.read_figures("settle_ns = nan\n", ["settle_ns"], "log")

    def test_two_different_values_fail(self):
        with self.assertRaisesRegex(plots.PlotError, "different values"):
            plots.read_figures("settle_ns = 0.5\nsettle_ns = 0.9\n", ["settle_ns"], "log")

    def test_prefixed_line_is_no_figure(self):
        with self.assertRaisesRegex(plots.PlotError, "no figure"):
            plots.read_figures("figure settle_ns = 0.5\n", ["settle_ns"], "log")


class RunLog(unittest.TestCase):

    def test_clean_log_passes(self):
        plots.check_log("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n", "log")

    def test_voiding_lines_fail(self):
        for line in ("Error: no such vector xrx.comp",
                     "Warning: source stepping failed",
                     "doAnalyses: TRAN:  Timestep too small; time = 9.8e-09",
                     "measure tran peak failed!"):
            with self.subTest(line=line):
                with self.assertRaises(plots.PlotError):
                    plots.check_log(f"Note: fine\n{line}\n", "log")


class DataTables(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "table.dat")

    def tearDown(self):
        self.folder.cleanup()

    def test_table_is_read(self):
        write(self.path, table_text(["frequency", "gain_db"], [(1e9 * k, 2.0 * k) for k in range(12)]))
        table = plots.read_table(self.path, ["frequency", "gain_db"])
        self.assertEqual(table["gain_db"][5], 10.0)
        self.assertEqual(table["frequency"][11], 11e9)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "missing file"):
            plots.read_table(self.path, ["frequency", "gain_db"])

    def test_other_columns_fail(self):
        write(self.path, table_text(["frequency", "s11_db"], [(k, k) for k in range(12)]))
        with self.assertRaisesRegex(plots.PlotError, "columns"):
            plots.read_table(self.path, ["frequency", "gain_db"])

    def test_short_row_fails(self):
        write(self.path, table_text(["frequency", "gain_db"], [(k, k) for k in range(12)]) + "1.0e9\n")
        with self.assertRaisesRegex(plots.PlotError, "1 fields"):
            plots.read_table(self.path, ["frequency", "gain_db"])

    def test_garbled_number_fails(self):
        write(self.path, table_text(["frequency", "gain_db"], [(k, k) for k in range(12)]) + "1.0e9 abc\n")
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            plots.read_table(self.path, ["frequency", "gain_db"])

    def test_too_few_rows_fail(self):
        write(self.path, table_text(["frequency", "gain_db"], [(k, k) for k in range(3)]))
        with self.assertRaisesRegex(plots.PlotError, "3 rows"):
            plots.read_table(self.path, ["frequency", "gain_db"])


class FrameSlices(unittest.TestCase):

    def test_frame_is_taken_from_its_transmit(self):
        times = [k * 0.5e-9 for k in range(500)]
        table = {"time": times, "value": [time * 1e9 for time in times]}
        picked = plots.frame_slice(table, 2, ["value"], start_ns=-0.2, stop_ns=10.2)

        # frame 2 transmits at 105 ns
        self.assertAlmostEqual(picked["since_ns"][0], 0.0)
        self.assertAlmostEqual(picked["value"][0], 105.0)
        self.assertAlmostEqual(picked["since_ns"][-1], 10.0)
        self.assertAlmostEqual(picked["value"][-1], 115.0)

    def test_frame_past_the_run_fails(self):
        times = [k * 0.5e-9 for k in range(100)]
        table = {"time": times, "value": times}
        with self.assertRaisesRegex(plots.PlotError, "too few samples"):
            plots.frame_slice(table, 3, ["value"])


class Pictures(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.build = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def energy_log(self, unassigned):
        lines = ["trim_code = 3", "pj_per_pulse = 221.1", "idle_pj = 114.6", "idle_ua = 63.7",
                 f"unassigned_pj = {unassigned}"]
        for number, (block, _) in enumerate(plots.BLOCKS):
            lines += [f"{block}_active_pj = {10.0 + number}", f"{block}_idle_pj = {5.0 * number}",
                      f"{block}_idle_ua = {2.0 * number}"]
        write(os.path.join(plots.run_folder(self.build, "energy_split"), "run.log"), "\n".join(lines) + "\n")

    def test_energy_picture_is_drawn(self):
        self.energy_log(1e-5)
        picture = os.path.join(self.build, "energy.png")
        plots.plot_energy(self.build, "test tree", picture)
        self.assertLessEqual(picture_width(picture), 800)
        self.assertLess(os.path.getsize(picture), 100_000)

    def test_energy_outside_the_blocks_fails(self):
        self.energy_log(-2.0)
        with self.assertRaisesRegex(plots.PlotError, "in no block"):
            plots.plot_energy(self.build, "test tree", os.path.join(self.build, "energy.png"))

    def wake_run(self, settles, worst):
        folder = plots.run_folder(self.build, "wake_envelope")
        lines = ["trim_code = 1", f"settle_ns = {max(settles.values())}"]
        lines += [f"settle_ns_{phase} = {value}" for phase, value in settles.items()]
        write(os.path.join(folder, "run.log"), "\n".join(lines) + "\n")

        # only the worst phase's waveforms exist, so another choice fails
        tank = [(k * 1e-11, k * 0.01 - 1, 0.1 * (k % 2), 1.8) for k in range(600)]
        write(os.path.join(folder, f"tank_{worst}.dat"),
              table_text(["time", "since_edge_ns", "vd", "v(en_lna)"], tank))
        envelope = [(k * 0.01, 0.1, 0.089, 0.112) for k in range(501)]
        write(os.path.join(folder, f"envelope_{worst}.dat"),
              table_text(["time_ns", "envelope", "band_low", "band_high"], envelope))

    def test_wake_draws_the_slowest_phase(self):
        for settles, worst in (({0: 0.5, 90: 0.9, 180: 0.6, 270: 0.7}, 90),
                               ({0: 0.9, 90: 0.5, 180: 0.6, 270: 0.7}, 0),
                               ({0: 0.5, 90: 0.6, 180: 0.7, 270: 0.9}, 270)):
            with self.subTest(worst=worst):
                self.wake_run(settles, worst)
                picture = os.path.join(self.build, f"wake_{worst}.png")
                plots.plot_wake(self.build, "test tree", picture)
                self.assertTrue(os.path.isfile(picture))
                for name in os.listdir(plots.run_folder(self.build, "wake_envelope")):
                    os.remove(os.path.join(plots.run_folder(self.build, "wake_envelope"), name))

    def test_wake_figure_other_than_the_worst_phase_fails(self):
        self.wake_run({0: 0.5, 90: 0.9, 180: 0.6, 270: 0.7}, 90)
        log = os.path.join(plots.run_folder(self.build, "wake_envelope"), "run.log")
        write(log, read(log).replace("settle_ns = 0.9", "settle_ns = 0.5"))
        with self.assertRaisesRegex(plots.PlotError, "not the worst"):
            plots.plot_wake(self.build, "test tree", os.path.join(self.build, "wake.png"))

    def gain_run(self, best):
        folder = plots.run_folder(self.build, "lna_gain")
        lines = [f"trim_code = {best}"] + [f"peak_ghz_code{code} = {4.1 - 0.03 * code}" for code in range(4)]
        write(os.path.join(folder, "run.log"), "\n".join(lines) + "\n")
        for code in range(4):
            rows = [(1e9 + k * 1e7, 30.0 - abs(k - 300) / 10.0, -10.0) for k in range(601)]
            write(os.path.join(folder, f"gain_code{code}.dat"),
                  table_text(["frequency", "gain_db", "s11_db"], rows))

    def test_gain_picture_is_drawn(self):
        self.gain_run(2)
        picture = os.path.join(self.build, "gain.png")
        plots.plot_lna_gain(self.build, "test tree", picture)
        self.assertLessEqual(picture_width(picture), 800)

    def test_gain_code_out_of_range_fails(self):
        self.gain_run(4)
        with self.assertRaisesRegex(plots.PlotError, "out of range"):
            plots.plot_lna_gain(self.build, "test tree", os.path.join(self.build, "gain.png"))

    def test_correlator_picture_is_drawn(self):
        folder = plots.run_folder(self.build, "corr_integral")
        lines = ["trim_code = 3", "vth_v = 0.94", "integral_3ns_mv = 24", "integral_5ns_mv = 31",
                 "integral_7ns_mv = 35", "integral_none_mv = -9"]
        write(os.path.join(folder, "run.log"), "\n".join(lines) + "\n")
        rows = [(k * 0.1e-9, 0.01, 0.9, 0.94, 0.0) for k in range(2500)]
        write(os.path.join(folder, "frames.dat"),
              table_text(["time", "corr_diff", "v(xrx.xafe.amp_out)", "v(vth)", "v(xrx.comp)"], rows))
        picture = os.path.join(self.build, "corr.png")
        plots.plot_corr(self.build, "test tree", picture)
        self.assertLessEqual(picture_width(picture), 800)

    def test_failed_run_draws_nothing(self):
        self.energy_log(1e-5)
        log = os.path.join(plots.run_folder(self.build, "energy_split"), "run.log")
        write(log, "Error: no such vector xrx.comp\n" + read(log))
        picture = os.path.join(self.build, "energy.png")
        with self.assertRaisesRegex(plots.PlotError, "the run failed"):
            plots.plot_energy(self.build, "test tree", picture)
        self.assertFalse(os.path.exists(picture))

    def test_missing_run_fails_the_command(self):
        status = plots.main(["lna_gain", "--build", self.build, "--out", self.build])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
