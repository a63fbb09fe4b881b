"""Whole-channel gain and VREF error at the run's corner, range, band and tone, from the channel deck, and the
channel model's gain at the same setting with the model's error against the transistors.

The model's parameters come from its block simulations at the run's corner, in this run's folder. A run with a
power-down cycle prints no model figures, since the model does not model the wake-up."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rovelle_model as model  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"


def setting(name, default=None):
    """A condition of the run, as signoff sets it from the row's `at` or the corner."""
    key = f"SIGNOFF_{name.upper()}"
    if default is not None and not os.environ.get(key):
        return default
    text = model.environment(key)
    try:
        return float(text)
    except ValueError as error:
        raise model.ModelError(f"{key} is {text!r}, not a number") from error


def channel_deck(header, netlist, vdd, range_db, band_hz, tone_hz, pd_cycle=0):
    """The text of the channel deck at one setting, with the run's models and cells and absolute paths."""
    lines = CHANNEL.read_text().splitlines()
    body = []
    set_lines = set()
    for line in lines[1:]:
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd:g} range_db={range_db:g} band_hz={band_hz:g} tone_hz={tone_hz:g}"
            set_lines.add("setting")
        elif line.startswith(".param pd_cycle="):
            line = f".param pd_cycle={pd_cycle:g}"
            set_lines.add("pd_cycle")
        line = line.replace(".include ../", f".include {ROOT}/").replace("$ROOT", str(ROOT))
        body.append(line)
    for needed, line in (("setting", ".param vdd="), ("pd_cycle", ".param pd_cycle=")):
        if needed not in set_lines:
            raise model.ModelError(f"{CHANNEL} has no {line} line to set")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def deck_timing(range_db, band_hz):
    """The electrode difference and settling time of the channel deck (its amplitude and settle params)."""
    return (0.5e-3 if range_db > 46 else 2e-3), (1e-3 if band_hz > 500 else 8e-3)


def figures(log, pd_cycle):
    """The figures that the deck printed, in the order that the rows read them."""
    names = ["gain_db", "vref_err_mv"] + (["gain_before_db", "pd_shift_db"] if pd_cycle else [])
    return list(zip(names, model.need(model.printed(log), *names)))


def gain_error(modelled_db, circuit_db):
    """|model - transistors| in dB."""
    for value in (modelled_db, circuit_db):
        if not (isinstance(value, float) and math.isfinite(value)):
            raise model.ModelError(f"cannot compare gains {modelled_db!r} and {circuit_db!r}")
    return abs(modelled_db - circuit_db)


def model_gain(folder, range_db, band_hz, tone_hz):
    """The model's gain at the deck's setting, on parameters from block simulations at the run's corner."""
    params, _, _ = model.characterise(folder)
    program = model.compile_model(folder)
    amplitude, settle = deck_timing(range_db, band_hz)
    return model.tone_gain(program, params, band=int(band_hz > 500), range52=int(range_db > 46), tone_hz=tone_hz,
                           amplitude_v=amplitude, settle_s=settle, periods=1)


def main():
    folder = Path(model.environment("SIGNOFF_DIR"))
    header = model.environment("SIGNOFF_HEADER")
    netlist = model.environment("SIGNOFF_NETLIST")
    pd_cycle = setting("pd_cycle", 0.0) > 0.5
    range_db, band_hz, tone_hz = setting("range_db"), setting("band_hz"), setting("tone_hz")
    deck = folder / "channel.sp"
    deck.write_text(channel_deck(header, netlist, setting("vdd"), range_db, band_hz, tone_hz, float(pd_cycle)))
    printed = figures(model.run_ngspice(deck), pd_cycle)
    if not pd_cycle:
        modelled = model_gain(folder, range_db, band_hz, tone_hz)
        printed += [("model_db", modelled), ("gain_err_db", gain_error(modelled, printed[0][1]))]
    for name, value in printed:
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
