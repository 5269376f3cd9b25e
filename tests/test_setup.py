# ----------------------------------------------------------------------------
# test_setup.py                    make installs the pinned packages once
# ----------------------------------------------------------------------------

import ast
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT       = Path(__file__).resolve().parent.parent
STAMP      = Path("build", "requirements.stamp")
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
INSTALL    = f"{sys.executable} -m pip install --quiet --disable-pip-version-check -r requirements.txt"

# Pinned plugins that no file imports, each with the option of make pytest that loads it.
PLUGINS    = {"pytest-xdist": "-n"}

# Targets whose own recipe runs Python, each of which must wait for the install.
PYTHON_TARGETS = ("build/gds/stscl_buf.gds", "build/lef/stscl_buf.lef", "build/doc/template.rst",
                  "build/lib/stscl_s2c_tt.lib", "build/verilog/stscl_s2c.v", "build/doc/stscl_buf_layout.png",
                  "datasheets", "pytest")


# ---------------------------------------------------------------- helpers ---

def project_files():
    listing = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                             cwd=ROOT, capture_output=True, text=True, check=True)
    return [line for line in listing.stdout.splitlines() if line and (ROOT / line).is_file()]


@pytest.fixture
def project(tmp_path):
    """A copy of the project's own files, without build/."""
    target = tmp_path / "project"
    for name in project_files():
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    return target


def plan(folder, *targets, python=sys.executable):
    result = subprocess.run(["make", "-n", f"PYTHON={python}", *targets], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def stand_in(folder, install_passes):
    """A PYTHON that logs each pip call and passes or fails it, and runs every other call with this Python."""
    log = folder / "pip.calls"
    script = folder / "python-stand-in"
    verdict = "exit 0" if install_passes else 'echo "stand-in: the install failed" >&2; exit 1'
    script.write_text("#!/bin/sh\n"
                      'if [ "$1" = "-m" ] && [ "$2" = "pip" ]; then\n'
                      f'    echo "$@" >> "{log}"\n'
                      f"    {verdict}\n"
                      "fi\n"
                      f'exec "{sys.executable}" "$@"\n')
    script.chmod(0o755)
    return script, log


def set_age(path, seconds):
    """Move a file's time by seconds from that of requirements.txt."""
    reference = (path.parents[1] / "requirements.txt").stat().st_mtime
    os.utime(path, (reference + seconds, reference + seconds))


# ------------------------------------------------------------------- plan ---

def test_missing_stamp_plans_the_install(project):
    lines = plan(project, "all")
    assert INSTALL in lines
    python = [line for line in lines if line.startswith(sys.executable)]
    assert python[0] == INSTALL, "a Python step is planned before the install"


@pytest.mark.parametrize("seconds, planned", [(-10, True), (10, False)])
def test_stale_stamp_plans_the_install(project, seconds, planned):
    stamp = project / STAMP
    stamp.parent.mkdir(parents=True)
    stamp.touch()
    set_age(stamp, seconds)
    assert (INSTALL in plan(project, "all")) == planned


def test_install_names_requirements():
    recipe = subprocess.run(["make", "-n", "-B", str(STAMP), f"PYTHON={sys.executable}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert recipe.returncode == 0, recipe.stderr
    assert INSTALL in recipe.stdout.splitlines()


@pytest.mark.parametrize("target", PYTHON_TARGETS)
def test_every_python_target_waits_for_the_install(project, target):
    python = [line for line in plan(project, target) if line.startswith(sys.executable)]
    assert python and python[0] == INSTALL, f"make {target} runs Python before the install"


# ---------------------------------------------------------------- install ---

def test_failing_install_fails_make(project):
    python, log = stand_in(project, install_passes=False)
    result = subprocess.run(["make", f"PYTHON={python}", "build/doc/template.rst"], cwd=project,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "stand-in: the install failed" in result.stderr
    assert log.read_text().split() == ["-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                                       "-r", "requirements.txt"]
    assert not (project / STAMP).exists()
    assert not (project / "build" / "doc" / "template.rst").exists()


def test_install_runs_once(project):
    python, log = stand_in(project, install_passes=True)
    for _ in range(2):
        result = subprocess.run(["make", f"PYTHON={python}", "build/doc/template.rst"], cwd=project,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    assert len(log.read_text().splitlines()) == 1
    assert (project / STAMP).is_file()
    assert (project / "build" / "doc" / "template.rst").is_file()

    (project / "requirements.txt").write_text((project / "requirements.txt").read_text() + "\n")
    set_age(project / STAMP, -10)
    result = subprocess.run(["make", f"PYTHON={python}", "build/doc/template.rst"], cwd=project,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(log.read_text().splitlines()) == 2


# --------------------------------------------------------------- packages ---

def requirements():
    """{package: version} of requirements.txt."""
    pins = {}
    for number, line in enumerate((ROOT / "requirements.txt").read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z0-9_.-]+)==([0-9][0-9A-Za-z.]*)", line)
        assert match, f"requirements.txt line {number} is not a pinned package: {line}"
        pins[match[1].lower()] = match[2]
    return pins


def imported_packages():
    """Top-level modules imported from outside the standard library, the kit and the project."""
    files = [ROOT / name for name in project_files() if name.endswith(".py")]
    own = {path.stem for path in files} | {path.parent.name for path in files}
    kit = {path.stem for path in KIT_PYTHON.iterdir()}
    found = set()
    for path in files:
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                found.add(node.module.split(".")[0])
    return found - own - kit - set(sys.stdlib_module_names)


def test_every_imported_package_is_pinned():
    assert imported_packages() | set(PLUGINS) == set(requirements())
    recipe = re.search(r"(?m)^pytest:.*\n\t(.+)$", (ROOT / "Makefile").read_text())[1]
    for package, option in PLUGINS.items():
        assert option in recipe.split(), f"make pytest does not use {package}: {recipe}"


def test_pins_are_those_of_the_build():
    assert requirements() == {"klayout": "0.30.12", "numpy": "2.4.6", "pytest": "9.2.0", "pytest-xdist": "3.8.0"}


# --------------------------------------------------------------------- ci ---

def test_ci_installs_nothing_itself():
    assert not re.search(r"\bpip\b", (ROOT / ".ci" / "run").read_text())
    assert "`make` and then `make test`" in (ROOT / "README.md").read_text()


def ci_copy(tmp_path, verdict, status, build_status=0):
    """.ci/run in a copy with stand-ins for its tools, whose make logs each call and prints the verdict."""
    project = tmp_path / "project"
    (project / ".ci").mkdir(parents=True)
    (project / "signoff").mkdir()
    shutil.copy2(ROOT / ".ci" / "run", project / ".ci" / "run")
    (project / "signoff" / "pending").write_text("nokit:spec  a pending row\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("signoff", "ngspice", "magic", "netgen", "klayout"):
        (tools / tool).write_text("#!/bin/sh\nexit 0\n")
    (tools / "make").write_text("#!/bin/sh\n"
                                f'echo "make $* HOME=$HOME" >> "{tmp_path}/make.calls"\n'
                                f'[ "$1" = "test" ] || exit {build_status}\n'
                                f'echo "{verdict}"\n'
                                f"exit {status}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    environment = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "HOME": ""}
    result = subprocess.run(["bash", str(project / ".ci" / "run")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result, (tmp_path / "make.calls").read_text().splitlines()


@pytest.mark.parametrize("verdict, status, passes", [
    ("SIGNOFF OPEN stscl (not signed off)", 0, True),
    ("SIGNOFF PASS stscl", 0, True),
    ("SIGNOFF FAIL stscl", 1, False),
    ("SIGNOFF FAIL stscl", 0, False),
    ("SIGNOFF ERROR stscl", 2, False),
    ("SIGNOFF ERROR stscl", 0, False),
    ("no verdict", 0, False),
])
def test_ci_verdicts(tmp_path, verdict, status, passes):
    result, calls = ci_copy(tmp_path, verdict, status)
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert [call.split(" HOME=")[0] for call in calls] == ["make ", "make test"]
    assert all(not call.endswith("HOME=") for call in calls), "make ran with an empty HOME"
    assert result.stdout.rstrip().endswith("---- signoff/pending ----\nnokit:spec  a pending row")


def test_ci_stops_when_make_fails(tmp_path):
    result, calls = ci_copy(tmp_path, "SIGNOFF PASS stscl", 0, build_status=2)
    assert result.returncode != 0
    assert [call.split(" HOME=")[0] for call in calls] == ["make "]
    assert "---- signoff/pending ----" in result.stdout
