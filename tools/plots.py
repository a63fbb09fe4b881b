#!/usr/bin/env python3
"""Datasheet plots of the Rovelle channel from schematic runs at the typical corner."""

import argparse
import cmath
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"
DESIGN = ROOT / "design"

VDD = 1.8
TEMP = 27
CORNER = "tt"
RUN_LABEL = f"tools/plots.py, schematic, {CORNER} {VDD} V {TEMP} C"
JOBS = 2

HALF_POWER_DB = 10 * math.log10(2)
NOISE_BAND_HZ = (0.5, 150.0)
STARTUP_RAMP_S = 10e-6
STARTUP_BAND = 0.1
VREF_V = 0.6
BIQUAD_CORNER_HZ = 1000.0
BIQUAD_TONES_HZ = [500, 800, 950, 1050, 1500, 3000]
BIQUAD_SETTLE_S = 1e-3
BIQUAD_WINDOW_S = 1e-3
BIQUAD_AMPLITUDE_V = 0.3

FAILURE = re.compile(r"(?im)^\s*error\b|singular matrix|timestep too small|no convergence|simulation\(s\) aborted")


class PlotError(RuntimeError):
    pass


# MEASUREMENTS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"no simulation result {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path}: {len(lines)} lines, too few for a result")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in {header}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise PlotError(f"{path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: line {number} is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return {name: columns[name] for name in names}


def interpolate(x, y, at):
    for index in range(1, len(x)):
        if x[index - 1] <= at <= x[index]:
            span = x[index] - x[index - 1]
            if span == 0:
                return y[index]
            return y[index - 1] + (y[index] - y[index - 1]) * (at - x[index - 1]) / span
    raise PlotError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")


def tone(time, values, frequency, start, stop):
    """Phasor of the component at frequency, from a trapezoidal Fourier sum over [start, stop].

    The window must hold a whole number of periods. A sine of amplitude A and phase p gives A * exp(j p).
    """
    periods = (stop - start) * frequency
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise PlotError(f"window of {periods:.4f} periods at {frequency:g} Hz is not whole")
    if start < time[0] or stop > time[-1]:
        raise PlotError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    points = [(start, interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, interpolate(time, values, stop)))
    total = 0j
    omega = 2 * math.pi * frequency
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += (t1 - t0) / 2 * (v0 * cmath.exp(-1j * omega * t0) + v1 * cmath.exp(-1j * omega * t1))
    # sin(wt + p) has the complex term exp(j(wt + p))/(2j), so 2j times the projection recovers A exp(j p)
    return 2j * total / (stop - start)


def crossing(points, level):
    """First (frequency, gain) step in points that falls through level, interpolated in dB against log frequency."""
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 > level >= g1:
            share = (g0 - level) / (g0 - g1)
            return 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
    return None


def corner(frequency, gain_db, reference_hz, upward=True):
    """Frequency where the gain first falls half-power below its value at reference_hz, on one side of it."""
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise PlotError(f"reference {reference_hz:g} Hz is outside the sweep")
    level = interpolate(frequency, gain_db, reference_hz) - HALF_POWER_DB
    points = [(f, g) for f, g in zip(frequency, gain_db) if (f >= reference_hz) == upward]
    if not upward:
        points.reverse()
    found = crossing(points, level)
    if found is None:
        side = "above" if upward else "below"
        raise PlotError(f"gain never falls {HALF_POWER_DB:.2f} dB {side} {reference_hz:g} Hz")
    return found


def lowpass_corner(frequency, gain_db):
    """Half-power frequency of a low-pass from gains at a few tones, read between the two that bracket it.

    10^(-g/10) - 1 is taken as a power of frequency there, which is exact for a Butterworth response of any
    order and corner, and so does not bias the reading as a straight line in dB would.
    """
    points = list(zip(frequency, gain_db))
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 > -HALF_POWER_DB >= g1:
            if g0 >= 0:
                raise PlotError(f"no loss at {f0:g} Hz next to the corner, so the reading would not hold")
            excess0, excess1 = 10 ** (-g0 / 10) - 1, 10 ** (-g1 / 10) - 1
            share = math.log(excess0) / (math.log(excess0) - math.log(excess1))
            return f0 * (f1 / f0) ** share
    raise PlotError("the gain never crosses -3 dB between the tones")


def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) over [low, high], taking it as a power law between points."""
    # wrdata rounds the sweep's end points, so they are matched to within a part per million
    if not (frequency[0] * (1 - 1e-6) <= low < high <= frequency[-1] * (1 + 1e-6)):
        raise PlotError(f"band {low:g} to {high:g} Hz is outside the sweep")
    power = 0.0
    for f0, f1, d0, d1 in zip(frequency, frequency[1:], density, density[1:]):
        if f1 <= low or f0 >= high:
            continue
        if d0 <= 0 or d1 <= 0 or f1 <= f0:
            raise PlotError(f"noise density or frequency not positive and rising near {f0:g} Hz")
        slope = math.log(d1 * d1 / (d0 * d0)) / math.log(f1 / f0)
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        start = d0 * d0 * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            power += start * a * math.log(b / a)
        else:
            power += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return math.sqrt(power)


def settle_time(time, values, target, tolerance):
    """Time of the last sample outside target +/- tolerance; an end outside the band is an error."""
    if not time:
        raise PlotError("empty waveform")
    outside = [t for t, v in zip(time, values) if abs(v - target) > tolerance]
    if abs(values[-1] - target) > tolerance:
        raise PlotError(f"ends at {values[-1]:g}, outside {target:g} +/- {tolerance:g}")
    return max(outside) if outside else time[0]


def butterworth_db(frequency, corner_hz):
    return -10 * math.log10(1 + (frequency / corner_hz) ** 4)


def decade_points(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# DECKS

def kit_library():
    try:
        return gmid.kit_library()
    except gmid.SweepError as error:
        raise PlotError(str(error)) from None


def header(title, blocks):
    lines = [title, f".lib {kit_library()} {CORNER}", f".temp {TEMP}"]
    lines += [f".include {DESIGN / f'rovelle_{block}.sp'}" for block in blocks]
    return "\n".join(lines)


IA_BLOCKS = ["bias", "ota", "ia_core", "gain_div", "trim_dac", "ia"]

# Trim code 16 (TRIM4 high), the middle of the range
IA_CONTROLS = """
vgain gain_src 0 {gain_level}
rgain gain_src GAIN 1k noisy=0
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src TRIM4 1k noisy=0
rtrim3 0 TRIM3 1k noisy=0
rtrim2 0 TRIM2 1k noisy=0
rtrim1 0 TRIM1 1k noisy=0
rtrim0 0 TRIM0 1k noisy=0

xbias VDD 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref_buf VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xcvref1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvref2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xia VDD 0 INP INN OUT_IA VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBT rovelle_ia
xload OUT_IA 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
"""


def ia_gain_deck(range_db, data):
    return f"""{header(f"Rovelle amplifier gain against frequency, {range_db} dB range", IA_BLOCKS)}
.param vdd={VDD} gain_level={VDD if range_db > 46 else 0}

vsupply vdd_src 0 {{vdd}}
rsupply vdd_src VDD 0.5

vdmp elp_src 0 dc 0 ac 0.5
vdmn eln_src 0 dc 0 ac 0.5 180
relp elp_src elp 10k
reln eln_src eln 10k
ccp elp INP 100n
ccn eln INN 100n
vbias bias 0 0.6
rbp INP bias 3.18meg
rbn INN bias 3.18meg
{IA_CONTROLS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT_IA VREF elp_src eln_src
op
ac dec 20 0.1 100k
let gain_db = db((v(OUT_IA) - v(VREF)) / (v(elp_src) - v(eln_src)))
wrdata {data} gain_db
.endc
.end
"""


def ia_noise_deck(data):
    # The electrode network only biases the pins and is noiseless, as in the noise testbench, so the density
    # is the amplifier's own.
    return f"""{header("Rovelle amplifier input-referred noise density, 52 dB range", IA_BLOCKS)}
.param vdd={VDD} gain_level={VDD}

vsupply vdd_src 0 {{vdd}}
rsupply vdd_src VDD 0.5 noisy=0

vbias bias 0 0.6
relp bias elp 10k noisy=0
reln bias eln 10k noisy=0
ccp elp pin_p 100n
ccn eln INN 100n
rbp pin_p bias 3.18meg noisy=0
rbn INN bias 3.18meg noisy=0
vsig INP pin_p dc 0 ac 1
{IA_CONTROLS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(OUT_IA,VREF) vsig dec 20 0.5 10k 1
setplot noise1
wrdata {data} inoise_spectrum
.endc
.end
"""


def startup_deck(data):
    devices = [f"@m.xbias.xpair_b{index}.msky130_fd_pr__pfet_01v8_lvt[id]" for index in range(1, 9)]
    current = " + ".join(devices)
    stop = STARTUP_RAMP_S + 300e-6
    return f"""{header("Rovelle reference start-up after a 10 us supply ramp", ["bias", "ota"])}
.param vdd={VDD}

vsupply supply 0 pwl(0 0 {STARTUP_RAMP_S} {{vdd}})
rsupply supply VDD 10

xbias VDD 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref_buf VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xdecouple_1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* The gain divider is taken to an output railed low, the worst pull on VREF while the channel starts.
xload_pins VREF 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xload_divider VREF 0 0 sky130_fd_pr__res_high_po w=0.35 l=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(VREF) {" ".join(devices)}
tran 0.2u {stop} 0 1u uic
let vdd_v = v(VDD)
let vref_v = v(VREF)
* The eight K devices carry the whole current of R_B
let bias_a = abs({current})
wrdata {data} vdd_v vref_v bias_a
.endc
.end
"""


def biquad_deck(frequency, data):
    periods = math.ceil(BIQUAD_WINDOW_S * frequency - 1e-9)
    stop = BIQUAD_SETTLE_S + periods / frequency
    return f"""{header(f"Rovelle biquad, 1 kHz band, {frequency} Hz tone", ["bias", "ota", "phase_buf", "biquad"])}
.param vdd={VDD}
.param tm=833.33n period={{12*tm}} edge=2n

vsupply VDD 0 {{vdd}}
xbias VDD 0 VBP VBPC VBN VBNC VBT VREF_RAW rovelle_bias
xvref VDD 0 VREF_RAW VREF VREF VBP VBPC rovelle_ota
xdecouple_1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple_2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Phases as the logic makes them in the 1 kHz band, 5 of 12 master cycles each
vp1 P1 0 pulse(0 {{vdd}} {{tm}} {{edge}} {{edge}} {{5*tm-edge}} {{period}})
vp1e P1E 0 pulse(0 {{vdd}} {{tm}} {{edge}} {{edge}} {{4*tm-edge}} {{period}})
vp2 P2 0 pulse(0 {{vdd}} {{7*tm}} {{edge}} {{edge}} {{5*tm-edge}} {{period}})
vp2e P2E 0 pulse(0 {{vdd}} {{7*tm}} {{edge}} {{edge}} {{4*tm-edge}} {{period}})
xphase VDD 0 0 CLKI P1 P2 P1E P2E PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB rovelle_phase_buf

vtone tone VREF dc 0 sin(0 {BIQUAD_AMPLITUDE_V} {frequency})
rsource tone IN 10k
xbiquad VDD 0 IN OUT VREF PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC rovelle_biquad
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ic v(xbiquad.int1)=0.6 v(OUT)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(IN) v(OUT) v(VREF)
tran 100n {stop:.9g} 0 500n
let in_v = v(IN) - v(VREF)
let out_v = v(OUT) - v(VREF)
wrdata {data} in_v out_v
.endc
.end
"""


# RUNS

class Run:
    def __init__(self, name, make_deck):
        self.name = name
        self.deck = WORK / f"{name}.sp"
        self.data = WORK / f"{name}.dat"
        self.log = WORK / f"{name}.log"
        self.text = make_deck(self.data)

    def __call__(self):
        self.data.unlink(missing_ok=True)
        self.deck.write_text(self.text)
        with open(self.log, "w") as log:
            result = subprocess.run(["ngspice", "-b", self.deck.name], cwd=WORK, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = self.log.read_text(errors="replace")
        if result.returncode != 0:
            raise PlotError(f"{self.name}: ngspice exit {result.returncode}, see {self.log}")
        failure = FAILURE.search(text)
        if failure:
            raise PlotError(f"{self.name}: ngspice reported '{failure[0].strip()}', see {self.log}")
        if not self.data.exists():
            raise PlotError(f"{self.name}: no result written, see {self.log}")
        print(f"ran {self.name}", flush=True)
        return self.name


def simulate(runs):
    WORK.mkdir(parents=True, exist_ok=True)
    # ngspice reads this before the deck, and the kit's models need the hsa behaviour
    (WORK / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    errors = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run) for run in runs]
        for future in futures:
            try:
                future.result()
            except (PlotError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise PlotError("\n".join(errors))


# PLOTS

def figure(name, value, unit):
    print(f"{name} = {value:.6g}  ({unit})")


def new_axes(title, height=3.4):
    fig, axes = plt.subplots(figsize=(6.4, height), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, axes


def plain_ticks(axis, ticks):
    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(ScalarFormatter())
    axis.set_minor_formatter(NullFormatter())


def save(fig, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(IMAGES / name, dpi=100, metadata={"Software": None})
    plt.close(fig)


def plot_ia_gain(runs):
    fig, axes = new_axes(f"Amplifier gain, electrodes to OUT_IA - VREF, trim code 16\n{RUN_LABEL}")
    for range_db, style in ((40, "-"), (52, "--")):
        data = read_wrdata(runs[f"ia_gain_{range_db}"].data, ["frequency", "gain_db"])
        frequency, gain = data["frequency"], data["gain_db"]
        mid = interpolate(frequency, gain, 500.0)
        high = corner(frequency, gain, 500.0, upward=True)
        low = corner(frequency, gain, 500.0, upward=False)
        figure(f"ia_gain_{range_db}_db_at_500hz", mid, "dB")
        figure(f"ia_low_corner_{range_db}_hz", low, "Hz")
        figure(f"ia_bandwidth_{range_db}_khz", high / 1e3, "kHz")
        axes.semilogx(frequency, gain, style, color="black", linewidth=1.2,
                      label=f"GAIN {'high' if range_db > 46 else 'low'}: {mid:.2f} dB at 500 Hz, "
                            f"-3 dB at {low:.2f} Hz and {high / 1e3:.1f} kHz")
    axes.set_xlim(0.1, 1e5)
    axes.set_ylim(0, 60)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7, loc="lower center")
    save(fig, "ia_gain.png")


def plot_ia_noise(runs):
    data = read_wrdata(runs["ia_noise"].data, ["frequency", "inoise_spectrum"])
    frequency, density = data["frequency"], data["inoise_spectrum"]
    total = band_rms(frequency, density, *NOISE_BAND_HZ)
    at_1k = interpolate(frequency, density, 1000.0)
    figure("ia_noise_band_uvrms", total * 1e6, "uVrms, 0.5 to 150 Hz")
    figure("ia_noise_density_1khz_nv", at_1k * 1e9, "nV/rtHz")
    fig, axes = new_axes(f"Input-referred noise density, 52 dB range\n{RUN_LABEL}")
    axes.axvspan(*NOISE_BAND_HZ, color="0.88", label=f"0.5 to 150 Hz: {total * 1e6:.2f} uVrms")
    axes.loglog(frequency, [value * 1e9 for value in density], color="black", linewidth=1.2)
    axes.set_xlim(0.5, 1e4)
    axes.set_ylim(10, 1000)
    plain_ticks(axes.yaxis, [10, 20, 50, 100, 200, 500, 1000])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/\u221aHz)")
    axes.legend(fontsize=7, loc="upper right")
    save(fig, "ia_noise.png")


def plot_startup(runs):
    data = read_wrdata(runs["startup"].data, ["time", "vdd_v", "vref_v", "bias_a"])
    time, vref, current = data["time"], data["vref_v"], data["bias_a"]
    final_current = current[-1]
    if final_current < 0.1e-6:
        raise PlotError(f"the beta multiplier ends at {final_current * 1e9:.1f} nA, so it never started")
    t_vref = settle_time(time, vref, VREF_V, STARTUP_BAND * VREF_V)
    t_bias = settle_time(time, current, final_current, STARTUP_BAND * final_current)
    settle = max(t_vref, t_bias, STARTUP_RAMP_S) - STARTUP_RAMP_S
    figure("startup_settle_us", settle * 1e6, "us after the ramp")
    figure("startup_vref_final_v", vref[-1], "V")
    figure("startup_vref_peak_v", max(vref), "V")
    figure("startup_bias_final_ua", final_current * 1e6, "uA")

    microseconds = [t * 1e6 for t in time]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.set_title(f"Start-up after a 10 us supply ramp\n{RUN_LABEL}", fontsize=9)
    top.plot(microseconds, data["vdd_v"], color="0.6", linewidth=1.0, label="VDD")
    top.plot(microseconds, vref, color="black", linewidth=1.2, label="VREF")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=7, loc="lower right")
    bottom.plot(microseconds, [value * 1e6 for value in current], color="black", linewidth=1.2,
                label="beta multiplier current")
    bottom.set_ylabel("current (\u00b5A)")
    bottom.set_xlabel("time (\u00b5s)")
    bottom.legend(fontsize=7, loc="lower right")
    for axes in (top, bottom):
        axes.axvline((STARTUP_RAMP_S + settle) * 1e6, color="black", linestyle=":", linewidth=1.0)
        axes.grid(True, linewidth=0.4, alpha=0.5)
    bottom.set_xlim(0, 100)
    save(fig, "startup.png")


def plot_biquad(runs):
    measured = []
    for frequency in BIQUAD_TONES_HZ:
        data = read_wrdata(runs[f"biquad_{frequency}"].data, ["time", "in_v", "out_v"])
        stop = data["time"][-1]
        periods = math.ceil(BIQUAD_WINDOW_S * frequency - 1e-9)
        start = stop - periods / frequency
        source = tone(data["time"], data["in_v"], frequency, start, stop)
        output = tone(data["time"], data["out_v"], frequency, start, stop)
        if abs(source) < 0.1 * BIQUAD_AMPLITUDE_V:
            raise PlotError(f"biquad at {frequency} Hz: input tone of {abs(source):g} V")
        gain = 20 * math.log10(abs(output) / abs(source))
        measured.append(gain)
        figure(f"biquad_gain_{frequency}hz_db", gain, "dB")
    # The passband gain is unity by the capacitor ratios, so the corner is read at -3 dB absolute
    fc = lowpass_corner(BIQUAD_TONES_HZ, measured)
    figure("biquad_corner_hz", fc, "Hz")

    ideal_frequency = decade_points(200, 5000, 40)
    fig, axes = new_axes(f"Biquad, 1 kHz band, block transient at {len(measured)} tones\n{RUN_LABEL}")
    axes.semilogx(ideal_frequency, [butterworth_db(f, BIQUAD_CORNER_HZ) for f in ideal_frequency],
                  color="0.5", linewidth=1.2, label="second-order Butterworth, 1 kHz")
    axes.semilogx(BIQUAD_TONES_HZ, measured, "o", color="black", markersize=5,
                  label=f"transient, -3 dB at {fc:.0f} Hz")
    axes.axhline(-HALF_POWER_DB, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlim(200, 5000)
    plain_ticks(axes.xaxis, [200, 500, 1000, 2000, 5000])
    axes.set_ylim(-30, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, OUT / IN (dB)")
    axes.legend(fontsize=7, loc="lower left")
    save(fig, "biquad.png")


PLOTS = {
    "ia_gain": (plot_ia_gain, lambda: [Run(f"ia_gain_{range_db}", lambda data, r=range_db: ia_gain_deck(r, data))
                                       for range_db in (40, 52)]),
    "ia_noise": (plot_ia_noise, lambda: [Run("ia_noise", ia_noise_deck)]),
    "startup": (plot_startup, lambda: [Run("startup", startup_deck)]),
    "biquad": (plot_biquad, lambda: [Run(f"biquad_{frequency}", lambda data, f=frequency: biquad_deck(f, data))
                                     for frequency in BIQUAD_TONES_HZ]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"plots to make, all by default: {', '.join(PLOTS)}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    chosen = args.plots or list(PLOTS)
    try:
        runs = {run.name: run for name in chosen for run in PLOTS[name][1]()}
        simulate(list(runs.values()))
        for name in chosen:
            PLOTS[name][0](runs)
    except (PlotError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
