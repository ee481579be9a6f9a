"""Layout pictures of sh_tia."""

import os
import struct
import subprocess
import sys
from pathlib import Path

MAIN = Path(__file__).resolve().parents[1]
SCRIPT = MAIN / "blocks" / "sh_tia" / "picture.py"
CMFB = MAIN / "build" / "sh_tia" / "layout" / "sh_tia_cmfb.gds"


def picture(*args, **environment):
    env = {**os.environ, **environment}
    print(f"running picture.py {' '.join(map(str, args))}")
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], env=env,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    return done


def test_cmfb_is_drawn_1600_pixels_wide(tmp_path):
    assert CMFB.is_file(), f"no {CMFB}: run make views"
    done = picture(CMFB, tmp_path)
    assert done.returncode == 0
    png = tmp_path / "sh_tia_cmfb.png"
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    print(f"{png.name}: {len(data)} bytes, {width} x {height} px")
    assert width == 1600 and height > 0


def test_width_sets_the_pixels_across(tmp_path):
    assert CMFB.is_file(), f"no {CMFB}: run make views"
    assert picture(CMFB, tmp_path, "--width", 700).returncode == 0
    width, height = struct.unpack(">II", (tmp_path / "sh_tia_cmfb.png").read_bytes()[16:24])
    print(f"{width} x {height} px")
    assert width == 700 and height > 0


def test_a_width_under_one_pixel_fails(tmp_path):
    done = picture(CMFB, tmp_path / "out", "--width", 0)
    assert done.returncode != 0 and "at least one pixel" in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_gds_fails(tmp_path):
    done = picture(tmp_path / "absent.gds", tmp_path / "out")
    assert done.returncode != 0
    assert "no GDS file" in done.stderr and "absent.gds" in done.stderr
    assert not (tmp_path / "out").exists()


def test_pdk_root_without_the_kit_fails(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    done = picture(CMFB, tmp_path / "out", PDK_ROOT=str(empty))
    assert done.returncode != 0
    assert "no layer properties file" in done.stderr


def test_unset_pdk_root_fails(tmp_path):
    done = picture(CMFB, tmp_path / "out", PDK_ROOT="")
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
