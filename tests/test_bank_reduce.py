"""Bank network reduction tests"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "bank_reduce.py"
CASE = ROOT / "tests" / "cases" / "bank_network.spice"
FINGERS = ROOT / "tests" / "cases" / "bank_fingers.spice"
RENUMBERED = ROOT / "tests" / "cases" / "bank_network_renumbered.spice"


def report(message):
    print(f"test_bank_reduce: {message}", file=sys.stderr, flush=True)


def reduce(*options, case=CASE):
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "reduced.spice"
        result = subprocess.run([sys.executable, str(SCRIPT), *options, str(case), str(target)],
                                capture_output=True, text=True, timeout=60)
        if result.returncode:
            raise AssertionError(result.stderr)
        return target.read_text()


def elements(text, kind):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(kind):
            found[frozenset(fields[1:3])] = float(fields[3].rstrip("f"))
    return found


class Reduction(unittest.TestCase):
    def test_series_wire_becomes_one_resistor(self):
        report("checking that outp's inner node is removed and its resistance kept")
        resistors = elements(reduce(), "R")
        self.assertAlmostEqual(resistors[frozenset(("outp", "outp.t0"))], 3.0)

    def test_capacitance_is_shared_by_conductance(self):
        report("checking that an inner node's capacitance goes to its neighbours")
        capacitors = elements(reduce(), "C")
        self.assertAlmostEqual(capacitors[frozenset(("outp", "vss"))], 2.0 * 1.0 / 1.5, places=4)
        self.assertAlmostEqual(capacitors[frozenset(("outp.t0", "vss"))], 2.0 * 0.5 / 1.5, places=4)

    def test_dangling_branch_and_pins(self):
        report("checking the T of net a: pins kept, resistance between them exact")
        text = reduce()
        resistors = elements(text, "R")
        self.assertAlmostEqual(resistors[frozenset(("a.t0", "a.t1"))], 6.0)
        total = sum(elements(text, "C").values())
        self.assertAlmostEqual(total, 9.0, places=4)

    def test_devices_on_other_nets_stay_apart(self):
        report("checking that transistors on different nets are not merged")
        devices = [line for line in reduce("--merge-fingers").splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 2)

    def test_fingers_merge_into_one_device(self):
        report("checking that two fingers merge, widths added and contacts in parallel")
        text = reduce("--merge-fingers", case=FINGERS)
        devices = [line for line in text.splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 1)
        self.assertIn("w=4", devices[0].split())
        resistors = elements(text, "R")
        self.assertAlmostEqual(resistors[frozenset(("outp", "outp.t0"))], 1.0)
        self.assertAlmostEqual(resistors[frozenset(("outn", "outn.t0"))], 1.0)

    def test_fingers_kept_without_the_option(self):
        report("checking that fingers stay apart without --merge-fingers")
        devices = [line for line in reduce(case=FINGERS).splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 2)

    def test_another_build_reads_alike(self):
        report("checking that the same network, numbered, ordered and rounded otherwise, reduces to the same text after the title")
        for options in ((), ("--merge-fingers",)):
            first, second = reduce(*options), reduce(*options, case=RENUMBERED)
            self.assertEqual(first[first.index(".subckt"):], second[second.index(".subckt"):])


if __name__ == "__main__":
    unittest.main()
