# ---------------------------------------------------------------------------
# test_cases.py   committed cases match their generators
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("folder", ["gmid", "settle", "edge_settle", "flow", "logic"])
def test_generator_reproduces_cases(tmp_path, folder):
    script = CASES / folder / "make_cases.py"
    subprocess.run([sys.executable, str(script), str(tmp_path)], check=True)

    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (CASES / folder).iterdir()
                       if path.is_file() and path.name != "make_cases.py")
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / folder / name).read_bytes(), name
