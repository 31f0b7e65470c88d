import re
import tempfile
import unittest
from pathlib import Path

from ibis_reading import Reading, check

SAMPLE = Path(__file__).resolve().parents[1] / "tests/cases/ibis/sample.ibs"

RAMP = """[Ramp]
| variable          typ           min           max
dV/dt_r             1.98000e+00/4.10000e-10   1.80000e+00/6.20000e-10   2.16000e+00/2.90000e-10
dV/dt_f             1.97000e+00/3.90000e-10   1.79000e+00/6.00000e-10   2.15000e+00/2.80000e-10
R_load = 5.00000e+01
"""


def with_ramp(text):
    """The sample with a made-up [Ramp] in every driver model that has none, which pyibis-ami
    needs of Output and I/O models."""
    models = text.split("[Model]")
    for index, model in enumerate(models[1:], 1):
        if "[Pulldown]" in model and "[Ramp]" not in model:
            models[index] = model.replace("[GND Clamp]", RAMP + "[GND Clamp]", 1)
    return "[Model]".join(models)


def without_ramp(text):
    return re.sub(r"\[Ramp\]\n(?:[^\[]*\n)", "", text)


class IbisReading(unittest.TestCase):
    def run_check(self, text):
        with tempfile.TemporaryDirectory() as folder:
            ibis_file = Path(folder) / "wholepad_sg13g2_io.ibs"
            ibis_file.write_text(text)
            report_file = Path(folder) / "ibis-reading.md"
            passed, problems, reading = check(ibis_file, report_file)
            return passed, problems, reading, report_file.read_text()

    def test_every_value_read_is_equal_and_the_skipped_keywords_are_listed(self):
        passed, problems, reading, report = self.run_check(with_ramp(SAMPLE.read_text()))
        self.assertTrue(passed, problems)
        compared = {keyword for keyword, _, _, _ in reading.compared}
        for keyword in ["[IBIS Ver]", "[File Name]", "[File Rev]", "[Component]", "[Manufacturer]", "[Pin]",
                        "Model_type", "Enable", "Vinl", "Vinh", "C_comp", "[Temperature Range]",
                        "[Voltage Range]", "[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]"]:
            self.assertIn(keyword, compared)
        self.assertIn("Result: PASS", report)
        self.assertIn("| [C Comp Corner] | [Model] sg13g2_IOPadIn |", report)
        self.assertIn("`rising_waveform`", report)

    def test_a_driver_without_ramp_fails_to_parse(self):
        passed, problems, _, report = self.run_check(without_ramp(SAMPLE.read_text()))
        self.assertFalse(passed)
        self.assertIn("pyibis-ami could not parse", problems[0])
        self.assertIn("Result: FAIL", report)

    def test_a_value_that_we_cannot_read_fails(self):
        lines = with_ramp(SAMPLE.read_text()).splitlines()
        row = lines.index("[GND Clamp]") + 2
        words = lines[row].split()
        lines[row] = "  ".join([words[0], "1.5m"] + words[2:])
        passed, problems, _, _ = self.run_check("\n".join(lines) + "\n")
        self.assertFalse(passed)
        self.assertIn("'1.5m'", problems[0])

    def test_a_warning_of_pyibis_ami_fails(self):
        text = with_ramp(SAMPLE.read_text()).replace("Vinh = ", "| Vinh = ", 1)
        passed, problems, _, _ = self.run_check(text)
        self.assertFalse(passed)
        self.assertTrue(any("Vinh must be defined" in problem for problem in problems), problems)

    def test_a_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            report_file = Path(folder) / "ibis-reading.md"
            passed, problems, _ = check(Path(folder) / "none.ibs", report_file)
            self.assertFalse(passed)
            self.assertIn("FileNotFoundError", problems[0])
            self.assertIn("Result: FAIL", report_file.read_text())

    def test_unequal_values_fail_in_either_order(self):
        for ours, theirs in [([1.0, 2.0, 3.0], [1.0, 2.5, 3.0]), ([1.0, 2.5, 3.0], [1.0, 2.0, 3.0])]:
            reading = Reading()
            reading.compare("C_comp", "[Model] m", ours, theirs)
            self.assertEqual(len(reading.failures), 1)
        reading = Reading()
        reading.compare("C_comp", "[Model] m", [1.0, 2.0], [1.0, 2.0, 3.0])
        reading.compare("C_comp", "[Model] m", [1.0, 2.0], [1.0, 2.0])
        self.assertEqual(len(reading.failures), 1)


if __name__ == "__main__":
    unittest.main()
