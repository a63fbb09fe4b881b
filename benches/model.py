"""Channel model at the run's corner: block simulations, then the -3 dB corners of both bands in Icarus."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import rovelle_model as model  # noqa: E402


def figure(name, value):
    if not math.isfinite(value):
        raise model.ModelError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(model.environment("SIGNOFF_DIR"))
    params, values, misfit = model.characterise(folder)
    program = model.compile_model(folder)

    for band, name in ((0, "fc150_hz"), (1, "fc1k_hz")):
        figure(name, model.corner_hz(program, params, band))

    # WHAT THE MODEL USED
    for range52 in (0, 1):
        figure(f"ia_gain{52 if range52 else 40}_db", 20 * math.log10(model.closed_loop_gain(values, range52)))
    figure("loop_gain_52_db", 20 * math.log10(values["loop_gain_52"]))
    figure("noise_white_nv", values["noise_white_v"] * 1e9)
    figure("noise_corner_hz", values["noise_corner_hz"])
    figure("noise_uvrms", model.band_noise(values["noise_white_v"], values["noise_corner_hz"]) * 1e6)
    figure("trim_step_mv", values["trim_step_v"] * 1e3)
    figure("offset_mv", values["offset_v"] * 1e3)
    for name in ("a_input", "a_feedback", "a_couple", "a_damp"):
        figure(name, values[name])
    figure("biquad_misfit", misfit)


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
