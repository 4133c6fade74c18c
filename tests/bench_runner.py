"""Bench runs on stand-in cells"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


def run_deck(tmp_path, name, deck):
    """Run a deck with ngspice and return its result and the figures it printed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / name).write_text(deck)

    print(f"running {name} in {tmp_path}")
    result = subprocess.run([ngspice, "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    print(figures)
    return result, figures


def run_bench(tmp_path, bench, cell, vdd=3.3):
    """Run a bench deck on a stand-in cell."""
    title, body = bench.read_text().split("\n", 1)
    return run_deck(tmp_path, bench.name, f"{title}\n.param vdd={vdd}\n{cell}\n{body}")


def spec_row(name):
    """A row of the specification or of the project's configuration, by name."""
    rows = {}
    for path in ["vtc.limits.toml", "vtc.toml"]:
        with open(SIGNOFF / path, "rb") as handle:
            rows |= {entry["name"]: entry for entry in tomllib.load(handle).get("spec", [])}
    return rows[name]


def load_script(path):
    """Import a bench script by its path, with its folder on the path for the modules it imports."""
    folder = str(Path(path).parent)
    if folder not in sys.path:
        sys.path.insert(0, folder)
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_script(tmp_path, script, arguments, text=None, environment=None):
    """Run a post script, with text written to run.log first, and return its result and the figures it printed."""
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})

    print(f"running {Path(script).name} {' '.join(arguments)}")
    result = subprocess.run([sys.executable, str(script), *arguments], cwd=Path(script).parent.parent, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    print(result.stderr.strip(), figures)
    return result, figures
