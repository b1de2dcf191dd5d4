import math
import unittest

from scripts import model_seeds


class Spread(unittest.TestCase):
    def test_lowest_and_spread(self):
        summary = model_seeds.spread({1: {"sndr_db": 68.4, "dr_db": 76.9}, 2: {"sndr_db": 69.9, "dr_db": 76.1},
                                      3: {"sndr_db": 68.9, "dr_db": 77.3}})
        self.assertEqual(summary["sndr_db"]["low_seed"], 1)
        self.assertAlmostEqual(summary["sndr_db"]["spread"], 1.5, places=9)
        self.assertEqual(summary["dr_db"]["low_seed"], 2)
        self.assertAlmostEqual(summary["dr_db"]["high"], 77.3, places=9)

    def test_both_orders(self):
        for order in ([(1, 70.0), (2, 66.0)], [(2, 66.0), (1, 70.0)]):
            summary = model_seeds.spread({seed: {"sndr_db": value} for seed, value in order})
            self.assertEqual(summary["sndr_db"]["low_seed"], 2)
            self.assertAlmostEqual(summary["sndr_db"]["low"], 66.0)

    def test_missing_figure(self):
        with self.assertRaisesRegex(ValueError, "same figures"):
            model_seeds.spread({1: {"sndr_db": 68.0, "dr_db": 76.0}, 2: {"sndr_db": 68.0}})

    def test_garbled_figure(self):
        with self.assertRaisesRegex(ValueError, "no finite figure"):
            model_seeds.spread({1: {"sndr_db": math.nan}, 2: {"sndr_db": 68.0}})

    def test_no_seeds(self):
        with self.assertRaisesRegex(ValueError, "no seeds"):
            model_seeds.spread({})

    def test_missing_parameter_folder(self):
        self.assertEqual(model_seeds.main(["/nonexistent/model", "--corner", "ff_hot", "--source", "nothing",
                                           "--work", "/tmp/model_seeds_test"]), 1)


if __name__ == "__main__":
    unittest.main()
