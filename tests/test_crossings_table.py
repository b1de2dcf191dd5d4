import unittest
from pathlib import Path

from scripts import crossings_table

CASES = Path(__file__).with_name("cases")


class CrossingsTable(unittest.TestCase):
    def test_each_figure_in_its_corner_column(self):
        values, units = crossings_table.read_values([CASES / "crossings_values.csv"])
        lines = crossings_table.render(values, units).splitlines()
        self.assertEqual(lines[0], "| Row | Unit | ss_hot_lowv | ff_hot_lowv | ss_cold_lowrc | ff_hot_highrc |")
        self.assertEqual(lines[2], "| int1_gain | dB | 65.7 | 62.5 |  |  |")
        self.assertEqual(lines[3], "| vicm | mV |  |  |  | 350 |")

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            crossings_table.read_values([CASES / "no_such_values.csv"])

    def test_garbled_columns_fail(self):
        with self.assertRaises(ValueError):
            crossings_table.read_values([CASES / "crossings_garbled.csv"])


if __name__ == "__main__":
    unittest.main()
