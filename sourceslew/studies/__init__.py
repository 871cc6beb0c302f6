"""The project's own accuracy studies."""

from pathlib import Path

from sourceslew.characterise import library
from sourceslew.characterise.flow import CharacteriseError
from sourceslew.liberty.reader import read_library


def written_library(lib_dir, corner, study, sample=False):
    """The written library of a corner, or its sample library, with its path; a missing file fails the study."""
    path = Path(lib_dir) / f"{library.library_name(corner, sample)}.lib"
    if not path.is_file():
        raise CharacteriseError(f"{study}: library {path} is missing")
    return path, read_library(path)


def finish(lines, report):
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)
