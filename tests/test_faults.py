"""Each planted fault patch still applies to the product, and says what it is.

A patch that no longer applies makes signoff's fault run end in an error
rather than in a caught fault, so the patches are checked against the present
sources here, on a copy.
"""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_exist():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    for folder in ("spice", "cells", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_stale_patch_fails(tmp_path):
    """A patch whose context is gone must not apply."""
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    stale = tmp_path / "stale.patch"
    stale.write_text(
        "--- a/spice/core.sp\n+++ b/spice/core.sp\n@@ -1,1 +1,1 @@\n"
        "-no such line in the core\n+another line\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(stale)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
