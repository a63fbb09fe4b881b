#!/usr/bin/env python3
"""Trim one mismatch sample at 1.8 V and 27 C, then read its gains, rejections and offsets."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ia_fixture as fixture  # noqa: E402

GAIN_HZ = 500.0
SUPPLY_TEMPERATURE = [(1.8, 27.0), (1.62, 0.0), (1.98, 0.0), (1.62, 70.0), (1.98, 70.0)]
# An extraction renumbers the bias's devices, so the multiplier is read from nodes: the drop across R_B, which
# the multiplier's K device carries and the startup bench judges.
BIAS_DROP = "v(VDD) - v(xbias.pair_source)"


def main():
    part = fixture.open_part(__doc__)
    try:
        found = part.trim()
        code = found["code"]
        part.set(code=code, range52=1)

        gain52_50 = part.gain()
        common, _ = part.response("cm")
        supply, _ = part.response("sup")
        gain52 = part.gain(GAIN_HZ)
        part.set(range52=0)
        gain40 = part.gain(GAIN_HZ)

        part.set(range52=1)
        part.session.command("op")
        vref = part.session.value("v(VREF)")
        supply_current = -part.session.value("i(vsupply)")
        bias_drop = part.session.value(BIAS_DROP)

        figures = {}
        for vdd, temp in SUPPLY_TEMPERATURE:
            part.set(temp=temp, vdd=vdd, range52=1)
            _, offset, step, untrimmed = part.offset_at(code)
            where = f"{vdd:.2f}".replace(".", "v") + f"_{temp:g}c"
            figures[f"offset_mv_{where}"] = offset * 1e3
            figures[f"untrimmed_mv_{where}"] = untrimmed * 1e3
            figures[f"step_mv_{where}"] = step * 1e3
    finally:
        part.close()

    fixture.figure("code", code)
    fixture.figure("gain40_db", fixture.ratio_db(gain40, 1.0))
    fixture.figure("gain52_db", fixture.ratio_db(gain52, 1.0))
    fixture.figure("cmrr_db", fixture.ratio_db(gain52_50, common))
    fixture.figure("psrr_db", fixture.ratio_db(gain52_50, supply))
    fixture.figure("vref_v", vref)
    fixture.figure("supply_ua", supply_current * 1e6)
    fixture.figure("bias_drop_mv", bias_drop * 1e3)
    for name, value in figures.items():
        fixture.figure(name, value)


if __name__ == "__main__":
    fixture.run(main)
