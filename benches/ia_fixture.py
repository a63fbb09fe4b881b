"""The amplifier with its bias and reference buffer, balanced electrodes, in one ngspice session a part."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
import trim  # noqa: E402

# A larger code steers more units to BALP, which pulls OUT_IA down.
RISING = False
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
TRIMMED_LIMIT_V = 0.2
TONE_HZ = 50.0

CIRCUIT = """
* SUPPLY
vsupply vdd_src 0 dc {vdd} ac {sup_ac}
rsupply vdd_src VDD 0.5

* ELECTRODES
* balanced 10 kOhm electrodes, 0.5 Hz coupling off chip, bias to 0.6 V
vcmsig elcm 0 dc 0 ac {cm_ac}
vdmp elp_src elcm dc 0 ac {dm_ac/2}
vdmn eln_src elcm dc 0 ac {dm_ac/2} 180
relp elp_src elp 10k
reln eln_src eln 10k
ccp elp INP 100n
ccn eln INN 100n
vbias bias 0 0.6
vplant bias_p bias {planted}
rbp INP bias_p 3.18meg
rbn INN bias 3.18meg

* CONTROL INPUTS
vgain gain_src 0 {vdd}
rgain gain_src GAIN 1k
vtrim4 trim4_src 0 {b4*vdd}
vtrim3 trim3_src 0 {b3*vdd}
vtrim2 trim2_src 0 {b2*vdd}
vtrim1 trim1_src 0 {b1*vdd}
vtrim0 trim0_src 0 {b0*vdd}
rtrim4 trim4_src TRIM4 1k
rtrim3 trim3_src TRIM3 1k
rtrim2 trim2_src TRIM2 1k
rtrim1 trim1_src TRIM1 1k
rtrim0 trim0_src TRIM0 1k

* BIAS AND REFERENCE
xbias VDD 0 vbp vbpc vbn vbnc vbt vref_raw rovelle_bias
xvref_buf VDD 0 vref_raw VREF VREF vbp vbpc rovelle_ota
xcvref1 VREF 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcvref2 VREF 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* AMPLIFIER
* 2 pF stands for the biquad's input branch
xia VDD 0 INP INN OUT_IA VREF GAIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vbp vbpc vbt rovelle_ia
cload OUT_IA 0 2p
"""


class PartError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PartError(f"{name} is not set; run this bench through signoff")
    return value


def write_deck(folder, planted_v=0.0):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    params = f".param vdd={vdd} sup_ac=0 cm_ac=0 dm_ac=0 planted={planted_v} b4=1 b3=0 b2=0 b1=0 b0=0"
    text = "\n".join([
        "Rovelle amplifier, bias and reference buffer",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'design' / 'rovelle_ia.sp'}",
        params,
        CIRCUIT,
        ".end",
        "",
    ])
    deck = Path(folder) / "part.sp"
    deck.write_text(text)
    return deck


class Part:
    """One mismatch sample, as one ngspice session."""

    def __init__(self, folder, planted_v=0.0):
        self.folder = Path(folder)
        self.session = trim.Session(write_deck(self.folder, planted_v), log=self.folder / "ngspice.log")
        self.params = {"vdd": TRIM_VDD, "b4": 1, "b3": 0, "b2": 0, "b1": 0, "b0": 0, "sup_ac": 0, "cm_ac": 0, "dm_ac": 0}
        self.temp = TRIM_TEMP

    def close(self):
        self.session.close()

    def set(self, temp=None, code=None, **params):
        if code is not None:
            params |= {name.replace("trim", "b"): value for name, value in trim.bits(code).items()}
        self.params |= params
        if temp is not None:
            self.temp = temp
        for name, value in self.params.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command(f"option temp={self.temp}")

    def output(self, code):
        """OUT_IA - VREF at DC, in volts."""
        self.set(code=code)
        self.session.command("op")
        return self.session.value("v(OUT_IA)-v(VREF)")

    def response(self, source):
        """|OUT_IA - VREF| at 50 Hz for a unit AC on one source: dm, cm or sup."""
        self.set(**{"dm_ac": 0, "cm_ac": 0, "sup_ac": 0, f"{source}_ac": 1})
        self.session.command(f"ac lin 1 {TONE_HZ} {TONE_HZ}")
        value = self.session.value("vm(OUT_IA,VREF)")
        pins = self.session.value("vm(INP,INN)") if source == "dm" else None
        self.set(dm_ac=0, cm_ac=0, sup_ac=0)
        return value, pins

    def gain(self):
        """52 dB range gain from the pins to OUT_IA - VREF at 50 Hz."""
        output, pins = self.response("dm")
        if not pins or not math.isfinite(output / pins):
            raise PartError("no differential signal reached the pins")
        return output / pins

    def trim(self):
        """Search at the trim point, as production does, and keep the code."""
        self.set(temp=TRIM_TEMP, vdd=TRIM_VDD)
        result = trim.search(self.output, rising=RISING, gain=self.gain())
        self.code = result["code"]
        return result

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
