import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sequencer_cosim.so"


class CosimMemory(unittest.TestCase):
    """The co-simulated sequencer must walk its row table even where new memory is not zero."""

    def test_walk_with_filled_memory(self):
        self.assertTrue(LIBRARY.is_file(), f"{LIBRARY} is missing: run make cosim first")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            subprocess.run(["gcc", "-O1", "-shared", "-fPIC", "-o", str(folder / "prefill.so"),
                            str(ROOT / "tests" / "cases" / "prefill_realloc.c"), "-ldl"], check=True)
            for name in ("cosim_walk.sp", "sequencer_io.sp"):
                text = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))
                (folder / name).write_text(text)
            (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
            environment = dict(os.environ, LD_PRELOAD=str(folder / "prefill.so"), SPICE_USERINIT_DIR=str(folder))
            done = subprocess.run(["ngspice", "-b", "cosim_walk.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=600)
            figures = dict(re.findall(r"(?m)^(wrong_bits|bursts_per_request) = (\S+)", done.stdout))
            self.assertEqual(set(figures), {"wrong_bits", "bursts_per_request"}, done.stdout[-2000:])
            self.assertEqual(float(figures["wrong_bits"]), 0)
            self.assertEqual(float(figures["bursts_per_request"]), 1)


if __name__ == "__main__":
    unittest.main()
