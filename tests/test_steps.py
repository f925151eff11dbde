import unittest

from measure import MeasureError
from measure.steps import edge_step_after, clock_edges, longest_edge_step


class ClockEdges(unittest.TestCase):
    def test_both_edges_each_period(self):
        self.assertEqual(clock_edges(1.0, 4.0, 9.0), [1.0, 3.0, 5.0, 7.0, 9.0])

    def test_no_clock(self):
        with self.assertRaises(MeasureError):
            clock_edges(1.0, 0.0, 9.0)


class LongestEdgeStep(unittest.TestCase):
    def points(self, steps_after_edges, edges, spacing=1.0):
        """Time points 1 apart, with the given fine steps after each edge."""
        times = [0.0]
        for edge, steps in zip(edges, steps_after_edges):
            while times[-1] + spacing < edge:
                times.append(times[-1] + spacing)
            times.append(edge)
            for step in steps:
                times.append(times[-1] + step)
        for _ in range(20):
            times.append(times[-1] + spacing)
        return times

    def test_known_step(self):
        times = self.points([[0.1, 0.1, 0.3, 0.1], [0.1, 0.1, 0.1]], [10.0, 20.0])
        step, edge = longest_edge_step(times, [10.0, 20.0], 0.25)
        self.assertAlmostEqual(step, 0.3)
        self.assertEqual(edge, 10.0)

    def test_worst_edge_in_either_order(self):
        first = self.points([[0.1, 0.25], [0.1, 0.4]], [10.0, 20.0])
        self.assertEqual(longest_edge_step(first, [10.0, 20.0], 0.2)[1], 20.0)
        second = self.points([[0.1, 0.4], [0.1, 0.25]], [10.0, 20.0])
        self.assertEqual(longest_edge_step(second, [10.0, 20.0], 0.2)[1], 10.0)

    def test_steps_are_counted_from_where_they_start(self):
        # the step into the edge belongs to the time before it; the one that leaves the
        # window was taken inside it
        times = [0.0, 9.0, 10.0, 10.8, 12.0, 30.0]
        step, _ = longest_edge_step(times, [10.0], 1.0)
        self.assertAlmostEqual(step, 1.2)

    def test_edge_point_rounded_early_still_opens_the_window(self):
        times = [0.0, 10.0 - 1e-13, 10.9, 11.2, 20.0, 30.0]
        self.assertAlmostEqual(longest_edge_step(times, [10.0], 1.0)[0], 10.9 - (10.0 - 1e-13))

    def test_window_scales_the_answer(self):
        times = self.points([[0.1, 0.1, 0.2, 0.5, 0.9]], [10.0])
        self.assertAlmostEqual(longest_edge_step(times, [10.0], 0.3)[0], 0.2)
        self.assertAlmostEqual(longest_edge_step(times, [10.0], 0.5)[0], 0.5)
        self.assertAlmostEqual(longest_edge_step(times, [10.0], 1.0)[0], 0.9)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(MeasureError):
            longest_edge_step([0.0], [0.0], 1.0)
        with self.assertRaises(MeasureError):
            longest_edge_step([0.0, 2.0, 1.0, 3.0], [1.0], 1.0)
        with self.assertRaises(MeasureError):
            longest_edge_step([0.0, 1.0, 2.0], [5.0], 1.0)


class EdgeStepAfter(unittest.TestCase):
    # clock at delay 1 and period 4, so edges at 1, 3, 5, 7 and 9; release at 4 keeps 5 and 7
    # (9 has no whole window in the record)
    TIMES = [0.0, 1.0, 2.5, 3.0, 3.1, 3.3, 3.6, 5.0, 5.2, 5.4, 5.6, 7.0, 7.3, 7.6, 9.0]

    def test_only_edges_after_release_count(self):
        # the 1.5 step after the edge at 1 is before release; after 5 the longest is 0.2,
        # after 7 it is 0.3
        step, edge = edge_step_after(self.TIMES, 1.0, 4.0, 4.0, window=0.5)
        self.assertAlmostEqual(step, 0.3)
        self.assertEqual(edge, 7.0)

    def test_earlier_release_takes_the_earlier_edges(self):
        step, edge = edge_step_after(self.TIMES, 1.0, 4.0, 0.5, window=0.5)
        self.assertAlmostEqual(step, 1.5)
        self.assertEqual(edge, 1.0)

    def test_no_edge_after_release_fails(self):
        with self.assertRaises(MeasureError):
            edge_step_after(self.TIMES, 1.0, 4.0, 8.0, window=0.5)


if __name__ == "__main__":
    unittest.main()
