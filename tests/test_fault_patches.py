import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml"))


def patches():
    found = set()
    for path in CONFIGURATIONS:
        with open(path, "rb") as source:
            found |= {fault["patch"] for fault in tomllib.load(source).get("fault", []) if "patch" in fault}
    return sorted(found)


def test_the_configurations_plant_patches():
    assert patches()


@pytest.mark.parametrize("patch", patches())
def test_each_planted_patch_applies_to_the_tree(patch, tmp_path):
    # signoff applies each patch to a copy of the project; a hunk that misses fails the fault's run
    shutil.copytree(ROOT / "kazprim", tmp_path / "kazprim")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", patches())
def test_each_planted_patch_leaves_every_block_buildable(patch, tmp_path):
    # a fault must be caught by the rows it is held to, never by a build that refuses it
    shutil.copytree(ROOT / "kazprim", tmp_path / "kazprim")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=tmp_path, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run([sys.executable, "-c", "from kazprim.cells import BLOCKS; "
                            "[module.netlist(params, name) for name, (module, params) in BLOCKS.items()]"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
