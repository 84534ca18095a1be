# ----------------------------------------------------------------------
# test_flash_stress.py    the stress deck matches its generator
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_deck_is_current(tmp_path):
    fresh = tmp_path / "flash_stress.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "gen_flash_stress.py"), str(fresh)],
                   check=True)
    assert fresh.read_text() == (ROOT / "benches" / "flash_stress.sp").read_text(), \
        "benches/flash_stress.sp is stale: run benches/gen_flash_stress.py"
