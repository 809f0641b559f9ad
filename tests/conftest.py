# ============================================================================
# conftest.py
# Shared fixtures of the measurement tests
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck of tests/cases in batch mode and return the raw file it wrote."""
    def run(deck, ascii=False):
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        settings = ["set num_threads=1", f"set filetype={'ascii' if ascii else 'binary'}"]
        (tmp_path / ".spiceinit").write_text("\n".join(settings) + "\n")
        raw = tmp_path / (Path(deck).stem + ".raw")
        done = subprocess.run(["ngspice", "-b", "-r", raw.name, str(CASES / deck)], cwd=tmp_path,
                              env=dict(os.environ, HOME=str(tmp_path)),
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return raw
    return run
