"""The amplifier with its bias and reference buffer, balanced electrodes, in one ngspice session a part."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
import rovelle_trim as trim  # noqa: E402

# A larger code steers more units to BALP, which pulls OUT_IA down.
RISING = False
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
TRIMMED_LIMIT_V = 0.2
TONE_HZ = 50.0

FIXTURE = ROOT / "benches" / "ia_fixture.sp"
LEAVES = ["rovelle_bias", "rovelle_ota", "rovelle_ia_core", "rovelle_gain_div", "rovelle_trim_dac"]

ELECTRODE_SIGNAL = """
vdmp elp_src elcm dc 0 ac {dm_ac/2}
vdmn eln_src elcm dc 0 ac {dm_ac/2} 180
"""


class PartError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PartError(f"{name} is not set; run this bench through signoff")
    return value


def schematic_includes(netlist_text):
    """An include of the schematic of each leaf that the netlist from signoff does not define."""
    lines = []
    for leaf in LEAVES:
        if not re.search(rf"(?im)^\s*\.subckt\s+{leaf}\s", netlist_text):
            lines.append(f".include {ROOT / 'design' / (leaf + '.sp')}")
    return lines


def read_netlist(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PartError(f"can't read the netlist from signoff: {error}") from error


def write_deck(folder, planted_v=0.0):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    params = (f".param vdd={vdd} range52=1 b4=1 b3=0 b2=0 b1=0 b0=0 sup_ac=0 cm_ac=0 pin_ac=0 dm_ac=0 "
              f"planted={planted_v}")
    text = "\n".join([
        "Rovelle amplifier, bias and reference buffer",
        f".include {header}",
        f".include {netlist}",
        *schematic_includes(read_netlist(netlist)),
        f".include {ROOT / 'design' / 'rovelle_ia.sp'}",
        f".include {FIXTURE}",
        params,
        ELECTRODE_SIGNAL,
        ".end",
        "",
    ])
    deck = Path(folder) / "part.sp"
    deck.write_text(text)
    return deck


def source_values(params):
    """What each source of benches/ia_fixture.sp holds for the fixture's parameters, as its deck writes them."""
    vdd = params["vdd"]
    values = {("vsupply", "dc"): vdd, ("vsupply", "acmag"): params["sup_ac"],
              ("vgain", "dc"): params["range52"] * vdd, ("vcmsig", "acmag"): params["cm_ac"],
              ("vdmp", "acmag"): params["dm_ac"] / 2, ("vdmn", "acmag"): params["dm_ac"] / 2}
    for bit in range(5):
        values[(f"vtrim{bit}", "dc")] = params[f"b{bit}"] * vdd
    return values


def alterations(params, applied):
    """The alter commands that bring the sources to params, given what applied holds (updated in place).

    A parameter reaches the circuit through these sources, so the session alters them and keeps the circuit
    loaded. A reset after alterparam re-read the kit's models, about 0.6 s each time, most of a trim run."""
    commands = []
    for (source, field), value in source_values(params).items():
        if applied.get((source, field)) != value:
            commands.append(f"alter {source} {field}={value:.12g}")
            applied[(source, field)] = value
    return commands


class Part:
    """One mismatch sample, as one ngspice session."""

    def __init__(self, folder, planted_v=0.0):
        self.folder = Path(folder)
        self.session = trim.Session(write_deck(self.folder, planted_v), log=self.folder / "ngspice.log")
        self.params = {"vdd": TRIM_VDD, "range52": 1, "b4": 1, "b3": 0, "b2": 0, "b1": 0, "b0": 0,
                       "sup_ac": 0, "cm_ac": 0, "dm_ac": 0}
        self.temp = TRIM_TEMP
        self.applied = {}

    def close(self):
        self.session.close()

    def set(self, temp=None, code=None, **params):
        """Set the fixture's parameters, the trim code and the temperature for the next analysis."""
        if code is not None:
            params |= {name.replace("trim", "b"): value for name, value in trim.bits(code).items()}
        unknown = sorted(set(params) - set(self.params))
        if unknown:
            raise PartError(f"the fixture has no parameter {', '.join(unknown)}")
        self.params |= params
        if temp is not None:
            self.temp = temp
        for command in alterations(self.params, self.applied):
            self.session.command(command)
        self.session.command(f"option temp={self.temp}")

    def output(self, code):
        """OUT_IA - VREF at DC, in volts."""
        self.set(code=code)
        self.session.command("op")
        return self.session.value("v(OUT_IA)-v(VREF)")

    def response(self, source, frequency=TONE_HZ):
        """|OUT_IA - VREF| at one frequency for a unit AC on one source: dm, cm or sup."""
        self.set(**{"dm_ac": 0, "cm_ac": 0, "sup_ac": 0, f"{source}_ac": 1})
        self.session.command(f"ac lin 1 {frequency} {frequency}")
        value = self.session.value("vm(OUT_IA,VREF)")
        pins = self.session.value("vm(INP,INN)") if source == "dm" else None
        self.set(dm_ac=0, cm_ac=0, sup_ac=0)
        return value, pins

    def gain(self, frequency=TONE_HZ):
        """Gain of the range that is set, from the pins to OUT_IA - VREF."""
        output, pins = self.response("dm", frequency)
        if not pins or not math.isfinite(output / pins):
            raise PartError("no differential signal reached the pins")
        return output / pins

    def trim(self):
        """Search at the trim point, as production does, and keep the code."""
        self.set(temp=TRIM_TEMP, vdd=TRIM_VDD)
        result = trim.search(self.output, rising=RISING)
        self.code = result["code"]

        # The gain is read at the kept code, because a part far off at mid-scale sits on a rail there.
        self.set(code=self.code)
        gain = self.gain()
        scale = result["gain"] / gain
        for name in ("offset_v", "untrimmed_v", "step_v"):
            result[name] *= scale
        result["gain"] = gain
        return result

    def offset_at(self, code):
        """At the conditions set: the gain, and the offset left at code, the step to the code across zero and
        the offset before trim, all input-referred, in volts."""
        gain = self.gain()
        kept = self.output(code)
        other_code, _ = trim.across_zero(code, kept, RISING)
        other = self.output(other_code)
        step = abs(other - kept) / gain
        offset = kept / gain
        return gain, offset, step, trim.untrimmed(offset, code, step, RISING)

    def trim_and_hold(self):
        """Trim, move to the run's own supply and temperature, and refuse a part left outside the linear range."""
        found = self.trim()
        vdd, temp = point()
        self.set(temp=temp, vdd=vdd)
        trimmed = self.output(found["code"])
        print(f"code {found['code']}, OUT_IA - VREF {trimmed * 1e3:.2f} mV after trim")
        if abs(trimmed) > TRIMMED_LIMIT_V:
            raise PartError(f"OUT_IA sits {trimmed * 1e3:.0f} mV from VREF after trim, "
                            f"beyond {TRIMMED_LIMIT_V * 1e3:.0f} mV")
        return found, trimmed


def open_part(description):
    """A part in the run's folder, with the bench's optional planted input offset."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--planted-offset-mv", type=float, default=0.0,
                        help="DC difference on the electrode bias, which acts as an input offset")
    args = parser.parse_args()
    return Part(environment("SIGNOFF_DIR"), planted_v=args.planted_offset_mv * 1e-3)


def trimmed_rejection(part, source):
    """Trim the part and hold its code, then give its 52 dB gain and the response to one AC source."""
    try:
        found, trimmed = part.trim_and_hold()
        differential = part.gain()
        unwanted, _ = part.response(source)
    finally:
        part.close()
    figure("code", found["code"])
    figure("trimmed_out_mv", trimmed * 1e3)
    return differential, unwanted


def ratio_db(wanted, unwanted):
    """20 log10 of the wanted response over the unwanted one, both magnitudes."""
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (wanted, unwanted)):
        raise PartError(f"cannot take a ratio of {wanted!r} and {unwanted!r}")
    return 20 * math.log10(wanted / unwanted)


def figure(name, value):
    if not math.isfinite(value):
        raise PartError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def point():
    return float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))


def run(main):
    """Run a bench body, turning every failure into a non-zero exit."""
    try:
        main()
    except (PartError, trim.TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
