"""CPU ledger tests"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "cpu_ledger.py"


def report(message):
    print(f"test_cpu_ledger: {message}", file=sys.stderr, flush=True)


def write_run(folder, lines, seconds):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("tclsh scripts/pll.tcl loop\n")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    started = 1_000_000.0
    os.utime(folder / "command.log.cmd", (started, started))
    os.utime(folder / "command.log", (started + seconds, started + seconds))


def ledger(root):
    result = subprocess.run([sys.executable, str(SCRIPT), str(root)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


class Ledger(unittest.TestCase):
    def test_sums_each_bench_and_fault(self):
        report("two loop runs, one fault rerun of the blocks bench")
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            write_run(root / "himqo" / "spec" / "loop" / "tt",
                      ["pll: loop bench", "bench: band16 used 60.0 s of CPU", "bench: settle used 120.0 s of CPU"], 600)
            write_run(root / "himqo" / "spec" / "loop" / "ss", ["bench: band16 used 180.0 s of CPU"], 1200)
            write_run(root / "himqo" / "faults" / "lpf_r1_half" / "run" / "spec" / "blocks" / "tt",
                      ["bench: lpf used 30.0 s of CPU"], 120)
            status, output, errors = ledger(root)
        self.assertEqual(status, 0, errors)
        self.assertIn("| loop | 2 | 3 | 10.0 to 20.0 | 6.0 |", output)
        self.assertIn("| fault lpf_r1_half | 1 | 1 | 2.0 to 2.0 | 0.5 |", output)
        self.assertIn("| all ngspice runs | | 4 | | 6.5 |", output)

    def test_no_runs_fails(self):
        report("a folder with no bench run")
        with tempfile.TemporaryDirectory() as folder:
            status, output, errors = ledger(Path(folder))
        self.assertNotEqual(status, 0)
        self.assertIn("no bench run", errors)


if __name__ == "__main__":
    unittest.main()
