# Shared fixtures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))


@pytest.fixture
def post(capsys):
    """Run a post script on a log and return its exit code, output and errors."""
    def run(script, path):
        print(f"{script.__name__} {path.name}")
        code = script.main([str(path)])
        output = capsys.readouterr()
        print(output.out + output.err)
        return code, output.out, output.err
    return run
