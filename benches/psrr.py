#!/usr/bin/env python3
"""Input-referred PSRR at 50 Hz of one trimmed part, read on OUT_IA - VREF in the 52 dB range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ia_fixture as fixture  # noqa: E402


def main():
    part = fixture.Part(fixture.environment("SIGNOFF_DIR"))
    try:
        found, trimmed = part.trim_and_hold()
        differential = part.gain()
        supply, _ = part.response("sup")
    finally:
        part.close()

    fixture.figure("code", found["code"])
    fixture.figure("trimmed_out_mv", trimmed * 1e3)
    fixture.figure("psrr_db", fixture.ratio_db(differential, supply))


if __name__ == "__main__":
    fixture.run(main)
