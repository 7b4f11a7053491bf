from pathlib import Path

import pytest

from inlaycell import rules, template

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def kit_rules():
    return rules.load(ROOT / "tests/cases/rules.json")


@pytest.fixture
def ring12(kit_rules):
    return template.load("ring12", kit_rules)
