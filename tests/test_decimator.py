import tempfile
import unittest
from pathlib import Path

from benches.decimator_bench import CYCLES, compare, stream
from measure import MeasureError
from measure.orfs import annotation_gaps, route_violations, worst_slacks
from measure.readers import printed_values
from measure.sinc3 import sinc3_words

CASES = Path(__file__).parent / "cases"
PERIOD_NS = 7812.5


class PrintedValues(unittest.TestCase):
    def test_known_output(self):
        text = "VCD info: nothing\nfailures = 3\nwords_checked = 1028\ndone\n"
        self.assertEqual(printed_values(text, ("failures", "words_checked"), int), [3, 1028])
        self.assertEqual(printed_values(text, ("words_checked", "failures"), int), [1028, 3])
        self.assertEqual(printed_values("hold_slack_ns = -0.0250\n", ("hold_slack_ns",)), [-0.025])

    def test_icarus_log(self):
        text = (CASES / "decimator_tb.log").read_text()
        self.assertEqual(printed_values(text, ("failures", "words_checked"), int), [0, 1028])

    def test_refuses_missing_repeated_or_garbled(self):
        for text in ("failures = 0\n", "failures = 0\nwords_checked = \n", "failures = 0\nwords_checked = 10x\n",
                     "failures = 0\nfailures = 0\nwords_checked = 5\n", "failures = 1.5\nwords_checked = 5\n", ""):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                printed_values(text, ("failures", "words_checked"), int)
        with self.assertRaises(MeasureError):
            printed_values("setup_slack_ns = nan\n", ("setup_slack_ns",))


class RouteViolations(unittest.TestCase):
    def test_last_iteration_counts(self):
        text = (CASES / "drt_route.log").read_text()
        self.assertEqual(route_violations(text), 0)
        # neither the first, the largest nor the smallest count
        self.assertEqual(route_violations(text.replace("= 0.", "= 7.")), 7)

    def test_refuses_unfinished_or_missing(self):
        text = (CASES / "drt_route.log").read_text()
        with self.assertRaises(MeasureError):
            route_violations(text.replace("Complete detail routing.", ""))
        with self.assertRaises(MeasureError):
            route_violations(text.replace("Number of violations", "Number of shorts"))
        with self.assertRaises(MeasureError):
            route_violations("")


class Timing(unittest.TestCase):
    def test_known_report(self):
        text = (CASES / "decimator_timing_fast.log").read_text()
        self.assertEqual(annotation_gaps(text), [])
        self.assertEqual(printed_values(text, ("setup_slack_ns", "hold_slack_ns")), [3802.2309, 0.1318])

    def test_unannotated_net(self):
        text = (CASES / "decimator_timing_fast.log").read_text()
        self.assertEqual(annotation_gaps(text.replace("open output clkload3/Y\n", "")), ["clkload3/Y"])

    def test_refuses_garbled_annotation(self):
        text = (CASES / "decimator_timing_fast.log").read_text()
        with self.assertRaises(MeasureError):
            annotation_gaps(text.replace("Found 18 unannotated", "Found 19 unannotated"))
        with self.assertRaises(MeasureError):
            annotation_gaps(text.replace("Found 0 partially unannotated drivers.", ""))
        with self.assertRaises(MeasureError):
            annotation_gaps("setup_slack_ns = 1.0\n")

    def test_worst_of_two_corners(self):
        self.assertEqual(worst_slacks({"slow": (3796.8, 0.145), "fast": (3802.2, 0.131)}, PERIOD_NS), (3796.8, 0.131))
        self.assertEqual(worst_slacks({"slow": (3802.2, 0.131), "fast": (3796.8, 0.145)}, PERIOD_NS), (3796.8, 0.131))
        self.assertEqual(worst_slacks({"slow": (-0.5, 0.2), "fast": (3.0, -0.1)}, PERIOD_NS), (-0.5, -0.1))

    def test_refuses_untimed(self):
        for corners in ({}, {"slow": (1e30, 0.1)}, {"slow": (3.0, float("nan"))}, {"slow": (3.0, -PERIOD_NS)}):
            with self.subTest(corners=corners), self.assertRaises(MeasureError):
                worst_slacks(corners, PERIOD_NS)


class Stimulus(unittest.TestCase):
    def test_words_reach_both_ends(self):
        with tempfile.TemporaryDirectory() as name:
            words = sinc3_words(stream(Path(name), CYCLES))
        self.assertGreaterEqual(len(words), 1000)
        self.assertLess(min(words), 0.15 * 64 ** 3)
        self.assertGreater(max(words), 0.85 * 64 ** 3)

    def test_refuses_missing_golden_words(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "bits.txt").write_text("0\n1\n")
            (folder / "empty.txt").write_text("\n")
            with self.assertRaises(MeasureError):
                compare(folder, folder / "bits.txt", folder / "words.txt")
            with self.assertRaises(MeasureError):
                compare(folder, folder / "bits.txt", folder / "empty.txt")


if __name__ == "__main__":
    unittest.main()
