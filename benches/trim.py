#!/usr/bin/env python3
"""Trim one part at 1.8 V and 27 C, then read its offset at the point's supply and temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ia_fixture as fixture  # noqa: E402


def main():
    part = fixture.open_part(__doc__)
    try:
        found = part.trim()
        print(f"trim at {fixture.TRIM_VDD} V, {fixture.TRIM_TEMP:g} C: code {found['code']}, "
              f"step {found['step_v'] * 1e3:.4f} mV, left {found['offset_v'] * 1e3:.4f} mV")

        vdd, temp = fixture.point()
        part.set(temp=temp, vdd=vdd)
        gain, offset, step, untrimmed = part.offset_at(found["code"])
    finally:
        part.close()

    fixture.figure("code", found["code"])
    fixture.figure("gain52", gain)
    fixture.figure("step_mv", step * 1e3)
    fixture.figure("offset_signed_mv", offset * 1e3)
    fixture.figure("offset_mv", abs(offset) * 1e3)
    fixture.figure("untrimmed_mv", untrimmed * 1e3)


if __name__ == "__main__":
    fixture.run(main)
