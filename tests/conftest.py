"""Listed misses: a test that a tests: row of signoff/pending names is run, and its failure is expected.

A row tests:MODULE:NAME names test_NAME in tests/test_MODULE.py, every case of it, and
tests:MODULE:NAME[ID] one case. Such a test that passes fails the run, so that its row goes.
"""
import os

import pytest

PENDING = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pending")


def listed(path=PENDING):
    """(module, name) of each tests: row that names one test, with the row's reason."""
    rows = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            key, _, reason = line.strip().partition(" ")
            parts = key.split(":")
            if len(parts) == 3 and parts[0] == "tests" and "*" not in key:
                rows[(parts[1], parts[2])] = reason.strip()
    return rows


def pytest_collection_modifyitems(config, items):
    rows = listed()
    for item in items:
        module = item.module.__name__.rpartition(".")[2]
        if not module.startswith("test_"):
            continue
        module = module[len("test_"):]
        name = item.name[len("test_"):] if item.name.startswith("test_") else item.name
        whole = item.originalname[len("test_"):] if item.originalname.startswith("test_") else item.originalname
        reason = rows.get((module, name)) or rows.get((module, whole))
        if reason:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {reason}", strict=True))
