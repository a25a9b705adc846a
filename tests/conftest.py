"""Shared fixtures of the unit tests."""

import pytest


@pytest.fixture
def read_figures(capsys):
    """Return a reader of the "name = value" lines printed so far."""

    def read():
        printed = {}
        for line in capsys.readouterr().out.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                printed[name] = float(value)
        return printed

    return read
