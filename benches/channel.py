"""Whole-channel gain and VREF error at the run's corner, range, band and tone, from the channel deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_runs  # noqa: E402
from channel_runs import model  # noqa: E402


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


def figures(log, pd_cycle):
    """The figures that the deck printed, in the order that the rows read them."""
    names = ["gain_db", "vref_err_mv"] + (["gain_before_db", "pd_shift_db"] if pd_cycle else [])
    return list(zip(names, model.need(model.printed(log), *names)))


def main():
    folder = model.environment("SIGNOFF_DIR")
    header = model.environment("SIGNOFF_HEADER")
    netlist = model.environment("SIGNOFF_NETLIST")
    pd_cycle = setting("pd_cycle", 0.0)
    text = channel_runs.channel_deck(header, netlist, setting("vdd"), setting("range_db"), setting("band_hz"),
                                     setting("tone_hz"), pd_cycle)
    log = channel_runs.shared_log(folder, header, netlist, text)
    for name, value in figures(log, pd_cycle > 0.5):
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
