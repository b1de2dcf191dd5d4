import unittest

import numpy as np

from scripts import model_runs


def states(length=1200, excursions=()):
    """Two integrator states inside +/-0.5 and +/-0.3, with (first, last, column, value) set where asked."""
    phase = np.linspace(0, 8 * np.pi, length)
    table = np.column_stack((0.5 * np.sin(phase), 0.3 * np.cos(phase)))
    for first, last, column, value in excursions:
        table[first:last, column] = value
    return table


class BackInRange(unittest.TestCase):
    LIMIT = np.array([0.55, 0.33])

    def test_inside_from_the_start(self):
        self.assertEqual(model_runs.back_in_range(states(), self.LIMIT, 100), 0)

    def test_known_recovery(self):
        table = states(excursions=[(100, 140, 0, 0.9), (100, 170, 1, -0.4)])
        self.assertEqual(model_runs.back_in_range(table, self.LIMIT, 100), 70)

    def test_each_state_has_its_own_limit(self):
        # 0.4 lies inside the first state's limit and outside the second's
        first = states(excursions=[(100, 120, 0, 0.4)])
        second = states(excursions=[(100, 120, 1, 0.4)])
        self.assertEqual(model_runs.back_in_range(first, self.LIMIT, 100), 0)
        self.assertEqual(model_runs.back_in_range(second, self.LIMIT, 100), 20)

    def test_a_late_single_sample_does_not_count(self):
        table = states(excursions=[(100, 110, 0, 0.9), (900, 901, 1, 0.35)])
        self.assertEqual(model_runs.back_in_range(table, self.LIMIT, 100), 10)

    def test_excursion_before_the_start_is_not_counted(self):
        table = states(excursions=[(50, 60, 0, 2.0)])
        self.assertEqual(model_runs.back_in_range(table, self.LIMIT, 100), 0)

    def test_never_back(self):
        table = states(excursions=[(100, 1200, 1, 1.0)])
        self.assertIsNone(model_runs.back_in_range(table, self.LIMIT, 100))

    def test_short_stays_inside_do_not_count(self):
        # inside for 200 cycles only, then out again until 600
        table = states(excursions=[(100, 300, 0, 0.9), (500, 600, 0, 0.9)])
        self.assertEqual(model_runs.back_in_range(table, self.LIMIT, 100), 500)


if __name__ == "__main__":
    unittest.main()
