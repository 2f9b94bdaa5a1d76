# device kinds script
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "device_kinds.py"

LEAF = """* leaf
.subckt leaf A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
CW_Y Y VSS {0.15f*10*cwire} m=1
.ends
"""

TOP = """* top
.subckt top A Y VDD VSS
xfirst A MID VDD VSS
+ leaf
xsecond MID Y VDD VSS leaf
.ends
"""


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True)
    found = re.findall(r"^foreign_devices = (\d+)$", result.stdout, re.M)
    return result.returncode, [int(value) for value in found], result.stdout


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_mos_and_wire_estimates_pass(tmp_path):
    write(tmp_path, "leaf.spice", LEAF)
    write(tmp_path, "top.spice", TOP)
    code, found, _ = run(tmp_path)
    assert code == 0
    assert found == [0]


def test_one_capacitor_fails(tmp_path):
    write(tmp_path, "leaf.spice", LEAF.replace(
        ".ends", "XCH VDD Y cap_cmim w=26.0e-6 l=26.0e-6 m=1\n.ends"))
    write(tmp_path, "top.spice", TOP)
    code, found, out = run(tmp_path)
    assert code == 0
    assert found == [1]
    assert "XCH is cap_cmim" in out


def test_plain_capacitor_and_resistor_fail(tmp_path):
    write(tmp_path, "leaf.spice", LEAF.replace(
        ".ends", "C1 Y VSS 10f\nR1 Y VSS 1k\n.ends"))
    code, found, _ = run(tmp_path)
    assert found == [2]


def test_unknown_subcircuit_fails(tmp_path):
    write(tmp_path, "top.spice", TOP.replace("xsecond MID Y VDD VSS leaf", "xsecond MID Y VDD VSS sg13g2_buf_2"))
    write(tmp_path, "leaf.spice", LEAF)
    code, found, out = run(tmp_path)
    assert found == [1]
    assert "xsecond is sg13g2_buf_2" in out


def test_missing_netlist_fails(tmp_path):
    code, found, _ = run(tmp_path / "absent.spice")
    assert code != 0
    assert found == []


def test_empty_folder_fails(tmp_path):
    code, found, _ = run(tmp_path)
    assert code != 0
    assert found == []
