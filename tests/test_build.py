# ----------------------------------------------------------------------------
# test_build.py                    the build leaves committed views alone
# ----------------------------------------------------------------------------
import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def tracked_files():
    listing = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    return [line for line in listing.stdout.splitlines() if line]


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    target = tmp_path_factory.mktemp("project")
    for name in tracked_files():
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


def committed_views(root):
    return sorted(list((root / "lef").glob("*.lef")) + list((root / "lib").glob("*.lib"))
                  + [root / "doc" / "template.rst", root / "cells" / "stscl_s2c" / "stscl_s2c.v"])


def test_make_leaves_committed_views_untouched(copy):
    views = committed_views(copy)
    assert views, "no committed views to guard"
    for view in views:
        view.write_text(view.read_text() + "\n# stale marker\n")
    before = {view: digest(view) for view in views}

    subprocess.run(["make", "all"], cwd=copy, check=True, capture_output=True,
                   env={**os.environ, "OMP_NUM_THREADS": "1"})

    assert (copy / "build" / "lef").is_dir()
    for view in views:
        assert digest(view) == before[view], f"make wrote {view.relative_to(copy)}"


def test_only_views_names_the_committed_folders():
    """A dry run of every other target writes nothing under lef/, lib/ or doc/."""
    for target in ("all", "pytest", "signoff", "extract"):
        plan = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
        assert plan.returncode == 0, plan.stderr
        for line in plan.stdout.splitlines():
            for folder in (" lef/", " lib/", " doc/template.rst", "/measured.rst"):
                assert folder not in f" {line}", f"make {target} writes {folder.strip()}: {line}"
    views = subprocess.run(["make", "-n", "views"], cwd=ROOT, capture_output=True, text=True)
    assert " lef/" in views.stdout
