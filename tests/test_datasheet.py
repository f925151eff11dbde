import importlib.util
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def case_rows():
    return datasheet.read_rows(CASES / "datasheet.toml", CASES / "datasheet.limits.toml")


def case_sheet(run, commit="4e5f619"):
    return datasheet.datasheet(CASES / run, commit, CASES / "datasheet.toml", CASES / "datasheet.limits.toml",
                               CASES / "datasheet.in.md")


class Worst(unittest.TestCase):
    def test_max_limit_takes_largest(self):
        for values in ([("a", 0.4), ("b", 1.7)], [("b", 1.7), ("a", 0.4)]):
            with self.subTest(values=values):
                self.assertEqual(datasheet.worst(values, high=2), ("b", 1.7))

    def test_min_limit_takes_smallest(self):
        for values in ([("a", 63.5), ("b", 86.2)], [("b", 86.2), ("a", 63.5)]):
            with self.subTest(values=values):
                self.assertEqual(datasheet.worst(values, low=60), ("a", 63.5))

    def test_two_sided_takes_nearest_limit(self):
        # -0.8 is 0.2 from -1, 0.7 is 0.3 from 1
        for values in ([("a", -0.8), ("b", 0.7), ("c", 0.0)], [("c", 0.0), ("b", 0.7), ("a", -0.8)]):
            with self.subTest(values=values):
                self.assertEqual(datasheet.worst(values, low=-1, high=1), ("a", -0.8))
        self.assertEqual(datasheet.worst([("a", -0.5), ("b", 0.9)], low=-1, high=1), ("b", 0.9))

    def test_unequal_limits(self):
        # 34 mV is 16 from 50, -560 mV is 40 from -600
        for values in ([("a", 34), ("b", -560)], [("b", -560), ("a", 34)]):
            with self.subTest(values=values):
                self.assertEqual(datasheet.worst(values, low=-600, high=50), ("a", 34))

    def test_furthest_past_limit(self):
        for values in ([("a", 2.5), ("b", 3.1), ("c", 1.0)], [("c", 1.0), ("b", 3.1), ("a", 2.5)]):
            with self.subTest(values=values):
                self.assertEqual(datasheet.worst(values, high=2), ("b", 3.1))
        self.assertEqual(datasheet.worst([("a", -9.9), ("b", 40.0)], low=0), ("a", -9.9))

    def test_no_limit_takes_largest_magnitude(self):
        self.assertEqual(datasheet.worst([("a", 3.0), ("b", -4.0)]), ("b", -4.0))

    def test_refuses_nothing(self):
        with self.assertRaises(DatasheetError):
            datasheet.worst([], high=1)


class Values(unittest.TestCase):
    def test_reads_notes_by_corner(self):
        rows, _, corners = case_rows()
        values = datasheet.read_values(CASES / "datasheet_run" / "spec" / "values.csv", rows, corners)
        self.assertEqual(values["conversion"]["slow"], [("vin_dc=-0.6", 2.5), ("vin_dc=0.6", 0.4)])
        self.assertEqual(values["offset_trimmed"]["tt"][2], ("sample 3", -0.9))
        self.assertEqual(values["summing_min"], {"tt": [("", 0.0988)]})

    def test_refuses_bad_files(self):
        rows, _, corners = case_rows()
        for run in ("datasheet_garbled", "datasheet_unknown", "datasheet_word", "datasheet_header", "absent"):
            with self.subTest(run=run), self.assertRaises(DatasheetError):
                datasheet.read_values(CASES / run / "spec" / "values.csv", rows, corners)


class Table(unittest.TestCase):
    def setUp(self):
        text = case_sheet("datasheet_run")
        self.lines = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()
                      if line.startswith("| ")}

    def test_worst_at_each_corner(self):
        self.assertEqual(self.lines["conversion"][2:5],
                         ["0.9 (vin_dc=0.6)", "2.5 (vin_dc=-0.6)", "0.7 (vin_dc=-0.6), 1 of 2 values"])
        self.assertEqual(self.lines["offset_trimmed"][2], "-0.9 (sample 3)")
        self.assertEqual(self.lines["margin"][2:5], ["86.25", "102.3", "63.5"])

    def test_status(self):
        status = {name: line[-1].rstrip(" |") for name, line in self.lines.items()}
        self.assertEqual(status["conversion"], "missed")
        self.assertEqual(status["offset_trimmed"], "met")
        self.assertEqual(status["margin"], "met")
        self.assertEqual(status["wakeup_stretch"], "stretch, missed")
        self.assertEqual(status["wakeup"], "met")
        self.assertEqual(status["sndr"], "not measured")

    def test_limits_and_sources(self):
        self.assertEqual(self.lines["offset_trimmed"][1], "-1 to 1")
        self.assertEqual(self.lines["margin"][1], "at least 60")
        self.assertEqual(self.lines["margin"][-2], "schematic")
        self.assertEqual(self.lines["sndr"][-2], "model")
        self.assertEqual(self.lines["wakeup"][-2], datasheet.EXTRACTED)

    def test_project_rows_left_out(self):
        self.assertNotIn("summing_min", self.lines)

    def test_header_names_run_and_commit(self):
        first = case_sheet("datasheet_run", "abc1234").splitlines()[0]
        self.assertIn("doc/datasheet.py", first)
        self.assertIn("datasheet_run", first)
        self.assertIn("abc1234", first)

    def test_refuses_bad_commit(self):
        with self.assertRaises(DatasheetError):
            case_sheet("datasheet_run", "HEAD")


class Command(unittest.TestCase):
    def test_missing_run_exits_non_zero(self):
        result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), str(CASES / "absent"), "4e5f619"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("values.csv", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
