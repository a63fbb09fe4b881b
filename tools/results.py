#!/usr/bin/env python3
"""Copy the results table of a sign-off run into the README, between its RESULTS markers."""

import argparse
import re
import sys
from pathlib import Path

BEGIN = "<!-- RESULTS BEGIN -->"
END = "<!-- RESULTS END -->"


class ResultsError(RuntimeError):
    pass


def table(text):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not re.match(r"\|\s*Row\s*\|", lines[0]):
        raise ResultsError("no results table in the run's table.md")
    return "\n".join(lines)


def insert(document, section):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise ResultsError("the document needs one pair of RESULTS markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{section}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/rovelle", help="folder of the sign-off run")
    parser.add_argument("--doc", default="README.md")
    parser.add_argument("--title", required=True, help="sentence that names the run")
    args = parser.parse_args(argv)
    try:
        rows = table((Path(args.run) / "spec" / "table.md").read_text())
        document = Path(args.doc).read_text()
        Path(args.doc).write_text(insert(document, f"{args.title}\n\n{rows}"))
    except (OSError, ResultsError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
