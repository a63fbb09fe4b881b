"""Model against transistors: 500 Hz gain in the 1 kHz band, both ranges, at the run's corner."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rovelle_model as model  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"
TONE_HZ = 500.0
SETTLE_S = 1e-3  # as the channel deck in the 1 kHz band
AMPLITUDE_V = {40: 2e-3, 52: 0.5e-3}  # electrode difference, as the channel deck


def channel_deck(folder, range_db, header, netlist, vdd):
    """The channel deck at one range, with the run's models and cells and absolute paths."""
    lines = CHANNEL.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd} range_db={range_db} band_hz=1000 tone_hz={TONE_HZ:g}"
        line = line.replace(".include ../", f".include {ROOT}/").replace("$ROOT", str(ROOT))
        body.append(line)
    if not any(line.startswith(".param vdd=") for line in body):
        raise model.ModelError(f"{CHANNEL} has no .param vdd= line to set")
    deck = Path(folder) / f"channel_{range_db}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return deck


def transistor_gain(folder, range_db, header, netlist, vdd):
    log = model.run_ngspice(channel_deck(folder, range_db, header, netlist, vdd))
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
