import re
import tomllib
from importlib import metadata

import pytest

from conftest import ROOT

PIN = re.compile(r"([A-Za-z0-9_.-]+)==([A-Za-z0-9_.+-]+)")


def normal(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def pins(text):
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PIN.fullmatch(line)
        if match is None:
            raise ValueError(f"constraints.txt line {number} is not NAME==VERSION: {line!r}")
        found[normal(match.group(1))] = match.group(2)
    return found


def dependencies():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    return [normal(re.split(r"[<>=!~;\[ ]", item, maxsplit=1)[0]) for item in project["dependencies"]]


def test_every_dependency_is_pinned_and_installed_at_its_pin():
    pinned = pins((ROOT / "constraints.txt").read_text())
    assert dependencies(), "pyproject.toml names no dependency"
    for name in dependencies() + ["pip"]:
        assert name in pinned, f"{name} has no pin in constraints.txt"
        assert metadata.version(name) == pinned[name], name


def test_every_installed_distribution_is_pinned():
    pinned = pins((ROOT / "constraints.txt").read_text())
    installed = {normal(item.metadata["Name"]): item.version for item in metadata.distributions()}
    installed.pop("piqrit")
    assert installed == pinned


@pytest.mark.parametrize("text", ["numpy>=2\n", "numpy==\n", "numpy==2.4.6 scipy==1.17.1\n"])
def test_garbled_constraint_line_fails(text):
    with pytest.raises(ValueError, match="line 1 is not NAME==VERSION"):
        pins(text)


def test_both_installs_go_through_the_constraints():
    rule = (ROOT / "Makefile").read_text().split("$(BIN)/piqrit: pyproject.toml constraints.txt\n")[1].split("\n\n")[0]
    installs = [line for line in rule.splitlines() if "pip install" in line]
    assert len(installs) == 2
    assert all(line.strip().startswith("PIP_CONSTRAINT=$(CURDIR)/constraints.txt ") for line in installs)
