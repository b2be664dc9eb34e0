# Input errors

import json
from pathlib import Path


class InputError(Exception):
    """A missing or garbled input, named by file and line."""

    def __init__(self, path, message, line=None):
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")
        self.path = path
        self.line = line


def line_of(text, key):
    """Number of the first line of a JSON text that names key, or None."""
    for number, line in enumerate(text.splitlines(), 1):
        if f'"{key}"' in line:
            return number
    return None


def read_json(path, what):
    """One JSON object from a file and its text; stops naming the file, and the line of garbled JSON."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, f"cannot read the {what} ({error.strerror})")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(path, f"garbled JSON: {error.msg}", error.lineno)
    if not isinstance(data, dict):
        raise InputError(path, f"the {what} must hold one JSON object", 1)
    return data, text
