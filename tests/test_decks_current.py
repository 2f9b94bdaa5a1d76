# Generated decks match their generators

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
GENERATORS = ["make_decks.py", "make_timing_decks.py"]


@pytest.mark.parametrize("generator", GENERATORS)
def test_committed_decks_are_current(tmp_path, generator):
    print(f"running {generator} in a scratch folder")
    for script in GENERATORS:
        shutil.copy(BENCHES / script, tmp_path / script)
    result = subprocess.run([sys.executable, str(tmp_path / generator)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = [path for path in tmp_path.glob("*.sp")]
    assert written, "the generator wrote no deck"
    for deck in written:
        assert deck.read_text() == (BENCHES / deck.name).read_text(), f"{deck.name} differs from its generator"
    for deck in written:
        deck.unlink()


def test_array_netlist_is_current():
    print("comparing spice/bit_array.spice with its generator")
    root = BENCHES.parent
    sys.path.insert(0, str(root / "scripts"))
    import make_bit_array
    assert make_bit_array.netlist() == (root / "spice" / "bit_array.spice").read_text()
