import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
KEYS = {"kit", "limits", "targets"}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    corners: tuple[str, ...]  # every corner of the limits when the row names none
    samples: int
    stretch: bool


@dataclass
class Spec:
    design: Path
    kit: str
    limits: Path
    corners: dict[str, Corner]
    rows: dict[str, Row]
    targets: dict

    def target(self, name, corner=None):
        if name not in self.targets:
            raise SpecError(f"{self.design / 'spec.toml'}: no target {name}")
        value = self.targets[name]
        if not isinstance(value, dict):
            return value
        if corner is None:
            raise SpecError(f"{self.design / 'spec.toml'}: target {name} is given per corner, so it needs a corner")
        if corner not in value:
            raise SpecError(f"{self.design / 'spec.toml'}: target {name} has no value for corner {corner}")
        return value[corner]

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"{self.limits}: no row {name}")
        return self.rows[name]


# VALUES

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_toml(path, root):
    try:
        return tomllib.loads((root / path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"cannot read {path}: {error}") from error


def tables(data, key, path):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: {key} must be an array of tables, written [[{key}]]")
    return entries


def check_kit(data, path):
    kit = data.get("kit")
    if kit != KIT:
        raise SpecError(f"{path}: kit is {kit!r}, but jacsize works only on {KIT}")


# LIMITS

def read_limits(path, root=Path(".")):
    path = Path(path)
    data = read_toml(path, root)

    # Refuse include rather than ignore it, because this reader opens no other file and the rows or
    # corners held there would be lost without a word.
    if "include" in data:
        raise SpecError(f"{path}: include is not supported, so the limits must stand in one file")
    check_kit(data, path)

    corners = {}
    for corner in tables(data, "corner", path):
        name = corner.get("name")
        process = corner.get("process")
        vdd = corner.get("vdd")
        temp = corner.get("temp")
        if not isinstance(name, str) or not isinstance(process, str) or not finite(vdd) or not finite(temp):
            raise SpecError(
                f"{path}: a [[corner]] needs a name, a process, a numeric vdd and a numeric temp, got {corner}"
            )
        if name in corners:
            raise SpecError(f"{path}: corner {name} is listed twice")
        corners[name] = Corner(name, process, float(vdd), float(temp))
    if not corners:
        raise SpecError(f"{path} lists no [[corner]]")

    rows = {}
    for number, entry in enumerate(tables(data, "spec", path), 1):
        row = read_row(entry, number, path, corners)
        if row.name in rows:
            raise SpecError(f"{path}: row {row.name} is listed twice")
        rows[row.name] = row

    return data["kit"], corners, rows


def read_row(entry, number, path, corners):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise SpecError(f"{path}: [[spec]] number {number} has no name")
    where = f"{path}: row {name}"

    figure = entry.get("figure")
    if not isinstance(figure, str) or not figure:
        raise SpecError(f"{where} has no figure")

    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{where} has neither min nor max")
    for bound in ("min", "max"):
        if bound in entry and not finite(entry[bound]):
            raise SpecError(f"{where}: {bound} = {entry[bound]!r} is not a finite number")
    least = float(entry["min"]) if "min" in entry else None
    greatest = float(entry["max"]) if "max" in entry else None
    if least is not None and greatest is not None and least > greatest:
        raise SpecError(f"{where}: min {least:g} is above max {greatest:g}")

    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise SpecError(f"{where}: unit = {unit!r} is not a string")

    named = entry.get("corners", list(corners))
    if not isinstance(named, list) or not named or not all(isinstance(corner, str) for corner in named):
        raise SpecError(f"{where}: corners = {named!r} is not a list of corner names")
    unknown = [corner for corner in named if corner not in corners]
    if unknown:
        raise SpecError(f"{where} holds at {', '.join(unknown)}, which the limits do not list")

    samples = entry.get("samples", 0)
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 0:
        raise SpecError(f"{where}: samples = {samples!r} is not a count")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: stretch = {stretch!r} is neither true nor false")

    return Row(name, figure, least, greatest, unit, tuple(named), samples, stretch)


# DESIGN

def load(design, root=Path(".")):
    design = Path(design)
    path = design / "spec.toml"
    data = read_toml(path, root)

    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)}")
    check_kit(data, path)
    limits = data.get("limits")
    if not isinstance(limits, str):
        raise SpecError(f"{path}: limits must name the limits file, got {limits!r}")

    kit, corners, rows = read_limits(limits, root)

    targets = {}
    given = data.get("targets", {})
    if not isinstance(given, dict):
        raise SpecError(f"{path}: targets must be a table")
    for name, value in given.items():
        targets[name] = read_target(name, value, path, corners)

    return Spec(design, kit, Path(limits), corners, rows, targets)


def read_target(name, value, path, corners):
    if not isinstance(value, dict):
        if not finite(value):
            raise SpecError(f"{path}: target {name} = {value!r} is not a finite number")
        return float(value)

    unknown = [corner for corner in value if corner not in corners]
    if unknown:
        raise SpecError(f"{path}: target {name} names {', '.join(unknown)}, which the limits do not list")
    missing = [corner for corner in corners if corner not in value]
    if missing:
        raise SpecError(f"{path}: target {name} has no value for {', '.join(missing)}")
    for corner, number in value.items():
        if not finite(number):
            raise SpecError(f"{path}: target {name} at {corner} = {number!r} is not a finite number")
    return {corner: float(value[corner]) for corner in corners}
