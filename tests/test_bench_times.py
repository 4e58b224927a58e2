"""Known-answer tests of the bench timer, on folders with set file times."""

import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


class BenchTimesTest(unittest.TestCase):
    def test_deck_and_command_runs_are_both_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder) / "build/signoff/demo"
            touch(root / "spec/access/ss/run.sp", 1000)
            touch(root / "spec/access/ss/run.log", 1100)
            touch(root / "spec/model/tt/command.log.cmd", 2000)
            touch(root / "spec/model/tt/macro.txt", 2250)
            touch(root / "spec/model/tt/command.log", 2300)
            touch(root / "faults/one/run/spec/model/ss/command.log.cmd", 3000)
            touch(root / "faults/one/run/spec/model/ss/command.log", 3060)
            (root / "report.json").write_text(json.dumps({"checks": {"lvs": {"seconds": 40}}}))
            here = os.getcwd()
            try:
                os.chdir(folder)
                with redirect_stdout(io.StringIO()) as printed:
                    total = bench_times.report("signoff/demo.toml")
            finally:
                os.chdir(here)
            self.assertEqual(total, 100 + 300 + 60 + 40)
            self.assertIn("demo model tt: 300 s in 1 runs", printed.getvalue())
            self.assertIn("demo faults: 60 s in 1 runs", printed.getvalue())

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            here = os.getcwd()
            try:
                os.chdir(folder)
                with self.assertRaises(SystemExit):
                    bench_times.report("signoff/demo.toml")
            finally:
                os.chdir(here)


if __name__ == "__main__":
    unittest.main()
