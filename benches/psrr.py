#!/usr/bin/env python3
"""Input-referred PSRR at 50 Hz of one trimmed part, read on OUT_IA - VREF in the 52 dB range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ia_fixture as fixture  # noqa: E402


def main():
    differential, supply = fixture.trimmed_rejection(fixture.open_part(__doc__), "sup")
    fixture.figure("psrr_db", fixture.ratio_db(differential, supply))


if __name__ == "__main__":
    fixture.run(main)
