"""Tests of the logic bench's reading of the reset test."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def test_unknown_outputs_known_answer():
    text = "asserting reset\nphase 0: 5 codes checked\nunknown outputs after reset: 3\n12 passed, 1 failed\n"
    assert logic.unknown_outputs(text) == 3
    assert logic.unknown_outputs("unknown outputs after reset: 0\n") == 0


def test_unknown_outputs_missing_fails():
    with pytest.raises(ValueError):
        logic.unknown_outputs("12285 passed, 0 failed\n")


def test_unknown_outputs_twice_fails():
    with pytest.raises(ValueError):
        logic.unknown_outputs("unknown outputs after reset: 0\nunknown outputs after reset: 2\n")


def test_unknown_outputs_garbled_fails():
    with pytest.raises(ValueError):
        logic.unknown_outputs("unknown outputs after reset: x\n")
