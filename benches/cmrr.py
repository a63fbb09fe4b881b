#!/usr/bin/env python3
"""CMRR at 50 Hz of one trimmed part, on OUT_IA - VREF in the 52 dB range."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ia_fixture as fixture  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--planted-offset-mv", type=float, default=0.0,
                        help="DC difference on the electrode bias, which acts as an input offset")
    args = parser.parse_args()

    part = fixture.Part(fixture.environment("SIGNOFF_DIR"), planted_v=args.planted_offset_mv * 1e-3)
    try:
        found, trimmed = part.trim_and_hold()
        differential = part.gain()
        common, _ = part.response("cm")
    finally:
        part.close()

    fixture.figure("code", found["code"])
    fixture.figure("trimmed_out_mv", trimmed * 1e3)
    fixture.figure("gain52", differential)
    fixture.figure("cmrr_db", fixture.ratio_db(differential, common))


if __name__ == "__main__":
    fixture.run(main)
