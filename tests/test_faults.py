# ----------------------------------------------------------------------------
# test_faults.py  every planted fault is either a configured [[fault]] or a
#                 listed miss, and each still applies to the tree
# ----------------------------------------------------------------------------

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
MISSED = FAULTS / "missed"


def configured(root=ROOT):
    """Patch names that a sign-off configuration plants."""
    names = set()
    for config in (root / "signoff").glob("*.toml"):
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                names.add(Path(fault["patch"]).name)
    return names


def listed_misses(text):
    """Patch names of the listed misses: the first word of each line, with a
    reason after it."""
    names = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(maxsplit=1)
        if len(parts) < 2 or not parts[0].endswith(".patch"):
            raise ValueError(f"missed, line {number}: a patch name and its reason expected")
        names.append(parts[0])
    return names


def test_every_patch_is_configured_or_listed():
    patches = {path.name for path in FAULTS.glob("*.patch")}
    misses = set(listed_misses(MISSED.read_text()))
    assert patches == configured() | misses
    assert not configured() & misses


@pytest.mark.parametrize("name", listed_misses(MISSED.read_text()))
def test_listed_miss_is_a_test_bug_that_applies(name):
    patch = FAULTS / name
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_listed_misses_known_answer():
    assert listed_misses("a.patch  why\n\nb.patch because\n") == ["a.patch", "b.patch"]


@pytest.mark.parametrize("text", ["a.patch\n", "notes without a patch\n"])
def test_listed_misses_refuse_a_garbled_line(text):
    with pytest.raises(ValueError):
        listed_misses(text)
