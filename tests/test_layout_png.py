# Layout picture script

import os
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wl_driver_column_png.py"

def render(tmp_path, source):
    environment = dict(os.environ, GDS=str(source), PNG=str(tmp_path / "out.png"))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=120)


def test_missing_layout_fails(tmp_path):
    print("rendering a layout that does not exist")
    result = render(tmp_path, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_garbled_layout_fails(tmp_path):
    print("rendering a file that is not GDS")
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"not a layout\n" * 20)
    result = render(tmp_path, source)
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_small_layout_renders(tmp_path):
    import klayout.db as db
    print("rendering one rectangle on Metal1")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("box")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 4000, 2000))
    source = tmp_path / "box.gds"
    layout.write(str(source))
    result = render(tmp_path, source)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "out.png").stat().st_size > 0
    assert "600 x 300 pixels" in result.stdout
