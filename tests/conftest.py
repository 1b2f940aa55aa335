"""Shared helpers for the project's tests: paths, and Tcl runs of layout/gw_layout.tcl."""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def kit_root():
    """The kit's root from the environment; a test that needs it fails without PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's root must come from the environment")
    return pathlib.Path(os.environ["PDK_ROOT"])


def magicrc():
    return kit_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def tcl(script, check=True):
    """Run tclsh on gw_layout.tcl followed by script, as a file; return the completed process."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as file:
        file.write(f"source {ROOT / 'layout' / 'gw_layout.tcl'}\n{script}\n")
    try:
        done = subprocess.run(["tclsh", file.name], capture_output=True, text=True, timeout=60)
    finally:
        os.unlink(file.name)
    if check and done.returncode != 0:
        raise AssertionError(f"tclsh failed: {done.stderr}")
    return done


def numbers(text):
    return [float(word) for word in text.split()]


def yield_rules():
    """{id: row} of yield/rules.tsv."""
    lines = [line for line in (ROOT / "yield" / "rules.tsv").read_text().splitlines() if line and not line.startswith("#")]
    head = lines[0].split("\t")
    return {row[0]: dict(zip(head, row)) for row in (line.split("\t") for line in lines[1:])}


@pytest.fixture(scope="session")
def built():
    """The built GDS folder; `make` (or `make test`) builds it before pytest runs."""
    folder = ROOT / "build" / "gds"
    if not folder.is_dir():
        pytest.fail("build/gds is missing: run `make` first")
    return folder


def start(folder, deck, netlists, environment=None):
    """Start ngspice on deck in folder, a copy of the project's layout whose build/extracted
    holds netlists ({file name: text}); finish collects it."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit_root()
    (folder / "benches").mkdir(exist_ok=True)
    shutil.copy(deck, folder / "benches" / deck.name)
    extracted = folder / "build" / "extracted"
    extracted.mkdir(parents=True, exist_ok=True)
    for name, text in netlists.items():
        (extracted / name).write_text(text)
    return subprocess.Popen(["ngspice", "-b", f"benches/{deck.name}"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL, env=environment)


def finish(process):
    """Wait for an ngspice run started with Popen; its exit status and output."""
    try:
        output, _ = process.communicate(timeout=600)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail("ngspice ran past 600 s")
    return subprocess.CompletedProcess(process.args, process.returncode, output, "")


def figures(done):
    """{name: value} of a deck's `name = value` lines, from a run that exited 0."""
    if done.returncode != 0:
        raise AssertionError(f"ngspice exited with {done.returncode}: {done.stdout[-2000:]}")
    found = re.findall(r"^([a-z][a-z0-9_]*) = (\S+)$", done.stdout, flags=re.M)
    return {name: float(value) for name, value in found}
