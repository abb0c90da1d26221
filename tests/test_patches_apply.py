"""Every deliberate test bug under tests/patches/ says so first and applies to the current tree
exactly (no offset, no fuzz), so a change to the file it patches is met here, not by a planted
test that then runs against a patch that no longer fits."""
from __future__ import annotations

import shutil
import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "patches").glob("*.diff"))


def test_there_are_patches():
    assert len(PATCHES) >= 4, PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_each_patch_says_it_is_a_test_bug_and_applies_exactly(patch, tmp_path):
    assert patch.read_text().startswith("deliberate test bug"), patch
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "crell", copy / "crell", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(copy), "-i", str(patch)], capture_output=True,
                       text=True)
    assert p.returncode == 0 and "offset" not in p.stdout and "fuzz" not in p.stdout, p.stdout + p.stderr
