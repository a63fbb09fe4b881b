"""Long records of the Rovelle channel model in Icarus: an ECG, noise and a slow ramp in every band and range."""

import argparse
import hashlib
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rovelle_model as model  # noqa: E402

ROOT = model.ROOT
CORNERS = {0: 150.0, 1: 1000.0}  # band: nominal corner, Hz
RANGES = {0: 40, 1: 52}  # range52: dB
COMBINATIONS = [(band, range52) for band in (0, 1) for range52 in (0, 1)]
RECORD_HZ = 10e3
TRIM = 16
QRS_V = {0: 1e-3, 1: 0.25e-3}  # range52: height of the R wave

EVERY = 1  # every biquad sample

SETTLE_S = 0.1
NOISE_SETTLE_S = 0.5  # lets the slow poles of the 1/f bank fill up
SEGMENT_S = 1.0
RAMP_HOLD_S = 0.05
RAMP_MARGIN = 1.3  # ramp ends, as a multiple of the clipping input
LINEAR_SWING = 0.9  # best line fitted where OUT_IA stays within this share of its swing
EXIT_FRACTION = 0.01
EXIT_FLOOR = 0.1  # share of the swing below which the 1% exit is not looked for

# ECG: time from the R wave (s), width (s) and height as a share of the R wave
BEAT_S = 60.0 / 72.0
FIRST_R_S = 0.35
WAVES = [(-0.19, 0.022, 0.15), (-0.03, 0.008, -0.12), (0.0, 0.011, 1.0), (0.03, 0.009, -0.25),
         (0.26, 0.045, 0.30)]
PEAK_WINDOW_S = 0.03
BASELINE_S = (0.43, 0.47)  # after the R wave, between T and the next P

# CHECKS ON THE RECORDS
PASSBAND_TOLERANCE = 0.005
R_PEAK_TOLERANCE = 0.02
NOISE_TOLERANCE = 0.2


class RecordError(model.ModelError):
    pass


# PARAMETER FILE
def read_parameters(path):
    try:
        return model.read_parameters(path)
    except model.ModelError as error:
        raise RecordError(str(error)) from None


def amplifier_gain(values, range52):
    return model.closed_loop_gain(values, range52)


def passband_gain(values, range52):
    return amplifier_gain(values, range52) * values["a_input"] / values["a_feedback"]


def input_offset(values):
    return values["offset_v"] - (TRIM - model.TRIM_MIDSCALE) * values["trim_step_v"]


def biquad_hz(band):
    return model.MASTER_HZ / model.DIVIDERS[band]


# SIGNALS
def ecg(times, qrs_v):
    times = np.asarray(times, float)
    value = np.zeros_like(times)
    for peak in np.arange(FIRST_R_S, times.max() + BEAT_S, BEAT_S):
        for centre, width, height in WAVES:
            value += height * np.exp(-0.5 * ((times - peak - centre) / width) ** 2)
    return qrs_v * value


def r_peaks(stop_s):
    peaks = np.arange(FIRST_R_S, stop_s, BEAT_S)
    return peaks[peaks + BASELINE_S[1] <= stop_s]


def ramp(low, high, ramp_s):
    hold = np.full(int(RAMP_HOLD_S * RECORD_HZ), low)
    return np.concatenate([hold, np.linspace(low, high, int(ramp_s * RECORD_HZ) + 1)])


# IDEAL CHANNEL
def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, math.ceil(math.log2(norm)) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def butterworth_gain(frequency, corner):
    return 1.0 / np.sqrt(1.0 + (np.asarray(frequency, float) / corner) ** 4)


def butterworth(samples, rate, corner):
    """Response from rest of a two-pole Butterworth of unity DC gain to samples joined by straight lines."""
    samples = np.asarray(samples, float)
    omega = 2.0 * math.pi * corner
    step = 1.0 / rate

    # State x' = A x + B u, with u rising linearly across a step. The extra states are u and its rise.
    augmented = np.zeros((4, 4))
    augmented[:2, :2] = [[0.0, 1.0], [-omega ** 2, -math.sqrt(2.0) * omega]]
    augmented[1, 2] = omega ** 2
    augmented[:2] *= step
    augmented[2, 3] = 1.0
    transition = expm(augmented)
    carry, hold, rise = transition[:2, :2], transition[:2, 2], transition[:2, 3]

    state = np.zeros(2)
    output = np.empty_like(samples)
    output[0] = 0.0
    for index in range(1, samples.size):
        state = carry @ state + hold * samples[index - 1] + rise * (samples[index] - samples[index - 1])
        output[index] = state[0]
    return output


# MEASUREMENTS
def density(samples, rate, segment):
    """One-sided density (V^2/Hz) from Hann-windowed periodograms of half-overlapping segments."""
    samples = np.asarray(samples, float)
    segment = int(segment)
    if segment < 16 or samples.size < segment or not np.all(np.isfinite(samples)):
        raise RecordError(f"a density needs {segment} or more finite samples, not {samples.size}")
    window = 0.5 - 0.5 * np.cos(2.0 * math.pi * np.arange(segment) / segment)
    starts = range(0, samples.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power /= len(starts) * rate * np.sum(window ** 2)
    power[1:(segment + 1) // 2] *= 2.0
    return np.fft.rfftfreq(segment, 1.0 / rate), power


def band_power(frequency, power, low, high):
    """Integral of a density from low to high, each bin covering half a spacing on either side."""
    spacing = frequency[1] - frequency[0]
    if high > frequency[-1] or low < spacing / 2 or high <= low:
        raise RecordError(f"{low:g} to {high:g} Hz is not inside the spectrum")
    overlap = np.clip(np.minimum(frequency + spacing / 2, high) - np.maximum(frequency - spacing / 2, low), 0, None)
    return float(np.sum(power * overlap))


def sine_fit(times, samples, frequency):
    """Amplitude and phase (rad, sine reference) of a tone of known frequency, fitted with an offset."""
    times = np.asarray(times, float)
    samples = np.asarray(samples, float)
    if samples.size < 8 or times.size != samples.size or (times[-1] - times[0]) * frequency < 1.0:
        raise RecordError("a sine fit needs a whole period of eight or more samples")
    phase = 2.0 * math.pi * frequency * times
    design = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(design, samples, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


def best_line(inputs, outputs):
    """Slope, intercept and residuals of the least-squares line."""
    inputs = np.asarray(inputs, float)
    outputs = np.asarray(outputs, float)
    if inputs.size < 3 or inputs.size != outputs.size or np.ptp(inputs) == 0:
        raise RecordError("a best line needs three or more points over a span of inputs")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return slope, intercept, outputs - (slope * inputs + intercept)


def line_exits(inputs, outputs, slope, intercept, fraction=EXIT_FRACTION, floor=0.0):
    """Inputs below and above the line's zero where the output first leaves the line by fraction of its value.

    Points where the line is smaller than floor are passed over, because a relative limit means nothing
    near zero.
    """
    order = np.argsort(inputs)
    inputs = np.asarray(inputs, float)[order]
    outputs = np.asarray(outputs, float)[order]
    line = slope * inputs + intercept
    zero = -intercept / slope
    outside = (np.abs(outputs - line) > fraction * np.abs(line)) & (np.abs(line) >= floor)
    below = np.flatnonzero(outside & (inputs < zero))
    above = np.flatnonzero(outside & (inputs > zero))
    if below.size == 0 or above.size == 0:
        raise RecordError(f"the output never leaves the line by {fraction:.0%} on the {'low' if below.size == 0 else 'high'} side")
    return inputs[below[-1]], inputs[above[0]]


def repeats(samples):
    samples = np.asarray(samples)
    return int(np.count_nonzero(samples[1:] == samples[:-1]))


# RECORDS IN ICARUS
def write_record(path, samples):
    text = [f"{RECORD_HZ!r}"] + [f"{value:.9e}" for value in samples]
    Path(path).write_text("\n".join(text) + "\n")


def read_output(path, rows):
    """Time, OUT - VREF and OUT_IA - VREF of a record, which must be rows finite lines (within two) in time order."""
    try:
        text = Path(path).read_text()
        if not text.strip():
            raise ValueError("empty")
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path} does not hold three finite columns")
    if abs(data.shape[0] - rows) > 2:
        raise RecordError(f"{path} holds {data.shape[0]} lines, not {rows}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"the times in {path} do not rise")
    return data.T


def play(program, params, folder, name, band, range52, samples, seed, noiseless):
    record = Path(folder) / f"{name}.in"
    output = Path(folder) / f"{name}.out"
    output.unlink(missing_ok=True)
    write_record(record, samples)
    stop_s = (len(samples) - 1) / RECORD_HZ
    arguments = [f"+band={band}", f"+range52={range52}", f"+trim={TRIM}", f"+input={record}", f"+output={output}",
                 f"+stop_s={stop_s!r}", f"+every={EVERY}", f"+seed={seed}"]
    if noiseless:
        arguments.append("+noiseless")
    start = time.monotonic()
    model.run_model(program, params, *arguments, folder=folder)
    elapsed = time.monotonic() - start
    # One line a period from the first master edge, which falls inside the reset
    rows = math.ceil((math.floor(stop_s * biquad_hz(band)) + 1) / EVERY)
    return read_output(output, rows), elapsed


# ANALYSIS
def tone_record(values, band, range52):
    frequency = CORNERS[band] / 10.0
    amplitude = 0.25 * values["swing_high_v"] / amplifier_gain(values, range52)
    times = np.arange(int((SETTLE_S + 6.0 / frequency) * RECORD_HZ) + 1) / RECORD_HZ
    return frequency, amplitude, amplitude * np.sin(2.0 * math.pi * frequency * times)


def analyse_tone(values, band, range52, output):
    frequency, amplitude, _ = tone_record(values, band, range52)
    times, out, _ = output
    keep = times >= SETTLE_S
    measured, _ = sine_fit(times[keep], out[keep], frequency)
    gain = measured / amplitude / float(butterworth_gain(frequency, CORNERS[band]))
    return {"tone_hz": frequency, "tone_v": amplitude, "gain": gain, "formula": passband_gain(values, range52)}


def analyse_ecg(band, range52, samples, ecg_output, noise_output, gain):
    record_times = np.arange(samples.size) / RECORD_HZ
    rows = min(ecg_output.shape[1], noise_output.shape[1])
    times, out, _ = ecg_output[:, :rows]
    if not np.allclose(times, noise_output[0, :rows], rtol=0, atol=1e-9):
        raise RecordError("the ECG and noise records are not sampled at the same times")
    noise = noise_output[1, :rows]
    keep = (times >= SETTLE_S) & (times <= record_times[-1])
    ideal_grid = gain * butterworth(samples, RECORD_HZ, CORNERS[band])

    def ideal(delay=0.0):
        return np.interp(times[keep] - delay, record_times, ideal_grid)

    offset = noise[keep].mean()
    total = out[keep] - offset - ideal()
    signal = out[keep] - noise[keep]

    # Delay of the model behind the ideal channel, on a grid of a hundredth of a biquad period
    period = 1.0 / biquad_hz(band)
    delays = np.arange(0, 401) * period / 100.0
    misfit = [np.sqrt(np.mean((signal - ideal(delay)) ** 2)) for delay in delays]
    best = int(np.argmin(misfit))
    if best in (0, delays.size - 1):
        raise RecordError("the model's delay behind the ideal channel is not inside four biquad periods")

    # R peaks above the baseline between T and the next P
    beats = r_peaks(record_times[-1])
    beats = beats[beats - PEAK_WINDOW_S >= SETTLE_S]
    if beats.size == 0:
        raise RecordError("the ECG record holds no whole beat after settling")
    model_gains, ideal_gains = [], []
    ideal_all = np.interp(times, record_times, ideal_grid)
    for peak in beats:
        around = (times >= peak - PEAK_WINDOW_S) & (times <= peak + PEAK_WINDOW_S)
        quiet = (times >= peak + BASELINE_S[0]) & (times <= peak + BASELINE_S[1])
        height = np.max(samples[np.abs(record_times - peak) <= PEAK_WINDOW_S])
        model_gains.append((out[around].max() - out[quiet].mean()) / height)
        ideal_gains.append((ideal_all[around].max() - ideal_all[quiet].mean()) / height)

    return {
        "peak_to_peak": np.ptp(out[keep]), "offset": offset,
        "r_gain": float(np.mean(model_gains)), "r_gain_spread": float(np.ptp(model_gains)),
        "r_gain_ideal": float(np.mean(ideal_gains)), "beats": beats.size,
        "rms_total": np.sqrt(np.mean(total ** 2)) / gain,
        "rms_signal": np.sqrt(np.mean((signal - ideal()) ** 2)) / gain,
        "delay": delays[best], "rms_delayed": misfit[best] / gain,
        "plot": (times[keep], signal / gain, ideal() / gain),
    }


def analyse_noise(values, band, output, gain):
    times, out, _ = output
    keep = times >= NOISE_SETTLE_S
    rate = biquad_hz(band) / EVERY
    frequency, power = density(out[keep], rate, SEGMENT_S * rate)
    referred = power / gain ** 2
    white, corner = values["noise_white_v"], values["noise_corner_hz"]
    formula = white ** 2 * (1.0 + corner / np.maximum(frequency, 1e-12))
    unfiltered = referred / butterworth_gain(frequency, CORNERS[band]) ** 2

    decades = []
    for low, high in ((1.0, 10.0), (10.0, 100.0), (100.0, CORNERS[band])):
        inside = (frequency >= low) & (frequency < high)
        decades.append((low, high, math.sqrt(np.mean(unfiltered[inside] / formula[inside]))))
    bands = []
    for high in sorted({150.0, CORNERS[band]}):
        bands.append((high, math.sqrt(band_power(frequency, unfiltered, 0.5, high)),
                      model.band_noise(white, corner, 0.5, high)))
    return {"decades": decades, "bands": bands, "repeats": repeats(out[keep]), "lines": out.size,
            "segments": int((keep.sum() - SEGMENT_S * rate) // (SEGMENT_S * rate / 2)) + 1,
            "plot": (frequency, referred, formula * butterworth_gain(frequency, CORNERS[band]) ** 2)}


def ramp_ends(values, range52):
    gain = amplifier_gain(values, range52)
    return RAMP_MARGIN * values["swing_low_v"] / gain, RAMP_MARGIN * values["swing_high_v"] / gain


def analyse_ramp(values, band, range52, samples, output, delay):
    times, out, out_ia = output
    record_times = np.arange(samples.size) / RECORD_HZ
    keep = times >= RAMP_HOLD_S + SETTLE_S / 10
    low, high = values["swing_low_v"], values["swing_high_v"]
    offset = input_offset(values)
    result = {"reaches": (out_ia.min() <= low + 1e-6, out_ia.max() >= high - 1e-6),
              "clip_inputs": (low / amplifier_gain(values, range52) - offset,
                              high / amplifier_gain(values, range52) - offset)}

    # OUT_IA follows the input within a master cycle. OUT trails it by the filter's DC group delay and the
    # delay found on the ECG.
    lag = math.sqrt(2.0) / (2.0 * math.pi * CORNERS[band]) + delay
    for name, signal, shift in (("out_ia", out_ia, 0.0), ("out", out, lag)):
        inputs = np.interp(times[keep] - shift, record_times, samples)
        level = np.interp(times[keep] - shift, times, out_ia)
        linear = (level > LINEAR_SWING * low) & (level < LINEAR_SWING * high)
        slope, intercept, residual = best_line(inputs[linear], signal[keep][linear])
        worst = int(np.argmax(np.abs(residual)))
        below, above = line_exits(inputs, signal[keep], slope, intercept,
                                  floor=EXIT_FLOOR * min(-low, high))
        result[name] = {"gain": slope, "deviation": residual[worst], "at": inputs[linear][worst],
                        "span": np.ptp(signal[keep][linear]), "exits": (below, above),
                        "plot": (inputs, signal[keep] - (slope * inputs + intercept))}
    return result


# PLOTS
def plots(images, label, ecg_results, noise_results, ramp_results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    images.mkdir(parents=True, exist_ok=True)
    names = {key: f"{CORNERS[key[0]]:g} Hz band, {RANGES[key[1]]} dB" for key in COMBINATIONS}

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(images / name, dpi=80, metadata={"Software": None})
        plt.close(fig)

    # ECG: one beat of the 150 Hz band in the 40 dB range, and the waveform error of every record
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    peak = FIRST_R_S + BEAT_S
    times, signal, ideal = ecg_results[(0, 0)]["plot"]
    near = np.abs(times - peak) <= 0.4
    top.plot(times[near] * 1e3, ideal[near] * 1e3, color="0.6", linewidth=2.5, label="ideal channel")
    top.plot(times[near] * 1e3, signal[near] * 1e3, color="C0", linewidth=0.8, label="model, noise removed")
    top.set_ylabel("input-referred (mV)")
    top.set_title(f"Synthetic ECG through the channel model, 150 Hz band, 40 dB\n{label}", fontsize=8)
    top.legend(fontsize=7)
    for key in COMBINATIONS:
        times, signal, ideal = ecg_results[key]["plot"]
        near = np.abs(times - peak) <= 0.4
        bottom.plot(times[near] * 1e3, (signal[near] - ideal[near]) * 1e6, linewidth=0.7, label=names[key])
    bottom.set_xlabel("time (ms)")
    bottom.set_ylabel("model - ideal (uV)")
    bottom.legend(fontsize=6, ncol=2)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    save(fig, "records_ecg.png")

    # NOISE
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    for index, key in enumerate([(0, 0), (1, 0)]):
        frequency, referred, _ = noise_results[key]["plot"]
        shown = (frequency > 0) & (frequency <= 3 * CORNERS[key[0]])
        axes.loglog(frequency[shown], np.sqrt(referred[shown]) * 1e9, linewidth=0.6, color=f"C{index}",
                    label=names[key])
    for band in (0, 1):
        frequency, _, expected = noise_results[(band, 0)]["plot"]
        shown = (frequency > 0) & (frequency <= 3 * CORNERS[band])
        axes.loglog(frequency[shown], np.sqrt(expected[shown]) * 1e9, "k--", linewidth=1.0,
                    label="density formula x ideal filter" if band == 0 else None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(f"Output noise of the channel model over its passband gain (52 dB range the same)\n{label}",
                   fontsize=8)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7)
    save(fig, "records_noise.png")

    # LINEARITY
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    for key in COMBINATIONS:
        inputs, residual = ramp_results[key]["out_ia"]["plot"]
        axes.plot(inputs * 1e3, residual * 1e3, linewidth=0.8, label=names[key])
    axes.set_ylim(-5, 5)
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("OUT_IA - best line (mV)")
    axes.set_title(f"Slow ramp through the channel model, OUT_IA against its best line\n{label}", fontsize=8)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7)
    save(fig, "records_linearity.png")


# NOTE
def note(path, context, tones, ecgs, noises, ramps, checks):
    name = {key: f"{CORNERS[key[0]]:g} Hz, {RANGES[key[1]]} dB" for key in COMBINATIONS}
    lines = [
        "# Channel model records",
        "",
        "`make records` writes this note and its three figures with `model/records.py`.",
        "",
        "We play long records through the real-number model of the channel (`model/rovelle_channel.sv`, with "
        "its own instance of `rtl/rovelle_clkgen.sv`) in Icarus, driven by `model/rovelle_channel_tb.sv` in its "
        "record mode. Every band and range is run with a synthetic ECG, with a zero input for noise, with a slow "
        "ramp into clipping and with a low tone for the passband gain. Every figure below comes from the model, "
        "not from a transistor-level simulation.",
        "",
        "## Run",
        "",
        f"- Parameter file: `{context['params']}` (sha256 {context['sha']}), headed \"{context['header']}\". "
        f"{context['source']}",
        f"- Corner: {context['corner']}. Trim code {TRIM}, which leaves an input offset of "
        f"{context['offset'] * 1e6:.1f} uV (half a trim step).",
        f"- Records: ECG {context['ecg_s']:g} s, noise {context['noise_s']:g} s, ramp {context['ramp_s']:g} s "
        f"after a {RAMP_HOLD_S * 1e3:g} ms hold, tone {CORNERS[0] / 10:g} and {CORNERS[1] / 10:g} Hz. Input "
        f"records are sampled at {RECORD_HZ / 1e3:g} kHz. Noise is on in the ECG and noise records with seed "
        f"{context['seed']}, and off in the ramp and tone records.",
        f"- {context['tool']}, {context['runs']} runs, at most {context['jobs']} at a time. The Icarus runs took "
        f"{context['icarus_s']:.0f} s together and the whole script {context['wall_s']:.0f} s.",
        "",
        "## Passband gain",
        "",
        "The gain of a noiseless tone at a tenth of the corner, at a quarter of the positive swing and corrected "
        "for the ideal filter's droop, is the passband gain that refers every other figure to the input. The "
        "parameter file gives the same gain through the closed-loop formula of the model and the biquad's DC "
        "gain (a_input / a_feedback).",
        "",
        "| Band and range | Tone (Hz) | Tone (mV) | Gain, tone (V/V) | Gain, parameter file (V/V) | Difference |",
        "|---|---|---|---|---|---|",
    ]
    for key in COMBINATIONS:
        tone = tones[key]
        lines.append(f"| {name[key]} | {tone['tone_hz']:g} | {tone['tone_v'] * 1e3:.3f} | {tone['gain']:.3f} | "
                     f"{tone['formula']:.3f} | {(tone['gain'] / tone['formula'] - 1) * 100:+.3f}% |")
    lines += [
        "",
        "## Synthetic ECG",
        "",
        "The ECG is a sum of Gaussian P, Q, R, S and T waves at 72 beats a minute, with an R wave of 1 mV in "
        "the 40 dB range and 0.25 mV in the 52 dB range. The ideal channel is the input through the passband "
        "gain and an ideal two-pole Butterworth at the nominal corner (150 Hz or 1 kHz), computed exactly for "
        "the straight-line interpolation that the testbench applies. The noise record uses the same seed and "
        "draws the same noise, so subtracting it leaves the noiseless response. The first "
        f"{SETTLE_S * 1e3:g} ms are left out while the biquad settles to its offset.",
        "",
        "| Band and range | OUT p-p (mV) | OUT offset (mV) | R gain (V/V) | R gain, ideal (V/V) | rms error with noise (uV) | rms error without noise (uV) | Delay (us) | rms error after delay (uV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for key in COMBINATIONS:
        result = ecgs[key]
        lines.append(f"| {name[key]} | {result['peak_to_peak'] * 1e3:.2f} | {result['offset'] * 1e3:.2f} | "
                     f"{result['r_gain']:.2f} | {result['r_gain_ideal']:.2f} | {result['rms_total'] * 1e6:.3f} | "
                     f"{result['rms_signal'] * 1e6:.3f} | {result['delay'] * 1e6:.1f} | "
                     f"{result['rms_delayed'] * 1e6:.3f} |")
    lines += [
        "",
        f"The R gain is the mean over {ecgs[(0, 0)]['beats']} beats of the peak above the baseline between T and "
        "the next P. The rms errors are referred to the input. The delay is the shift of the ideal channel that "
        "minimises the error without noise. Beyond the Butterworth's own delay, about half a biquad period of it "
        "is the model's, from the input sample at the fall of ph1e to the update of OUT at the fall of ph2e, and "
        "one master cycle is the testbench's, which writes each line at the falling master edge after that update.",
        "",
        "![ECG records](img/records_ecg.png)",
        "",
        f"*From the channel model in Icarus: {context['label']}.*",
        "",
        "## Noise",
        "",
        f"The output of the zero-input record after {NOISE_SETTLE_S:g} s is split into {SEGMENT_S:g} s Hann "
        "segments with half overlap, and its density is divided by the square of the passband gain. The model "
        "draws input-referred noise of density noise_white_v^2 (1 + noise_corner_hz / f) once a biquad period. "
        "The columns below divide the measured density by that formula and by the ideal filter, and give the "
        "square root of the mean ratio over each span. The integrated noise removes the ideal filter before "
        "integrating, so that it can be set against band_noise() from the parameter file.",
        "",
        "| Band and range | 1-10 Hz | 10-100 Hz | 100 Hz to corner | 0.5-150 Hz (uVrms) | band_noise 0.5-150 Hz (uVrms) | 0.5-1000 Hz (uVrms) | band_noise 0.5-1000 Hz (uVrms) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for key in COMBINATIONS:
        result = noises[key]
        ratios = " | ".join(f"{ratio:.3f}" for _, _, ratio in result["decades"])
        cells = [f"{measured * 1e6:.3f} | {expected * 1e6:.3f}" for _, measured, expected in result["bands"]]
        if len(cells) == 1:
            cells.append("- | -")
        lines.append(f"| {name[key]} | {ratios} | {' | '.join(cells)} |")
    lines += [
        "",
        f"Each estimate averages {noises[(0, 0)]['segments']} segments, so the 1-10 Hz span rests on few "
        "independent points and can scatter by 10 to 20% from seed to seed. The two ranges of a band draw the "
        "same noise from the same seed, so their input-referred figures agree to within the gain measurement, "
        "and the figure shows the 40 dB range only.",
        "",
        "![Noise records](img/records_noise.png)",
        "",
        f"*From the channel model in Icarus: {context['label']}.*",
        "",
        "## Linearity",
        "",
        f"A noiseless ramp runs from {RAMP_MARGIN:g} times the input that clips OUT_IA low to {RAMP_MARGIN:g} "
        f"times the input that clips it high. The best line is fitted where OUT_IA stays within "
        f"{LINEAR_SWING:.0%} of its swing. OUT is compared with the input delayed by the ideal filter's DC group "
        "delay and the delay found on the ECG. The exits are the inputs, on either side of the line's zero, at "
        f"which the output first leaves the line by {EXIT_FRACTION:.0%} of the line's value. The clipping inputs "
        "follow from the parameter file (swing over amplifier gain, less the input offset).",
        "",
        "| Band and range | Node | Gain (V/V) | Largest deviation (mV) | At input (mV) | Deviation, input-referred (uV) | Exit low (mV) | Exit high (mV) | Clipping inputs (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for key in COMBINATIONS:
        result = ramps[key]
        clip = result["clip_inputs"]
        for node, label in (("out_ia", "OUT_IA"), ("out", "OUT")):
            part = result[node]
            lines.append(f"| {name[key]} | {label} | {part['gain']:.3f} | {part['deviation'] * 1e3:+.4f} | "
                         f"{part['at'] * 1e3:+.3f} | {part['deviation'] / part['gain'] * 1e6:+.3f} | "
                         f"{part['exits'][0] * 1e3:+.3f} | {part['exits'][1] * 1e3:+.3f} | "
                         f"{clip[0] * 1e3:+.3f}, {clip[1] * 1e3:+.3f} |")
    lines += [
        "",
        "![Linearity records](img/records_linearity.png)",
        "",
        f"*From the channel model in Icarus: {context['label']}.*",
        "",
        "## Checks",
        "",
        "These limits judge the records themselves. A failed check makes `model/records.py` exit non-zero after "
        "this note is written.",
        "",
        "| Check | Limit | Worst | Result |",
        "|---|---|---|---|",
    ]
    for check, limit, worst, passed in checks:
        lines.append(f"| {check} | {limit} | {worst} | {'met' if passed else 'FAILED'} |")
    lines += ["", "## Findings", ""] + [f"- {finding}" for finding in context["findings"]] + [""]
    Path(path).write_text("\n".join(lines))


# RUN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--doc", required=True, type=Path)
    parser.add_argument("--images", type=Path, default=ROOT / "doc" / "img")
    parser.add_argument("--ecg-s", type=float, default=4.0)
    parser.add_argument("--noise-s", type=float, default=4.0)
    parser.add_argument("--ramp-s", type=float, default=1.0)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args()
    # one whole beat, two density segments after settling, a few thousand ramp points
    for name, shortest in (("ecg_s", 1.0), ("noise_s", NOISE_SETTLE_S + 1.5 * SEGMENT_S), ("ramp_s", 0.2)):
        if not shortest <= getattr(options, name) <= 60:
            parser.error(f"--{name.replace('_', '-')} must be between {shortest:g} and 60 s")

    started = time.monotonic()
    params = options.params.resolve()
    values, header = read_parameters(params)
    folder = options.out.resolve() / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    program = model.compile_model(folder)

    # RECORDS
    jobs = {}
    for band, range52 in COMBINATIONS:
        tag = f"b{band}_r{RANGES[range52]}"
        ecg_input = ecg(np.arange(int(options.ecg_s * RECORD_HZ) + 1) / RECORD_HZ, QRS_V[range52])
        jobs[("ecg", band, range52)] = (f"ecg_{tag}", ecg_input, False)
        jobs[("noise", band, range52)] = (f"noise_{tag}", np.zeros(int(options.noise_s * RECORD_HZ) + 1), False)
        jobs[("ramp", band, range52)] = (f"ramp_{tag}", ramp(*ramp_ends(values, range52), options.ramp_s), True)
        jobs[("tone", band, range52)] = (f"tone_{tag}", tone_record(values, band, range52)[2], True)

    # Longest first, so that the two workers end together
    order = sorted(jobs, key=lambda key: -len(jobs[key][1]) * (1.6 if key[1] else 1.0))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {key: pool.submit(play, program, params, folder, jobs[key][0], key[1], key[2], jobs[key][1],
                                    options.seed, jobs[key][2]) for key in order}
        outputs = {key: future.result() for key, future in futures.items()}
    icarus_s = sum(elapsed for _, elapsed in outputs.values())

    # MEASUREMENTS
    tones, ecgs, noises, ramps = {}, {}, {}, {}
    for key in COMBINATIONS:
        band, range52 = key
        tones[key] = analyse_tone(values, band, range52, outputs[("tone", *key)][0])
        gain = tones[key]["gain"]
        ecgs[key] = analyse_ecg(band, range52, jobs[("ecg", *key)][1], outputs[("ecg", *key)][0],
                                outputs[("noise", *key)][0], gain)
        noises[key] = analyse_noise(values, band, outputs[("noise", *key)][0], gain)
        ramps[key] = analyse_ramp(values, band, range52, jobs[("ramp", *key)][1], outputs[("ramp", *key)][0],
                                  ecgs[key]["delay"])

    # CHECKS
    passband = max(abs(tone["gain"] / tone["formula"] - 1) for tone in tones.values())
    r_peak = max(abs(result["r_gain"] / result["r_gain_ideal"] - 1) for result in ecgs.values())
    noise = max(abs(measured / expected - 1) for result in noises.values() for _, measured, expected in result["bands"])
    repeated = sum(result["repeats"] for result in noises.values())
    unreached = [f"{CORNERS[key[0]]:g} Hz {RANGES[key[1]]} dB" for key in COMBINATIONS
                 if not all(ramps[key]["reaches"])]
    checks = [
        ("Tone gain against the parameter file", f"within {PASSBAND_TOLERANCE:.1%}", f"{passband:.3%}",
         passband <= PASSBAND_TOLERANCE),
        ("R gain against the ideal channel", f"within {R_PEAK_TOLERANCE:.0%}", f"{r_peak:.2%}",
         r_peak <= R_PEAK_TOLERANCE),
        ("Integrated input noise against band_noise()", f"within {NOISE_TOLERANCE:.0%}", f"{noise:.1%}",
         noise <= NOISE_TOLERANCE),
        ("Repeated OUT samples in the noise records", "none", f"{repeated}", repeated == 0),
        ("Ramps reach both swings of OUT_IA", "every record", ", ".join(unreached) or "all", not unreached),
    ]

    # NOTE AND FIGURES
    try:
        shown = params.relative_to(ROOT)
    except ValueError:
        shown = params
    corner = re.search(r"\bat (\w+),", header)
    source = ("It was written by `signoff sim signoff/rovelle.toml model --corner tt --out build/records/model`."
              if str(shown).startswith("build/records/model/") else "It was not written by `make records`.")
    sha = hashlib.sha256(params.read_bytes()).hexdigest()[:12]
    tool = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()[0]
    findings = [
        f"The noise records were checked for repeated OUT samples after their settling ({repeated} found).",
        "The model's white noise is drawn at the biquad's sample rate and is not folded. The amplifier's wideband "
        "noise that the switched-capacitor input samples is therefore missing from these figures.",
    ]
    if not all(passed for *_, passed in checks):
        findings.insert(0, "One or more checks failed (see the table above).")
    context = {
        "params": shown, "sha": sha, "header": header, "source": source,
        "corner": corner[1] if corner else "not given in the parameter file",
        "offset": input_offset(values), "ecg_s": options.ecg_s, "noise_s": options.noise_s,
        "ramp_s": options.ramp_s, "seed": options.seed, "tool": tool, "runs": len(jobs), "jobs": options.jobs,
        "icarus_s": icarus_s, "findings": findings,
        "label": f"model/records.py, {corner[1] if corner else '?'} parameter file sha256 {sha}, seed {options.seed}",
    }
    plots(options.images, context["label"], ecgs, noises, ramps)
    context["wall_s"] = time.monotonic() - started
    note(options.doc, context, tones, ecgs, noises, ramps, checks)

    for check, limit, worst, passed in checks:
        print(f"{check}: {worst} ({limit}) {'met' if passed else 'FAILED'}")
    print(f"wrote {options.doc} in {context['wall_s']:.0f} s")
    return 0 if all(passed for *_, passed in checks) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
