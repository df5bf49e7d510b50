# Liberty errors from a sign-off run
import csv
import json
import statistics
from dataclasses import dataclass
from pathlib import Path


class InputError(Exception):
    pass


def bound(spice):
    return max(0.05 * abs(spice), 2.0)


@dataclass
class ArcError:
    name: str
    table: float
    spice: float

    @property
    def parts(self):
        return self.name.split("/")

    @property
    def cell(self):
        return self.parts[0]

    @property
    def corner(self):
        return self.parts[1]

    @property
    def quantity(self):
        return self.parts[2]

    @property
    def where(self):
        return "/".join(self.parts[2:])

    @property
    def error(self):
        return self.table - self.spice

    @property
    def percent(self):
        return 100 * self.error / self.spice

    @property
    def share(self):
        return abs(self.error) / bound(self.spice)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path} does not read: {error}")


def read_report(folder):
    path = Path(folder) / "report.json"
    report = read_json(path)
    checks = report.get("checks", {}) if isinstance(report, dict) else None
    if not isinstance(checks, dict) or "arcs" not in checks or "reference" not in checks:
        raise InputError(f"{path} has no arcs or reference check")
    items = checks["arcs"].get("items") if isinstance(checks["arcs"], dict) else None
    if not isinstance(items, list):
        raise InputError(f"{path} has no items in its arcs check")
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise InputError(f"{path} has an arcs item without a name: {item}")
    return report


def arc_items(report):
    return report["checks"]["arcs"]["items"]


def arc_errors(report):
    errors = []
    for item in arc_items(report):
        parts = item["name"].split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew"):
            continue
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise InputError(f"arcs item {item['name']} has no table_ps or ngspice_ps")
        table, spice = item["table_ps"], item["ngspice_ps"]
        if not isinstance(table, (int, float)) or not isinstance(spice, list) or not spice \
                or not all(isinstance(value, (int, float)) and value != 0 for value in spice):
            raise InputError(f"arcs item {item['name']} does not hold a table value and nonzero ngspice values")

        # Hold a default arc to the largest of its side states' values, as its
        # delay and slew tables take the worst state at every grid point
        errors.append(ArcError(item["name"], float(table), float(max(spice))))
    return errors


def worst(errors):
    found = None
    for error in errors:
        if found is None or error.share > found.share:
            found = error
    return found


def kit_errors(folder, corner):
    path = Path(folder) / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    errors = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"cell", "own_ps", "kit_ps"} <= set(reader.fieldnames):
            raise InputError(f"{path} has no cell, own_ps and kit_ps columns")
        for row in reader:
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise InputError(f"{path} line {reader.line_num} does not read: {row}")
            if kit == 0:
                raise InputError(f"{path} line {reader.line_num} has a kit value of zero")
            errors.setdefault(row["cell"], []).append(100 * (own - kit) / abs(kit))
    return errors


def median_size(values):
    return statistics.median(abs(value) for value in values)
