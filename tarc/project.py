"""Where the project's files are, and which cells it holds."""

import os
import tomllib
from pathlib import Path

from . import TarcError

CONFIG = Path("signoff") / "tarc.toml"


def root(start=None):
    """The project's root: the nearest folder upwards that holds signoff/tarc.toml."""
    here = Path(start or os.getcwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / CONFIG).is_file():
            return folder
    raise TarcError(f"no {CONFIG} found in {here} or above; run tarc from the project")


def read_toml(path, shown=None):
    """A TOML file's table; a missing or garbled file stops the command, naming it as shown."""
    shown = shown or path
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TarcError(f"{shown} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TarcError(f"{shown} cannot be read: {error}") from None


def config(project):
    return read_toml(project / CONFIG)


def cells(project):
    """The drawn cells, in the order that signoff/tarc.toml lists them."""
    names = config(project).get("library", {}).get("cells")
    if not names:
        raise TarcError(f"{project / CONFIG} lists no cells under [library]")
    return list(names)


def select(project, names, everything):
    known = cells(project)
    if everything:
        if names:
            raise TarcError("give cell names or --all, not both")
        return known
    if not names:
        raise TarcError("name a cell, or give --all")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise TarcError(f"not a cell of this library: {', '.join(unknown)}")
    return list(names)


def build_dir(project, *parts):
    path = project.joinpath("build", *parts)
    path.mkdir(parents=True, exist_ok=True)
    return path


def pending_keys(project):
    """The keys of signoff/pending's rows; none without the file."""
    path = Path(project) / "signoff" / "pending"
    if not path.is_file():
        return set()
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.add(words[0])
    return keys
