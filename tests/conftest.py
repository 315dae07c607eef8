"""Shared fixtures."""

import tomllib
from pathlib import Path

import pytest

from haytail import gmid

ROOT = Path(__file__).resolve().parents[1]
TYPICAL_TABLE = ROOT / "build" / "tables" / "tt.npz"


@pytest.fixture(scope="session")
def record():
    with open(ROOT / "sizing" / "hand.toml", "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="session")
def typical_table():
    if not TYPICAL_TABLE.is_file():
        pytest.fail(f"no gm/ID table at {TYPICAL_TABLE}; `make tables` builds it")
    return gmid.load("tt")
