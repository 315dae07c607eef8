"""Shared fixtures."""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def record():
    with open(ROOT / "sizing" / "hand.toml", "rb") as handle:
        return tomllib.load(handle)
