# ============================================================================
# datasheet.py -- datasheet from the last sign-off runs
# ============================================================================
"""Every figure of the specification from the sign-off reports.

Reads the report folders that `signoff run` leaves (report.json and
spec/values.csv), gives each row of both configurations with its limit
and the run's verdict, names the run, its corners and whether the figure came from the
model, the schematic or the extracted layout, prints the table and writes
doc/datasheet.md with its plots. A missing or unreadable report fails.
"""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[1]

CONFIGURATIONS = ("laiflash", "slice")
DEFAULT_FOLDERS = {name: f"build/signoff/{name}" for name in CONFIGURATIONS}
DEFAULT_STARTUP = "build/startup/startup.ss_cold"
SAMPLE = re.compile(r"^(?P<corner>\S+?)(?: sample (?P<seed>\d+))?$")
COMMIT_SEARCH_DEPTH = 400

# Pins of the macro by name pattern (# stands for digits): direction, function
MACRO_PINS = {
    "vinp": ("analog input", "positive input at 0.8 V common mode, 800 mV full scale differential"),
    "vinn": ("analog input", "negative input"),
    "vrefp": ("analog input", "upper reference, 1.0 V through 20 ohm in the benches"),
    "vrefn": ("analog input", "lower reference, 0.6 V through 20 ohm in the benches"),
    "ibias": ("analog input", "bias current of 20 uA into the bias block"),
    "clk": ("input", "sampling clock, 250 MHz with 50 ps edges through 50 ohm in the benches"),
    "cal": ("input", "calibration from the logic's cal, which puts every comparator at zero input"),
    "clk_dig": ("output", "clock of the logic, rising with the falling edge of clk"),
    "t#": ("output", "thermometer bit of comparator Tk, whose threshold is (k - 8) x 50 mV"),
    "tp#_#": ("input", "trim bit b of comparator Tk on the positive side, from the logic's trim_p"),
    "tn#_#": ("input", "trim bit b of comparator Tk on the negative side, from the logic's trim_n"),
    "vdd": ("supply", "1.62 to 1.98 V"),
    "vss": ("supply", "ground"),
}

# Ports of the logic: function
LOGIC_PORTS = {
    "clk": "clock, from the macro's clk_dig",
    "rst_n": ("active-low reset, whose release starts the calibration; released at least the wait of section 5 "
              "after power-up, and with no synchronizer, a quarter period before a rising clk_dig edge (the "
              "flow's input delay of 3.0 ns)"),
    "therm": "thermometer code, therm[k-1] from the macro's tk",
    "cal": "calibration, to the macro's cal",
    "cal_done": "high once calibration has finished, and the code is held at zero until it rises",
    "code": "binary output code",
    "trim_p": "positive trim magnitudes, four bits a comparator, to the macro's tp pins",
    "trim_n": "negative trim magnitudes, four bits a comparator, to the macro's tn pins",
}


class DatasheetError(Exception):
    """A report, configuration or run that cannot be read."""


class Figure(NamedTuple):
    """One value of a row: where it was measured and what."""

    where: str
    value: float


class Row(NamedTuple):
    """One line of the datasheet."""

    configuration: str
    name: str
    about: str
    limit: str
    value: str
    unit: str
    corners: str
    source: str
    status: str
    pending: str
    run: str


class Run(NamedTuple):
    """One sign-off report folder with its configuration."""

    name: str
    folder: pathlib.Path
    report: dict
    values: dict
    configuration: dict
    commit: str


# ---------------------------------------------------------------- configuration
def _merge(target, addition):
    for key, value in addition.items():
        if isinstance(value, list) and isinstance(target.get(key), list):
            target[key] = target[key] + value
        elif isinstance(value, dict) and isinstance(target.get(key), dict):
            _merge(target[key], value)
        else:
            target[key] = value
    return target


def read_configuration(path, root=ROOT):
    """A sign-off configuration with its included files merged in."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable configuration ({error})") from None
    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for include in includes:
        _merge(merged, read_configuration(pathlib.Path(root) / include, root))
    return _merge(merged, data)


def _as_list(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


def drawn_cells(configuration):
    """Cells with a layout, from [[cell]] or from the library's layout key."""
    library = configuration.get("library", {})
    layouts = {}
    if library.get("layout"):
        for cell in _as_list(library.get("cells")):
            layouts[cell] = library["layout"].replace("{cell}", cell)
    for cell in configuration.get("cell", []):
        if "layout" in cell:
            if cell["layout"]:
                layouts[cell["name"]] = cell["layout"]
            else:
                layouts.pop(cell["name"], None)
    return layouts


def find_bench(configuration, name):
    for bench in configuration.get("bench", []):
        if bench.get("name") == name:
            return bench
    return None


def bench_cells(configuration, bench, root=ROOT):
    """Cells a bench simulates: its cell key, or the cells its deck instantiates."""
    if "cell" in bench:
        return _as_list(bench["cell"])
    cells = _as_list(configuration.get("library", {}).get("cells"))
    if "deck" not in bench:
        return []
    try:
        deck = (pathlib.Path(root) / bench["deck"]).read_text(errors="replace")
    except OSError:
        return cells
    # Continuation lines join their instance first
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    instances = set()
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            named = [token for token in tokens[1:] if "=" not in token]
            if named:
                instances.add(named[-1])
    return [cell for cell in cells if cell in instances]


def figure_source(configuration, bench_name, inputs=None, root=ROOT):
    """model, logic, flow, extracted or schematic, from the bench's definition.

    A command bench named model is the model, whatever cells it lists. A
    bench whose cells include a drawn one is extracted, unless the run's
    inputs show that its layout was not there.
    """
    bench = find_bench(configuration, bench_name)
    if bench is None:
        return "no bench"
    if bench_name == "model" and "command" in bench:
        return "model"
    if bench_name in ("logic", "flow"):
        return bench_name
    layouts = drawn_cells(configuration)
    drawn = [cell for cell in bench_cells(configuration, bench, root) if cell in layouts]
    if not drawn:
        return "schematic"
    if inputs is not None and not all(layouts[cell] in inputs for cell in drawn):
        return "schematic (layout not in the run)"
    return "extracted"


# ---------------------------------------------------------------- reports
def read_values(folder):
    """spec/values.csv of a report folder: row name to its figures."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return {}
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no row, where and value columns")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
                if not math.isfinite(value) or not line["row"] or not line["where"]:
                    raise DatasheetError(f"{path}:{number}: garbled line")
                values.setdefault(line["row"], []).append(Figure(line["where"], value))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    return values


def read_report(folder):
    """report.json of a sign-off report folder, checked for its parts."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report; run signoff first or give its folder")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key} in the report")
    for check, body in report["checks"].items():
        if not isinstance(body, dict) or not isinstance(body.get("items", []), list):
            raise DatasheetError(f"{path}: check {check} is garbled")
        for item in body.get("items", []):
            if not isinstance(item, dict) or "name" not in item or "status" not in item:
                raise DatasheetError(f"{path}: an item of {check} is garbled")
    return report


def read_pending(path):
    """signoff/pending: key to reason, in file order."""
    pending = {}
    path = pathlib.Path(path)
    if not path.is_file():
        return pending
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, key):
    if key in pending:
        return pending[key]
    for pattern, reason in pending.items():
        if "*" in pattern and fnmatch.fnmatchcase(key, pattern):
            return reason
    return ""


def source_commit(inputs, root=ROOT, made=None):
    """The commit that the run's committed inputs came from.

    The report holds a digest of each input, not the commit, so the history
    is searched for commits whose files equal those digests; files under
    build/ are never committed and are left out. Of those, the newest made
    no later than the run's start (made, in seconds since the epoch) is
    taken, or else the newest.
    """
    paths = sorted(path for path in inputs if not path.startswith("build/"))
    if not paths:
        return "unknown (no committed input)"

    def git(*arguments):
        return subprocess.run(["git", "-C", str(root), *arguments], capture_output=True,
                              check=True).stdout

    matching = []
    try:
        history = git("log", f"--max-count={COMMIT_SEARCH_DEPTH}", "--format=%H %ct", "HEAD").decode().split("\n")
        digests = {}
        for line in filter(None, history):
            commit, stamp = line.split()
            listing = git("ls-tree", "-r", commit, "--", *paths).decode().splitlines()
            blobs = {entry.split("\t", 1)[1]: entry.split()[2] for entry in listing}
            if set(blobs) != set(paths):
                continue
            for blob in blobs.values():
                if blob not in digests:
                    digests[blob] = hashlib.sha256(git("cat-file", "blob", blob)).hexdigest()
            if all(digests[blobs[path]] == inputs[path] for path in paths):
                matching.append((commit[:7], int(stamp)))
    except (OSError, ValueError, subprocess.CalledProcessError, IndexError):
        return "unknown (no git history)"
    if not matching:
        return "unknown (no commit matches the run's inputs)"
    earlier = [commit for commit, stamp in matching if made is None or stamp <= made]
    return earlier[0] if earlier else matching[0][0]


def read_run(name, folder, root=ROOT, configurations=None):
    """A report folder with its configuration, signoff/NAME.toml under
    configurations (the project's root unless given)."""
    folder = pathlib.Path(folder)
    configurations = pathlib.Path(configurations or root)
    report = read_report(folder)
    if report["name"] != name:
        raise DatasheetError(f"{folder}/report.json: a run of {report['name']}, not of {name}")
    configuration = read_configuration(configurations / "signoff" / f"{name}.toml", configurations)
    inputs = report.get("inputs") if isinstance(report.get("inputs"), dict) else {}
    # signoff leaves its .signoff mark when the run starts
    made = min((folder / name).stat().st_mtime for name in (".signoff", "report.json")
               if (folder / name).is_file())
    return Run(name, _relative(folder, root), report, read_values(folder), configuration,
               source_commit(inputs, root, made))


def _relative(folder, root):
    try:
        return folder.resolve().relative_to(pathlib.Path(root).resolve())
    except ValueError:
        return folder


# ---------------------------------------------------------------- judging
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) if parts else "reported"


def stretch_status(report, name):
    """A stretch row's verdict, as the sign-off run's note words it."""
    for note in report["checks"].get("spec", {}).get("notes", []):
        match = re.match(rf"stretch row {re.escape(name)}, (met|missed|not measured)\b", note)
        if match:
            return {"missed": "unmet"}.get(match.group(1), match.group(1))
    return "not run"


def worst(row, figures):
    """The figure farthest on the wrong side of the limit (the largest for a lone max)."""
    if "max" in row or "min" not in row:
        return max(figures, key=lambda figure: figure.value)
    return min(figures, key=lambda figure: figure.value)


def corner_text(figures):
    corners = {}
    for figure in figures:
        match = SAMPLE.match(figure.where)
        corner = match.group("corner") if match else figure.where
        seeds = corners.setdefault(corner, set())
        if match and match.group("seed"):
            seeds.add(match.group("seed"))
    return ", ".join(f"{corner} ({len(seeds)} seeds)" if seeds else corner
                     for corner, seeds in corners.items())


def number_text(value):
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.6g}"


def _items(report, check):
    return {item["name"]: item for item in report["checks"].get(check, {}).get("items", [])}


def spec_rows(run, pending, root=ROOT):
    """Each [[spec]] row of a run's configuration, with the run's verdict."""
    rows = []
    items = _items(run.report, "spec")
    inputs = run.report.get("inputs") if isinstance(run.report.get("inputs"), dict) else None
    label = f"{run.folder} at {run.commit}"
    for spec in run.configuration.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".", 1)[0]
        figures = run.values.get(name, [])
        if not figures and f"spec.{name}" in run.report["figures"] and name in items:
            value = run.report["figures"][f"spec.{name}"]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{run.folder}/report.json: figure spec.{name} is {value!r}")
            figures = [Figure(_where_from_text(items[name].get("text", "")), float(value))]
        stretch = bool(spec.get("stretch"))
        item = items.get(name)
        if item is not None:
            if item["status"] == "pass":
                status = "met"
            elif item["status"] == "fail":
                status = "unmet" if figures else "not measured"
            else:
                status = item["status"]
        elif stretch:
            status = stretch_status(run.report, name)
        else:
            status = "not run"
        if stretch:
            status += " (stretch)"
        reason = pending_reason(pending, f"{run.name}:spec:{name}")
        if not reason and item is not None and status != "met":
            reason = item.get("pending", "")
        if figures:
            worst_figure = worst(spec, figures)
            value = number_text(worst_figure.value)
            if len(figures) > 1:
                low = min(figure.value for figure in figures)
                high = max(figure.value for figure in figures)
                if low != high:
                    value += f" ({number_text(low)} to {number_text(high)})"
        else:
            value = "none"
        rows.append(Row(run.name, name, spec.get("about", ""), limit_text(spec), value,
                        spec.get("unit", ""), corner_text(figures) if figures else "",
                        figure_source(run.configuration, bench, inputs, root), status, reason, label))
    return rows


def _where_from_text(text):
    match = re.search(r"\bat (\S+(?: sample \d+)?)", text)
    return match.group(1).rstrip(";,") if match else "unknown"


def layout_rows(run, pending):
    """DRC, LVS and the recorded area of each drawn cell."""
    rows = []
    label = f"{run.folder} at {run.commit}"
    drawn = drawn_cells(run.configuration) if run.configuration.get("kind") == "analog" else {}
    for check in ("drc", "lvs"):
        items = _items(run.report, check)
        for name in list(drawn) + [name for name in items if name not in drawn]:
            item = items.get(name)
            if item is None:
                status, text = "not run", "none"
            else:
                status = {"pass": "met", "fail": "unmet"}.get(item["status"], item["status"])
                text = item.get("text", "")
            limit = "no violation" if check == "drc" else "match"
            rows.append(Row(run.name, f"{check}:{name}", f"{check.upper()} of the drawn {name}",
                            limit, text, "", "", "drawn", status,
                            pending_reason(pending, f"{run.name}:{check}:{name}"), label))
    for goal in run.configuration.get("goal", []):
        figure = goal["figure"]
        value = run.report["figures"].get(figure)
        if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise DatasheetError(f"{run.folder}/report.json: figure {figure} is {value!r}")
        bounded = "min" in goal or "max" in goal
        if value is None:
            status = "not measured"
        elif bounded:
            item = _items(run.report, "goals").get(figure)
            status = {"pass": "met", "fail": "unmet"}.get(item["status"], item["status"]) if item else "not run"
        else:
            status = "recorded"
        unit = "um2" if figure.endswith("_um2") else ""
        rows.append(Row(run.name, f"goal:{figure}", f"goal {figure}", limit_text(goal),
                        "none" if value is None else number_text(value), unit, "", "drawn", status,
                        pending_reason(pending, f"{run.name}:goals:{figure}"), label))
    return rows


def fault_rows(run, pending):
    """Each planted [[fault]] and whether its check caught it."""
    rows = []
    label = f"{run.folder} at {run.commit}"
    items = _items(run.report, "faults")
    for fault in run.configuration.get("fault", []):
        name = fault.get("name") or pathlib.Path(fault.get("patch", "fault")).stem
        item = items.get(name)
        if item is None:
            status = "not run"
        else:
            status = {"pass": "caught", "fail": "not caught"}.get(item["status"], item["status"])
        rows.append(Row(run.name, f"fault:{name}", f"fault {name}", f"fails {fault.get('fails', 'its check')}",
                        item.get("text", "") if item else "none", "", "",
                        "planted", status, pending_reason(pending, f"{run.name}:faults:{name}"), label))
    return rows


def unbuilt_fault_rows(pending):
    """Faults that the pending list names as not yet planted."""
    return [Row("", f"fault:{key.removeprefix('fault_')}", "fault not planted", "", "none", "", "",
                "none", "not built", reason, "")
            for key, reason in pending.items() if ":" not in key and key.startswith("fault")]


def collect(runs, pending, root=ROOT):
    rows = []
    for run in runs:
        rows += spec_rows(run, pending, root) + layout_rows(run, pending) + fault_rows(run, pending)
    return rows + unbuilt_fault_rows(pending)


# ---------------------------------------------------------------- printing
def print_rows(rows, stream=None):
    stream = stream or sys.stdout
    headings = ("Row", "Limit", "Value", "Unit", "Corners", "Source", "Status", "Run")
    table = [(f"{row.configuration}:{row.name}" if row.configuration else row.name, row.limit,
              row.value if len(row.value) <= 48 else row.value[:45] + "...", row.unit,
              row.corners, row.source, row.status, row.run) for row in rows]
    widths = [max(len(str(line[index])) for line in [headings] + table) for index in range(len(headings))]
    for line in [headings] + table:
        stream.write("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() + "\n")
    for row in rows:
        if row.pending and row.status not in ("met", "met (stretch)", "caught", "recorded"):
            key = f"{row.configuration}:{row.name}" if row.configuration else row.name
            stream.write(f"pending {key}: {row.pending}\n")


# ---------------------------------------------------------------- main
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet",
                                     description="Datasheet from the last sign-off runs.")
    for name in CONFIGURATIONS:
        parser.add_argument(f"--{name}", default=DEFAULT_FOLDERS[name], metavar="FOLDER",
                            help=f"report folder of signoff/{name}.toml (default {DEFAULT_FOLDERS[name]})")
    parser.add_argument("--startup", default=DEFAULT_STARTUP, metavar="FOLDER",
                        help=f"signoff sim folder of startup/startup.toml (default {DEFAULT_STARTUP})")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/datasheet.md",
                        help="datasheet to write; an empty string writes none")
    parser.add_argument("--plots", default="doc/datasheet", help="folder of the datasheet's plots")
    parser.add_argument("--root", default=str(ROOT), help="the project's root")
    parser.add_argument("--configurations", default=None, metavar="FOLDER",
                        help="folder whose signoff/NAME.toml the runs were made with (default the root)")
    options = parser.parse_args(arguments)
    root = pathlib.Path(options.root)

    try:
        runs = [read_run(name, root / getattr(options, name), root, options.configurations)
                for name in CONFIGURATIONS]
        pending = read_pending(root / options.pending)
        rows = collect(runs, pending, root)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_rows(rows)
    if options.output:
        from measure import datasheet_document
        try:
            datasheet_document.write(runs, rows, pending, root / options.output, root / options.plots,
                                     root, command=_command_line(options), startup=options.startup)
        except DatasheetError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


def _command_line(options):
    words = ["python3", "-m", "measure.datasheet"]
    for name in CONFIGURATIONS:
        if getattr(options, name) != DEFAULT_FOLDERS[name]:
            words += [f"--{name}", getattr(options, name)]
    if options.startup != DEFAULT_STARTUP:
        words += ["--startup", options.startup]
    if options.configurations:
        words += ["--configurations", options.configurations]
    return shlex.join(words)


if __name__ == "__main__":
    sys.exit(main())
