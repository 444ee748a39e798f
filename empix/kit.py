"""Kits and corners"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_FOLDER = Path(__file__).parent / "kits"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass(frozen=True)
class Kit:
    name: str
    library: Path
    init: tuple
    params: dict
    files: tuple
    process: dict
    res: dict
    cap: dict
    devices: dict
    sections: tuple = ()
    pdk: str = ""
    sweep: dict = None
    mismatch: dict = None

    def includes(self, corner):
        """Model files and library sections for a corner, in load order."""
        tables = (("process", self.process, corner.process),
                  ("res", self.res, corner.res),
                  ("cap", self.cap, corner.cap))
        words = {}
        for kind, table, key in tables:
            if key not in table:
                known = ", ".join(sorted(table))
                raise KitError(f"kit {self.name} has no {kind} corner '{key}' "
                               f"(corner {corner.name}; known: {known})")
            words[kind] = table[key]

        paths = []
        for pattern in self.files:
            path = self.library / pattern.format(**words)
            if not path.is_file():
                raise KitError(f"kit {self.name}: model file {path} is missing")
            paths.append(path)
        return paths, self._sections(words)

    def _sections(self, words):
        sections = []
        for entry in self.sections:
            path = self.library / entry["file"]
            if not path.is_file():
                raise KitError(f"kit {self.name}: model file {path} is missing")
            sections.append((path, entry["section"].format(**words)))
        return sections

    def header(self, corner, seed=1):
        """Deck lines that set up the models, temperature and supply."""
        lines = [f"* run at {corner.name}: {corner.process}, {corner.vdd:g} V, "
                 f"{corner.temp:g} C, res {corner.res}, cap {corner.cap}"]
        lines += [f".param {name}={value}" for name, value in self.params.items()]
        files, sections = self.includes(corner)
        lines += [f".include {path}" for path in files]
        lines += [f".lib {path} {section}" for path, section in sections]
        lines += [f".option seed={seed}",
                  f".temp {corner.temp:g}",
                  f".param vdd={corner.vdd:g}"]
        return lines


def known_kits():
    return sorted(path.stem for path in KIT_FOLDER.glob("*.toml"))


def _kit_file(name):
    """The kit file of a kit, named as empix or as signoff names it."""
    path = KIT_FOLDER / f"{name}.toml"
    if path.is_file():
        return path
    for path in sorted(KIT_FOLDER.glob("*.toml")):
        try:
            if tomllib.loads(path.read_text()).get("pdk") == name:
                return path
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"kit file {path} cannot be read: {error}") from error
    raise KitError(f"unknown kit '{name}': there is no {name}.toml in {KIT_FOLDER} "
                   f"(known kits: {', '.join(known_kits()) or 'none'})")


def _expand_text(text):
    # Leave no $NAME unresolved or empty, because ngspice would then read a wrong path.
    for name in re.findall(r"\$\{?(\w+)", text):
        if not os.environ.get(name):
            raise KitError(f"'{text}' names {name}, which is unset or empty (set PDK_ROOT to the PDK install)")
    return os.path.expandvars(text)


def _expand(text):
    return Path(_expand_text(text))


def load_kit(name):
    path = _kit_file(name)
    try:
        data = tomllib.loads(path.read_text())
        kit = Kit(name=data["name"],
                  library=_expand(data["library"]),
                  init=tuple(_expand_text(line) for line in data.get("init", ())),
                  params=dict(data.get("params", {})),
                  files=tuple(data["includes"]["files"]),
                  process=dict(data["process"]),
                  res=dict(data["res"]),
                  cap=dict(data["cap"]),
                  devices=dict(data.get("devices", {})),
                  sections=tuple(data.get("libraries", {}).get("sections", ())),
                  pdk=data.get("pdk", data["name"]),
                  sweep=data.get("sweep"),
                  mismatch=data.get("mismatch"))
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise KitError(f"kit file {path} cannot be read: {error!r}") from error

    if not kit.library.is_dir():
        raise KitError(f"kit {name}: model library {kit.library} is missing")
    return kit


def _read_toml(path, kind):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{kind} {path} cannot be read: {error}") from error


def load_corners(config_path, root=None):
    """Corners of a configuration or limits file and of the files it includes, by name, with the kit.

    Included paths are relative to the project's root, as signoff reads them.
    """
    path = Path(config_path)
    data = _read_toml(path, "corners file")
    kit_name = data.get("kit")

    # Gather the included files' corners first
    corners = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        if root is None:
            raise KitError(f"{path} includes {name}, and no project root was given to find it")
        other_kit, other = load_corners(Path(root) / name, root)
        if kit_name is not None and other_kit != kit_name:
            raise KitError(f"{path} is for kit {kit_name}, but {name} is for kit {other_kit}")
        kit_name = other_kit
        repeated = sorted(set(other) & set(corners))
        if repeated:
            raise KitError(f"{path}: corners {', '.join(repeated)} are named in two included files")
        corners.update(other)

    for table in data.get("corner", []):
        try:
            corner = Corner(name=table["name"],
                            process=table["process"],
                            vdd=float(table["vdd"]),
                            temp=float(table["temp"]),
                            res=table.get("res", "typical"),
                            cap=table.get("cap", "typical"))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"corners file {path}: corner {table} is incomplete: {error!r}") from error
        if corner.name in corners:
            raise KitError(f"{path} names corner {corner.name} again")
        corners[corner.name] = corner
    if not corners:
        raise KitError(f"corners file {path} lists no corners")
    if kit_name is None:
        raise KitError(f"corners file {path} names no kit")
    return kit_name, corners


def load_study_corners(limits_path, extra_path=None, root=None):
    """Corners of a configuration, joined by those of a study corners file for the same kit."""
    kit_name, corners = load_corners(limits_path, root)
    if extra_path is None:
        return kit_name, corners

    extra_kit, extra = load_corners(extra_path)
    if extra_kit != kit_name:
        raise KitError(f"corners file {extra_path} is for kit {extra_kit}, "
                       f"but {limits_path} is for kit {kit_name}")
    repeated = sorted(set(extra) & set(corners))
    if repeated:
        raise KitError(f"corners file {extra_path} names {', '.join(repeated)} again")
    return kit_name, {**corners, **extra}


def load_limits(limits_path):
    """Rows of a limits file, by name."""
    data = tomllib.loads(Path(limits_path).read_text())
    return {row["name"]: row for row in data.get("spec", [])}
