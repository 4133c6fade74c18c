"""Open-row list tests"""

import re
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
KEY = re.compile(r"^[\w.-]+(:[\w.-]+){1,2}$")


def rows(text):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found.append((number, key, reason.strip()))
    return found


def problems(text):
    """Every row names one item, once, with its reason."""
    found, seen = [], set()
    for number, key, reason in rows(text):
        if not KEY.match(key):
            found.append(f"line {number}: {key} is not one named item")
        if not reason:
            found.append(f"line {number}: {key} has no reason")
        if key in seen:
            found.append(f"line {number}: {key} is listed twice")
        seen.add(key)
    return found


def test_pending_rows_are_named_one_by_one():
    text = PENDING.read_text()
    print(f"{len(rows(text))} open rows")
    assert rows(text)
    assert problems(text) == []


def test_wildcard_row_is_refused():
    assert problems("vtc:spec:*        a row that is not met yet\n") == [
        "line 1: vtc:spec:* is not one named item"
    ]


def test_row_without_reason_is_refused():
    assert problems("unbuilt:slope\n") == ["line 1: unbuilt:slope has no reason"]


def test_repeated_row_is_refused():
    text = "unbuilt:slope  bench not built\nunbuilt:slope  bench not built\n"
    assert problems(text) == ["line 2: unbuilt:slope is listed twice"]
