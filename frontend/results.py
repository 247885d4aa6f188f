"""The datasheet's results table, from the signoff results in a build folder."""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SPECIFICATION_SUFFIX = ".limits.toml"

# benches whose figures come from the Verilog-A model, fitted to the netlists that signoff gives them
MODEL_BENCHES = {"model", "model_fit"}


class ResultsError(ValueError):
    """Results that can't give a trustworthy table."""


# configurations

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such configuration")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def load_configuration(path, project):
    """One configuration with its includes: rows, corners, vars and library."""
    configuration = {
        "file": Path(path).relative_to(project).as_posix(),
        "rows": [],
        "corners": [],
        "vars": {},
        "library": {},
    }
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = read_toml(current)
        if current == Path(path):
            configuration["name"] = data.get("name", current.name.removesuffix(".toml"))

        includes = data.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        pending.extend(project / include for include in includes)

        own = not current.name.endswith(SPECIFICATION_SUFFIX)
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise ResultsError(f"{current}: a [[spec]] without name or figure")
            configuration["rows"].append(dict(spec, own=own))
        configuration["corners"].extend(corner["name"] for corner in data.get("corner", []))
        configuration["vars"].update(data.get("vars", {}))
        configuration["library"].update(data.get("library", {}))

    names = [row["name"] for row in configuration["rows"]]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ResultsError(f"{path}: rows named twice: {', '.join(doubled)}")
    return configuration


def configurations(project):
    """Every configuration that CI signs off: signoff/*.toml, less the limits files."""
    project = Path(project)
    paths = sorted(
        path for path in (project / "signoff").glob("*.toml") if not path.name.endswith(SPECIFICATION_SUFFIX)
    )
    if not paths:
        raise ResultsError(f"{project / 'signoff'}: no configurations")
    loaded = [load_configuration(path, project) for path in paths]

    # the configuration that holds the specification's rows comes first
    return sorted(loaded, key=lambda configuration: all(row["own"] for row in configuration["rows"]))


def configured_pattern(configuration):
    """The [library] extracted path as a glob, with [vars] filled in."""
    pattern = configuration["library"].get("extracted", "")
    for name, value in configuration["vars"].items():
        pattern = pattern.replace(f"${name}", str(value))
    return pattern.replace("{cell}", "*")


# results

WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+))?(?P<at>(?: \w+=\S+)*)$")


def read_values(path, configuration):
    """values.csv as a list of dicts, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    rows = {row["name"]: row for row in configuration["rows"]}
    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise ResultsError(f"{path}: header {header} is not {VALUES_HEADER}")
        for number, fields in enumerate(reader, start=2):
            where = f"{path}:{number}"
            if len(fields) != len(VALUES_HEADER):
                raise ResultsError(f"{where}: {len(fields)} fields where {len(VALUES_HEADER)} were written")
            name, place, text, unit, netlist = fields
            if name not in rows:
                raise ResultsError(f"{where}: row {name} is in no [[spec]] of {configuration['file']}")
            try:
                value = float(text)
            except ValueError:
                raise ResultsError(f"{where}: unreadable number {text!r}") from None
            if not math.isfinite(value):
                raise ResultsError(f"{where}: value is not finite")
            match = WHERE.match(place)
            if not match:
                raise ResultsError(f"{where}: unreadable place {place!r}")
            if match["corner"] not in configuration["corners"]:
                raise ResultsError(f"{where}: corner {match['corner']} is not one of {configuration['file']}")
            expected = rows[name].get("unit")
            if expected is not None and unit != expected:
                raise ResultsError(f"{where}: unit {unit} where the row has {expected}")
            sampled = "samples" in rows[name]
            if sampled != (match["sample"] is not None):
                raise ResultsError(f"{where}: row {name} {'has' if sampled else 'has no'} samples, but {place!r}")
            values.append(
                {
                    "row": name,
                    "corner": match["corner"],
                    "at": match["at"].strip(),
                    "value": value,
                    "netlist": netlist,
                }
            )
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    try:
        report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ResultsError(f"{path}: no spec check") from None
    return report


def netlist_of(kind, configuration, report, source):
    """extracted or schematic, from the netlist column of values.csv.

    Each claim is checked against report.json. layout means that signoff extracted the drawn
    cells itself, so its pex check must have passed. configured means the netlist that the
    configuration's [library] extracted key names (build/merged, our merge of Magic's
    extraction), so a file of that path must be among the report's inputs. schematic means the
    cells' SPICE files.
    """
    if kind == "schematic":
        return "schematic"
    if kind == "layout":
        if report["checks"].get("pex", {}).get("status") != "pass":
            raise ResultsError(f"{source}: figures from the layout, but signoff's pex check did not pass")
        return "extracted"
    if kind == "configured":
        pattern = configured_pattern(configuration)
        if not pattern:
            raise ResultsError(f"{source}: configured netlist, but {configuration['file']} sets no extracted path")
        if not any(fnmatch.fnmatch(name, pattern) for name in report.get("inputs", {})):
            raise ResultsError(f"{source}: configured netlist, but no input matches {pattern}")
        return "extracted"
    raise ResultsError(f"{source}: unknown netlist {kind!r}")


def verdicts(report):
    """Row name to verdict, from the spec items and the stretch rows' notes."""
    spec = report["checks"]["spec"]
    found = {}
    for item in spec["items"]:
        if item.get("status") == "pass":
            found[item["name"]] = "met"
        elif item.get("pending"):
            found[item["name"]] = "open"
        else:
            found[item["name"]] = "missed"
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (\w+)", note)
        if match:
            found[match[1]] = "stretch, " + match[2]
    return found


def summarize(row, values):
    """Least, typical and most of one row, with the runs that they cover."""
    numbers = [value["value"] for value in values]
    corners = []
    for value in values:
        if value["corner"] not in corners:
            corners.append(value["corner"])
    if "samples" in row:
        counts = {corner: sum(value["corner"] == corner for value in values) for corner in corners}
        runs = "; ".join(f"{count} samples at {corner}" for corner, count in counts.items())
        return min(numbers), None, max(numbers), runs
    typical = [value for value in values if value["corner"] == "tt"]
    settings = sorted({value["at"] for value in values if value["at"]})
    if len(typical) > 1 and len({value["at"] for value in typical}) < len(typical):
        raise ResultsError(f"row {row['name']}: {len(typical)} values at tt")
    # a row run at several settings has no one typical value; its least and most cover them all
    typical = [value["value"] for value in typical] if len(typical) == 1 else []
    runs = ", ".join(corners)
    if settings:
        runs += ", at " + " and ".join(settings)
    return min(numbers), (typical[0] if typical else None), max(numbers), runs


def collect(build, project):
    """Every row of every configuration, in the order of its configuration."""
    build = Path(build)
    table = []
    for configuration in configurations(project):
        folder = build / "signoff" / configuration["name"]
        values = read_values(folder / "spec" / "values.csv", configuration)
        report = read_report(folder / "report.json")
        verdict = verdicts(report)

        abouts = {}
        for row in configuration["rows"]:
            abouts.setdefault(row["figure"], row.get("about"))

        # specification's rows first, each group in file order
        for row in sorted(configuration["rows"], key=lambda row: row["own"]):
            mine = [value for value in values if value["row"] == row["name"]]
            name = row["name"]
            if name not in verdict:
                raise ResultsError(f"{folder / 'report.json'}: no verdict for row {name}")
            entry = {
                "name": name,
                "about": row.get("about") or abouts[row["figure"]] or row.get("reason") or row["figure"],
                "limit": limit_text(row),
                "unit": row.get("unit", ""),
                "configuration": configuration["file"],
                "bench": row["figure"].split(".")[0],
                "own": row["own"],
                "stretch": bool(row.get("stretch")),
                "verdict": verdict[name],
            }
            if not mine:
                if verdict[name] == "met":
                    raise ResultsError(f"{folder}: row {name} is met in report.json but has no value")
                entry.update(least=None, typical=None, most=None, runs="", netlist="", verdict="not measured")
            else:
                least, typical, most, runs = summarize(row, mine)
                kinds = " and ".join(sorted({netlist_of(value["netlist"], configuration, report, folder) for value in mine}))
                if entry["bench"] in MODEL_BENCHES:
                    kinds = f"model, fitted to and compared with the {kinds} netlist"
                entry.update(least=least, typical=typical, most=most, runs=runs, netlist=kinds)
            table.append(entry)
    return table


# output

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def number(value):
    """Four significant digits, trailing zeros kept."""
    if value is None:
        return ""
    return f"{value:#.4g}".rstrip(".")


def cell(text):
    return str(text).replace("\n", " ").strip() or " "


def list_table(title, entries):
    columns = ["row", "limit", "unit", "least", "tt", "most", "runs", "configuration, bench", "netlist", "result"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    lines.append("   * - " + columns[0])
    lines.extend(f"     - {column}" for column in columns[1:])
    for entry in entries:
        name = f"``{entry['name']}``" + (" (stretch)" if entry["stretch"] else "")
        fields = [
            name,
            entry["limit"],
            entry["unit"],
            number(entry["least"]),
            number(entry["typical"]),
            number(entry["most"]),
            entry["runs"],
            f"{entry['configuration']}, {entry['bench']}",
            entry["netlist"],
            entry["verdict"],
        ]
        lines.append(f"   * - {fields[0]}")
        lines.extend(f"     - {cell(field)}" for field in fields[1:])
    lines.append("")
    return lines


def render(table, command):
    specification = [entry for entry in table if not entry["own"]]
    own = [entry for entry in table if entry["own"]]
    lines = [f".. Generated by {command}; edit frontend/results.py rather than this file.", ""]
    lines.extend(list_table("Rows of the specification", specification))
    lines.extend(list_table("Rows of our own", own))
    lines.append("What each row measures:")
    lines.append("")
    for entry in table:
        lines.append(f"``{entry['name']}``")
        lines.append(f"   {cell(entry['about'])}")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", help="build folder that holds signoff/NAME/spec/values.csv and report.json")
    parser.add_argument("--project", default=".", help="project root with the signoff/ configurations")
    parser.add_argument("--out", default="doc/results.rst", help="file to write")
    args = parser.parse_args(argv)

    command = "python3 -m frontend.results " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        table = collect(args.build, Path(args.project).resolve())
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(render(table, command))
    print(f"results: {len(table)} rows into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
