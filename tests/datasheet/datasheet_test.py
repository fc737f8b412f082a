#!/usr/bin/env python3
import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


def fake_run(folder):
    """A run folder of the case files, without git, for the readers and tables."""
    shutil.copytree(CASES / "signoff", folder / "signoff")
    shutil.copytree(CASES / "results", folder / "build" / "signoff")
    run = datasheet.Run.__new__(datasheet.Run)
    run.root = folder
    run.commit = "0000000"
    run.signoff = folder / "build" / "signoff"
    run.values = {name: datasheet.read_values(run.signoff / name / "spec" / "values.csv")
                  for name in datasheet.CONFIGURATIONS}
    run.reports = {name: datasheet.read_report(run.signoff / name / "report.json")
                   for name in datasheet.CONFIGURATIONS}
    run._logs = {}
    return run


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_values_known(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nmargin,tt,106.654,ps,schematic\n"
                                        "margin,ss,89.0723,ps,schematic\n")
        values = datasheet.read_values(path)
        self.assertEqual(values[("margin", "ss")], (89.0723, "ps"))
        self.assertEqual(values[("margin", "tt")], (106.654, "ps"))

    def test_values_garbled(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nmargin,tt,10x6,ps,schematic\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a number"):
            datasheet.read_values(path)

    def test_values_not_finite(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nmargin,tt,nan,ps,schematic\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a finite number"):
            datasheet.read_values(path)

    def test_values_missing_file(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "missing"):
            datasheet.read_values(self.folder / "values.csv")

    def test_values_short_line(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nmargin,tt,106.654\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "3 fields"):
            datasheet.read_values(path)

    def test_values_other_header(self):
        path = self.write("values.csv", "row,value\nmargin,1\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "header"):
            datasheet.read_values(path)

    def test_values_twice(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nm,tt,1,ps,schematic\nm,tt,2,ps,schematic\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "twice"):
            datasheet.read_values(path)

    def test_figures_known(self):
        path = self.write("command.log", "lane: training\ncode_1 = 31\nmargin_ps = -1.5e1\nlane: 742 s CPU\n")
        self.assertEqual(datasheet.read_figures(path), {"code_1": 31.0, "margin_ps": -15.0})

    def test_figures_garbled(self):
        path = self.write("command.log", "code_1 = 31\nmargin_ps = 1.2.3\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a number"):
            datasheet.read_figures(path)

    def test_figures_unparsed(self):
        path = self.write("command.log", "margin_ps = 12 ps\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "cannot read"):
            datasheet.read_figures(path)

    def test_figures_missing_file(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "missing"):
            datasheet.read_figures(self.folder / "command.log")

    def test_report_without_verdict(self):
        path = self.write("report.json", json.dumps({"release": False, "checks": {}, "figures": {}}))
        with self.assertRaisesRegex(datasheet.DatasheetError, "no verdict"):
            datasheet.read_report(path)

    def test_report_garbled(self):
        path = self.write("report.json", "{\"verdict\": ")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_report(path)


class Worst(unittest.TestCase):
    def test_max_row_both_orders(self):
        row = {"name": "latch_offset", "max": 15}
        self.assertEqual(datasheet.worst([0.36, 1.26], row), 1.26)
        self.assertEqual(datasheet.worst([1.26, 0.36], row), 1.26)

    def test_min_row_both_orders(self):
        row = {"name": "timing_margin", "min": 50}
        self.assertEqual(datasheet.worst([106.6, 89.1], row), 89.1)
        self.assertEqual(datasheet.worst([89.1, 106.6], row), 89.1)

    def test_no_values(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst([], {"name": "x", "max": 1})


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.run = fake_run(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_specification_rows(self):
        text = "\n".join(datasheet.specification_table(self.run, "lira_rx"))
        margin = next(line for line in text.splitlines() if line.startswith("| smallest distance"))
        cells = [cell.strip() for cell in margin.strip("|").split("|")]
        self.assertEqual(cells[1:], ["at least 50 ps", "106.7", "89.07", "103.3", "extracted slice", "met"])
        supply = next(line for line in text.splitlines() if line.startswith("| sampling-delay supply"))
        self.assertEqual([cell.strip() for cell in supply.strip("|").split("|")][-1], "missed")
        offset = next(line for line in text.splitlines() if line.startswith("| residual timing offset"))
        self.assertIn("1.265 (worst of 3)", offset)
        self.assertIn("| model ", next(line for line in text.splitlines() if line.startswith("| calibration")))

    def test_slice_rows_are_extracted(self):
        text = "\n".join(datasheet.specification_table(self.run, "tap_slice"))
        self.assertIn("extracted layout", text)

    def test_row_without_value(self):
        path = self.run.signoff / "lira_rx" / "spec" / "values.csv"
        lines = [line for line in path.read_text().splitlines() if not line.startswith("timing_margin")]
        path.write_text("\n".join(lines) + "\n")
        self.run.values["lira_rx"] = datasheet.read_values(path)
        with self.assertRaisesRegex(datasheet.DatasheetError, "timing_margin has no value"):
            datasheet.specification_table(self.run, "lira_rx")

    def test_row_without_status(self):
        self.run.reports["lira_rx"]["checks"]["spec"]["items"].pop(0)
        with self.assertRaisesRegex(datasheet.DatasheetError, "no status"):
            datasheet.specification_table(self.run, "lira_rx")

    def test_energy_split(self):
        text = "\n".join(datasheet.energy_table(self.run))
        ctle = next(line for line in text.splitlines() if line.startswith("| ctle "))
        self.assertEqual([cell.strip() for cell in ctle.strip("|").split("|")], ["ctle", "3.6", "2.1", "4.2", "pJ/bit"])
        total = next(line for line in text.splitlines() if line.startswith("| Lane figure"))
        self.assertIn("| 14.7356 ", total)
        total = next(line for line in text.splitlines() if line.startswith("| Sum of the blocks"))
        self.assertIn("| 14.6 ", total)
        vtt = next(line for line in text.splitlines() if line.startswith("| vtt mean"))
        self.assertIn("| 26.6, 23.9 ", vtt)

    def test_energy_block_missing(self):
        log = self.run.signoff / "lira_rx" / "spec" / "lane" / "ff" / "command.log"
        log.write_text("\n".join(line for line in log.read_text().splitlines()
                                 if not line.startswith("energy_pj_per_bit_divider")) + "\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "at ff printed no energy_pj_per_bit_divider"):
            datasheet.energy_table(self.run)

    def test_lane_figure_missing_at_one_corner(self):
        log = self.run.signoff / "lira_rx" / "spec" / "lane" / "ss" / "command.log"
        log.write_text("\n".join(line for line in log.read_text().splitlines()
                                 if not line.startswith("margin_ps_latch3")) + "\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "at ss printed no margin_ps_latch3"):
            datasheet.corner_table(self.run, "lane", [("Margin", ["margin_ps_latch3"], "ps")])

    def test_verdicts(self):
        self.assertEqual(datasheet.verdict_line(self.run.reports["lira_rx"], "lira_rx"),
                         ("OPEN", "spec (delay_supply)"))
        self.assertEqual(datasheet.verdict_line(self.run.reports["tap_slice"], "tap_slice"), ("PASS", "none"))

    def test_release_needs_release_report(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "not from a release run"):
            datasheet.verdict_table(self.run, self.run)


class Datasheet(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_rewrite_between_markers(self):
        path = self.folder / "datasheet.rst"
        path.write_text(f"Head\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nTail\n")
        text = datasheet.rewrite(path, f"{datasheet.BEGIN}\nnew table\n{datasheet.END}")
        self.assertEqual(text, f"Head\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\nTail\n")

    def test_rewrite_without_markers(self):
        path = self.folder / "datasheet.rst"
        path.write_text(f"Head\n{datasheet.END}\n{datasheet.BEGIN}\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.rewrite(path, "")

    def test_known_limits_match_pending(self):
        pending = self.folder / "pending"
        pending.write_text("lira_rx:spec:delay_supply   0.77 ps/mV\nmodel/e0_sign   not built\n")
        datasheet.check_limits("- ``lira_rx:spec:delay_supply``: a\n- ``model/e0_sign``: b\n", pending)
        with self.assertRaisesRegex(datasheet.DatasheetError, "not listed \\['model/e0_sign'\\]"):
            datasheet.check_limits("- ``lira_rx:spec:delay_supply``: a\n", pending)
        with self.assertRaisesRegex(datasheet.DatasheetError, "not pending \\['old/row'\\]"):
            datasheet.check_limits("- ``lira_rx:spec:delay_supply``: a\n- ``model/e0_sign``: b\n"
                                   "- ``old/row``: c\n", pending)

    def test_run_must_be_a_clean_clone(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a git clone"):
            datasheet.commit_of(self.folder)
        subprocess.run(["git", "init", "-q", str(self.folder)], check=True)
        (self.folder / "file").write_text("one\n")
        git = ["git", "-C", str(self.folder), "-c", "user.name=test", "-c", "user.email=test@example.com"]
        subprocess.run(git + ["add", "file"], check=True)
        subprocess.run(git + ["commit", "-q", "-m", "one"], check=True)
        self.assertEqual(len(datasheet.commit_of(self.folder)), 7)
        (self.folder / "file").write_text("two\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "not committed"):
            datasheet.commit_of(self.folder)


if __name__ == "__main__":
    unittest.main(verbosity=2)
