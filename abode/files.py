# Project paths and outputs

import json
import os
import shutil
import tempfile
from pathlib import Path

from .errors import InputError

ROOT = Path(__file__).resolve().parent.parent


class ProjectPath(str):
    """A default path of the command line, which is taken from the project's root."""


def project(path):
    """A default path of the project, taken from its root wherever the command is started."""
    return ROOT / path


def shown(path):
    """A path as messages and notes name it, from the project's root where it lies inside."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def checkout_of(folder):
    """The abode checkout that holds folder, or None."""
    for candidate in (Path(folder).resolve(), *Path(folder).resolve().parents):
        manifest = candidate / "pyproject.toml"
        if manifest.is_file() and (candidate / "abode" / "cli.py").is_file():
            try:
                if 'name = "abode"' in manifest.read_text():
                    return candidate
            except OSError:
                return None
    return None


def cannot_write(path, error):
    reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
    return InputError(shown(path), f"cannot write ({reason}); nothing was put in place")


class Outputs:
    """Files rendered into a scratch folder and put in place together, only when every one of them is written.

    A folder named with exact() holds afterwards only the outputs among its files that match its patterns, so
    that the generated files of a cell that the new result no longer names are removed."""

    def __init__(self, prefix="abode-"):
        self.scratch = Path(tempfile.mkdtemp(prefix=prefix))
        self.staged = {}
        self.folders = []

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        shutil.rmtree(self.scratch, ignore_errors=True)

    def path(self, target):
        """The scratch path to render target into."""
        target = Path(target).absolute()
        staged = self.scratch / "files" / str(len(self.staged)) / target.name
        staged.parent.mkdir(parents=True)
        self.staged[target] = staged
        return staged

    def text(self, target, text):
        self.path(target).write_text(text)
        return target

    def json(self, target, note, body):
        """A generated JSON file whose first key is its note."""
        return self.text(target, json.dumps({"note": note, **body}, indent=1) + "\n")

    def exact(self, folder, *patterns):
        self.folders.append((Path(folder).absolute(), patterns))

    def stale(self):
        """Files in the exact folders that match their patterns and are not among the outputs."""
        found = []
        for folder, patterns in self.folders:
            if not folder.is_dir():
                continue
            for pattern in patterns:
                found += [path.absolute() for path in sorted(folder.glob(pattern))
                          if path.is_file() and path.absolute() not in self.staged]
        return list(dict.fromkeys(found))

    def place(self):
        """Copy every output beside its target, then rename all of them in place; returns (placed, removed)."""
        made, partials = [], []
        try:
            for target, staged in self.staged.items():
                if target.is_dir():
                    raise cannot_write(target, "it is a folder")
                for folder in reversed([target.parent, *target.parent.parents]):
                    if folder.exists() and not folder.is_dir():
                        raise cannot_write(target, f"{shown(folder)} is a file, not a folder")
                    if not folder.exists():
                        try:
                            folder.mkdir()
                        except OSError as error:
                            raise cannot_write(target, error)
                        made.append(folder)
                partial = target.with_name(target.name + ".partial")
                try:
                    shutil.copyfile(staged, partial)
                except OSError as error:
                    raise cannot_write(target, error)
                partials.append((partial, target))
            for folder, _ in self.folders:
                if folder.exists() and not os.access(folder, os.W_OK):
                    raise cannot_write(folder, "a stale file cannot be removed from it")
        except InputError:
            for partial, _ in partials:
                partial.unlink(missing_ok=True)
            for folder in reversed(made):
                try:
                    folder.rmdir()
                except OSError:
                    pass
            raise

        # Every output is written beside its target
        stale = self.stale()
        for partial, target in partials:
            os.replace(partial, target)
        for path in stale:
            path.unlink()
        return [target for _, target in partials], stale


def place_figure(drawn, path, prefix):
    """A matplotlib figure written through a scratch folder, in the format of its suffix (png without one)."""
    with Outputs(prefix) as outputs:
        # Name the format, so that a path without a suffix is written as given
        try:
            drawn.savefig(outputs.path(path), dpi=90, format=Path(path).suffix[1:].lower() or "png")
        except ValueError as error:
            raise cannot_write(path, error)
        placed, _ = outputs.place()
    return placed[0]
