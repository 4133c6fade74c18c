"""README example tests"""

import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from cases.readme_cases import CENTROID, FAILING, GUARD_RING, WITH_RING, readme

ROOT = Path(__file__).resolve().parent.parent

GDS_HEADER = b"\x00\x06\x00\x02"
TIMEOUT = 120

OPENING = re.compile(r"^```python\b", re.M)
BLOCK = re.compile(r"^```python[ \t]*\n(.*?)^```[ \t]*$", re.M | re.S)
WRITE = re.compile(r"""\.write_gds\(\s*["']([^"']+)["']""")
CHECK_LINE = re.compile(r"^ {4}\S*python\S* -m fogmatch\.check (.+)$")

# An example that draws a guard ring must be followed by these checks on its GDS
RING_CHECKS = {"guard-ring", "centroid"}


def python_blocks(text):
    blocks = BLOCK.findall(text)
    opened = len(OPENING.findall(text))
    assert opened == len(blocks), f"{opened} python blocks opened, {len(blocks)} closed"
    assert blocks, "no python block in the README"
    return blocks


def check_commands(text):
    commands = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("    ") or "fogmatch.check" not in line:
            continue
        match = CHECK_LINE.match(line)
        assert match, f"line {number}: cannot parse the check command {line.strip()!r}"
        arguments = shlex.split(match[1])
        assert len(arguments) >= 3, f"line {number}: a check command needs a check, a GDS and a top cell"
        commands.append((number, arguments))
    return commands


def run(command, directory, title):
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=TIMEOUT)
    print(result.stdout + result.stderr, end="", flush=True)
    assert result.returncode == 0, f"{title} exited with {result.returncode}"


def run_readme(path, workdir):
    """Run every python block of a README and the checks that it names on their GDS files."""
    text = Path(path).read_text()
    blocks = python_blocks(text)
    commands = check_commands(text)

    # Run each example in its own directory
    written = {}
    for index, block in enumerate(blocks, 1):
        names = WRITE.findall(block)
        assert names, f"example {index} writes no GDS"
        directory = workdir / f"example{index}"
        directory.mkdir()
        script = directory / "example.py"
        script.write_text(block)
        print(f"example {index}: running, to write {', '.join(names)}", flush=True)
        run([sys.executable, str(script)], directory, f"example {index}")

        for name in names:
            gds = directory / name
            assert gds.is_file(), f"example {index} did not write {name}"
            assert gds.read_bytes()[:4] == GDS_HEADER, f"example {index} wrote {name}, but not as GDS"
            assert name not in written, f"examples {written[name][0]} and {index} both write {name}"
            written[name] = (index, directory)
        print(f"example {index}: wrote {', '.join(names)}", flush=True)

    # Run the checks named on the examples' GDS files
    ran = {index: set() for index in range(1, len(blocks) + 1)}
    for number, arguments in commands:
        check, gds = arguments[0], arguments[1]
        if gds not in written:
            print(f"line {number}: {gds} is not written by an example, left to make checks", flush=True)
            continue
        index, directory = written[gds]
        print(f"line {number}: running {check} on {gds}", flush=True)
        run([sys.executable, "-m", "fogmatch.check", *arguments], directory, f"{check} on {gds} (line {number})")
        ran[index].add(check)

    # Hold every example with a guard ring to both checks
    for index, block in enumerate(blocks, 1):
        if "guard_ring(" in block:
            missing = RING_CHECKS - ran[index]
            checks = " or ".join(sorted(missing))
            assert not missing, f"example {index} draws a guard ring, but the README runs no {checks} on it"
    return ran


def test_readme_examples(tmp_path):
    ran = run_readme(ROOT / "README.md", tmp_path)
    print(f"ran {len(ran)} examples, checks {ran}")
    assert len(ran) >= 2
    assert any(RING_CHECKS <= checks for checks in ran.values())


# Made-up READMEs

@pytest.mark.parametrize("name", list(FAILING))
def test_made_up_readme_fails(name, tmp_path):
    text, message = FAILING[name]
    path = tmp_path / "README.md"
    path.write_text(text)
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(AssertionError) as failure:
        run_readme(path, work)
    print(f"{name}: {failure.value}")
    assert message in str(failure.value)


def test_made_up_readme_passes(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(readme(WITH_RING, checks=[GUARD_RING, CENTROID]))
    work = tmp_path / "work"
    work.mkdir()
    ran = run_readme(path, work)
    print(f"checks {ran}")
    assert ran == {1: RING_CHECKS}
