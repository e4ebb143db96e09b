"""Process corners, as the locked specification gives them."""

from dataclasses import dataclass
from pathlib import Path

from . import TarcError
from .project import config, read_toml


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"tarc_{self.name}_{volts}V_{self.temp:g}C"


def corners(project):
    """The corners of signoff/tarc.toml and the files it includes, in their order."""
    entries = []
    settings = config(project)
    includes = settings.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for name in includes:
        entries += read_toml(Path(project) / name).get("corner", [])
    found = {}
    for entry in entries + settings.get("corner", []):
        merged = dict(found.get(entry.get("name"), {}))
        merged.update(entry)
        found[entry.get("name")] = merged
    result = []
    for name, entry in found.items():
        try:
            result.append(Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]),
                                 temp=float(entry["temp"]), res=entry.get("res", "typ"),
                                 cap=entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise TarcError(f"corner {name} lacks a process, vdd or temp in the specification") from None
    if not result:
        raise TarcError("the specification names no corner")
    return result


def corner_named(project, name):
    """The specification's corner of that name, or a failure naming it."""
    found = next((corner for corner in corners(project) if corner.name == name), None)
    if found is None:
        raise TarcError(f"no corner named {name} in the specification")
    return found


KIT_LIBERTY = {"tt": "typ", "ss": "slow"}     # the kit's Liberty name for each model corner


def kit_liberty(pdk_root, corner):
    """The kit's sg13g2_stdcell Liberty at a corner, or a failure naming the corner."""
    kind = KIT_LIBERTY.get(corner.process)
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    path = (Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{kind}_{volts}V_{corner.temp:g}C.lib")
    if kind is None or not path.is_file():
        raise TarcError(f"the kit has no Liberty for corner {corner.name} ({path.name})")
    return path
