#!/usr/bin/env python3
"""CMRR at 50 Hz of one trimmed part, on OUT_IA - VREF in the 52 dB range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ia_fixture as fixture  # noqa: E402


def main():
    differential, common = fixture.trimmed_rejection(fixture.open_part(__doc__), "cm")
    fixture.figure("gain52", differential)
    fixture.figure("cmrr_db", fixture.ratio_db(differential, common))


if __name__ == "__main__":
    fixture.run(main)
