#!/usr/bin/env python3
"""Copy the results table of a sign-off run into the README, between its RESULTS markers.

A View column is added to every row: the view of the circuit that the row's bench simulated, read from the
header of that bench's cells.spice in the run folder ("extracted by the project" marks a cell simulated from
its extraction). signoff's own Status column says "on the schematic" whenever any block of a bench is
simulated from its netlist, so the column says which rows had the input stage extracted.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- RESULTS BEGIN -->"
END = "<!-- RESULTS END -->"
EXTRACTED = re.compile(r"^\* (\S+), extracted by the project\s*$")


class ResultsError(RuntimeError):
    pass


def table(text):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not re.match(r"\|\s*Row\s*\|", lines[0]):
        raise ResultsError("no results table in the run's table.md")
    return "\n".join(lines)


def row_benches(config):
    """Map each row's text (its `about`) to the bench of its figure, from a configuration and its include."""
    path = Path(config)
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows += tomllib.loads(Path(data["include"]).read_text()).get("spec", [])
    benches = {}
    for row in rows:
        if "about" not in row or "." not in row.get("figure", ""):
            raise ResultsError(f"row {row.get('name', '?')} has no about text or bench.figure")
        benches[row["about"]] = row["figure"].split(".", 1)[0]
    return benches


def circuitless(config):
    """Benches that simulate no circuit (the logic's testbenches and its flow), which signoff runs with no_corners."""
    data = tomllib.loads(Path(config).read_text())
    return frozenset(bench["name"] for bench in data.get("bench", []) if "no_corners" in bench)


def extracted_cells(cells_text):
    """The cells that a bench's cells.spice says were simulated from their extraction."""
    if not cells_text.startswith("* The cells of bench"):
        raise ResultsError("a cells.spice does not start with its header")
    return frozenset(m.group(1) for line in cells_text.splitlines() if (m := EXTRACTED.match(line)))


def bench_view(run, bench):
    """The view of one bench over every point that it ran; None when it did not run."""
    files = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not files:
        return None
    views = {extracted_cells(f.read_text()) for f in files}
    if len(views) != 1:
        raise ResultsError(f"bench {bench} ran with different extracted cells at different points")
    cells = views.pop()
    if not cells:
        return "schematic"
    return "extracted: " + ", ".join(sorted(cells)) + "; other blocks schematic"


def with_views(rows, benches, run, no_circuit=frozenset()):
    lines = rows.splitlines()
    out = [lines[0] + " View |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in benches:
            raise ResultsError(f"row '{about}' is not in the configuration")
        value = line.split("|")[3].strip()
        if benches[about] in no_circuit:
            out.append(f"{line} no circuit: logic or its flow |")
            continue
        view = bench_view(run, benches[about])
        if view is None:
            if value:
                raise ResultsError(f"row '{about}' has a value but bench {benches[about]} left no cells.spice")
            view = "not run"
        out.append(f"{line} {view} |")
    return "\n".join(out)


def insert(document, section):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise ResultsError("the document needs one pair of RESULTS markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{section}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/rovelle", help="folder of the sign-off run")
    parser.add_argument("--config", default="signoff/rovelle.toml", help="configuration that the run used")
    parser.add_argument("--doc", default="README.md")
    parser.add_argument("--title", required=True, help="sentence that names the run")
    args = parser.parse_args(argv)
    try:
        rows = table((Path(args.run) / "spec" / "table.md").read_text())
        rows = with_views(rows, row_benches(args.config), args.run, circuitless(args.config))
        document = Path(args.doc).read_text()
        Path(args.doc).write_text(insert(document, f"{args.title}\n\n{rows}"))
    except (OSError, tomllib.TOMLDecodeError, ResultsError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
