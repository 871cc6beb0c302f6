"""Output paths: a command writes a new file, one of its own defaults, or over a file its own
subcommand wrote, and a refused run creates nothing."""

import fcntl
import json
import os
import re
from pathlib import Path

from sourceslew import config as configuration
from sourceslew.liberty.reader import parse_file

RECORD = Path("build") / "written.json"

# how a first line names its writer ("written by `sourceslew study pincap ...`"), and a library's comment
NAMED = re.compile(r"by `sourceslew (study [a-z]+|[a-z]+)\b")
MADE = re.compile(r"made by: sourceslew ([a-z]+)\b")


class OutputError(ValueError):
    pass


def folder_check(folder, option):
    """Refuse a folder that could not be made or written, without making it."""
    folder = Path(folder)
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise OutputError(f"{option}: cannot write in {folder}: {existing} is a file")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise OutputError(f"{option}: cannot write in {folder}: {existing} is not writable")


def file_check(path, option):
    """Refuse a file that could not be written after the run: a folder of its name, a file that
    cannot be written, or a folder that cannot be made or written."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{option}: {path} is a folder, not a file")
    if path.exists() and not os.access(path, os.W_OK):
        raise OutputError(f"{option}: cannot write {path}")
    folder_check(path.parent, option)


def writer(path):
    """Where a file names its writer, and the subcommand it names or None.

    A Liberty file names it in its first comment ("made by:", or "rescaled:" for a copy in other
    units), and any other text file on its first line.
    """
    with open(path, encoding="utf-8", errors="replace") as stream:
        first = stream.readline()
        if first.strip() != "/*":
            found = NAMED.search(first)
            return "its first line", found.group(1) if found else None
        named = None
        for line in stream:
            text = line.strip()
            if text.startswith("*/"):
                break
            if text.startswith("rescaled:"):
                named = "rescale"
            elif named is None and (made := MADE.match(text)):
                named = made.group(1)
        return "its first comment", named


def refusal(option, path, subcommand, where, found):
    named = f"names sourceslew {found}" if found else "names no sourceslew command"
    return OutputError(f"{option}: {path} was not written by sourceslew {subcommand} ({where} {named})")


def same(path, other):
    return Path(path).resolve() == Path(other).resolve()


def record_path():
    return configuration.repository() / RECORD


def read_record(path):
    """{resolved path: subcommand} of the files written in formats without a comment line."""
    if not path.is_file():
        return {}
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise OutputError(f"{path} is not a record of written files: {error}") from None
    if not isinstance(found, dict) or not all(isinstance(value, str) for value in found.values()):
        raise OutputError(f"{path} is not a record of written files: not an object of paths and subcommands")
    return found


def record(path, subcommand):
    """Add a written file to the record, and drop the files that are gone."""
    target = record_path()
    target.parent.mkdir(parents=True, exist_ok=True)
    # the lock keeps two commands that finish together from losing each other's entries
    with open(target.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = {name: who for name, who in read_record(target).items() if Path(name).exists()}
        kept[str(Path(path).resolve())] = subcommand
        temporary = target.with_suffix(".tmp")
        temporary.write_text(json.dumps(kept, indent=1, sort_keys=True) + "\n")
        os.replace(temporary, target)


def check(path, option, subcommand, default=None, inputs=(), recorded=False):
    """Refuse an output that is an input of the command, or an existing file that is not the
    option's default (a path in the repository) and that the same subcommand did not write.

    recorded names a format without a comment line (JSON, PNG), whose writer is looked up in the
    record under build/.
    """
    file_check(path, option)
    path = Path(path)
    for name, source in inputs:
        if same(path, source):
            raise OutputError(f"{option}: {path} is the file that {name} reads")
    owners = read_record(record_path()) if recorded else {}
    if not path.exists() or (default is not None and same(path, configuration.repository() / default)):
        return
    if recorded:
        where, found = "the record of written files", owners.get(str(path.resolve()))
    else:
        where, found = writer(path)
    if found != subcommand:
        raise refusal(option, path, subcommand, where, found)


def library_check(path, option, name, asked, other):
    """Refuse a library file that this run could not replace: one that sourceslew characterise did
    not write, another library, or one that holds a cell the run is not asked for (R35)."""
    file_check(path, option)
    path = Path(path)
    if not path.exists():
        return
    where, found = writer(path)
    if found != "characterise":
        raise refusal(option, path, "characterise", where, found)
    try:
        libraries = parse_file(path, keep_cell=lambda cell: False).libraries()
    except ValueError as error:
        raise OutputError(f"{option}: {path} cannot be read: {' '.join(str(error).split())}") from None
    if len(libraries) != 1:
        raise OutputError(f"{option}: {path} holds {len(libraries)} library groups, not one")
    [library] = libraries
    if library.name != name:
        raise OutputError(f"{option}: {path} holds library {library.name}, not {name}")
    held = sorted({group.name.split("__")[-1] for group in library.groups("cell")} - set(asked))
    if held:
        raise OutputError(f"{option}: {path} holds {', '.join(held)}, which this run is not asked for; "
                          f"{other}")
