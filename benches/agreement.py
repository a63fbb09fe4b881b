"""Model against transistors: 500 Hz gain in the 1 kHz band, both ranges, at the run's corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_runs  # noqa: E402
from channel_runs import model  # noqa: E402

TONE_HZ = 500.0
SETTLE_S = 1e-3  # as the channel deck in the 1 kHz band
AMPLITUDE_V = {40: 2e-3, 52: 0.5e-3}  # electrode difference, as the channel deck


def transistor_gain(folder, range_db, header, netlist, vdd):
    """The channel deck's gain, from the run that the channel bench shares at the same setting."""
    text = channel_runs.channel_deck(header, netlist, vdd, range_db, 1000, TONE_HZ)
    log = channel_runs.shared_log(folder, header, netlist, text)
    gain, = model.need(model.printed(log), "gain_db")
    return gain


def worst_difference(pairs):
    """The larger |model - transistors| of (model, transistors) pairs, in dB."""
    if not pairs:
        raise model.ModelError("no gains to compare")
    for pair in pairs:
        if not all(isinstance(value, float) and math.isfinite(value) for value in pair):
            raise model.ModelError(f"cannot compare {pair!r}")
    return max(abs(model_db - circuit_db) for model_db, circuit_db in pairs)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(model.environment("SIGNOFF_DIR"))
    header = model.environment("SIGNOFF_HEADER")
    netlist = model.environment("SIGNOFF_NETLIST")
    vdd = float(model.environment("SIGNOFF_VDD"))
    params, _, _ = model.characterise(folder)
    program = model.compile_model(folder)

    pairs = []
    for range_db in (40, 52):
        modelled = model.tone_gain(program, params, band=1, range52=int(range_db == 52), tone_hz=TONE_HZ,
                                   amplitude_v=AMPLITUDE_V[range_db], settle_s=SETTLE_S, periods=1)
        circuit = transistor_gain(folder, range_db, header, netlist, vdd)
        figure(f"model{range_db}_db", modelled)
        figure(f"transistors{range_db}_db", circuit)
        pairs.append((modelled, circuit))
    figure("gain_err_db", worst_difference(pairs))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
