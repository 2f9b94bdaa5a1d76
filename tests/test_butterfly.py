# butterfly SNM script
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "butterfly.py"
CASES = ROOT / "tests" / "cases"

# ideal inverters switching at 0.501 V and 0.601 V (forward) on a 1.2 V rail give squares of
# 0.501 V and 0.601 V; the steep but finite gain of the test curves costs about 2 mV
TOLERANCE_MV = 5.0


def run(case):
    print(f"running butterfly.py on {case}", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


@pytest.mark.parametrize("case, one, zero", [
    ("butterfly_low_lobe_smaller", 601.0, 501.0),
    ("butterfly_high_lobe_smaller", 499.0, 599.0),
])
def test_known_lobes(case, one, zero):
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    print(f"{case}: {figures}", flush=True)
    assert figures["snm_one_mv"] == pytest.approx(one, abs=TOLERANCE_MV)
    assert figures["snm_zero_mv"] == pytest.approx(zero, abs=TOLERANCE_MV)
    assert figures["snm_mv"] == pytest.approx(min(one, zero), abs=TOLERANCE_MV)


@pytest.mark.parametrize("case, reason", [
    ("butterfly_missing_reverse", "missing"),
    ("butterfly_empty_forward", "empty"),
    ("butterfly_garbled_row", "not a number"),
    ("butterfly_swapped_files", "not a rising sweep"),
])
def test_bad_input_fails(case, reason):
    result, figures = run(case)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "snm_mv" not in figures


def test_no_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    print("running butterfly.py without a run folder", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
