#!/usr/bin/env python3
"""Offset trim of the Rovelle amplifier: successive approximation on the sign of OUT_IA - VREF."""

import math
import re
import subprocess

BITS = 5
CODES = 1 << BITS
MIDSCALE = (CODES - 1) / 2  # correction is (code - 15.5) steps
LINEAR_V = 0.25  # |OUT_IA - VREF| still read as linear


class TrimError(RuntimeError):
    pass


def check_reading(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"{what}: unusable reading {value!r}")
    return float(value)


def search(read, rising=True, gain=None):
    """Trim one part.

    read(code) gives OUT_IA - VREF in volts at that code, in the 52 dB range; rising says that a larger code raises
    OUT_IA. gain, if given, is the 52 dB gain (V/V) used to refer figures to the input; otherwise the step between the
    two final reads is taken as the nominal 0.4 mV and the gain follows from it.
    """
    code = 0
    decisions = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        output = check_reading(read(trial), f"code {trial}")
        decisions.append((trial, output))
        if (output < 0) == rising:
            code = trial

    final = check_reading(read(code), f"code {code}")
    neighbour, at_end = across_zero(code, final, rising)
    other = check_reading(read(neighbour), f"code {neighbour}")
    if max(abs(final), abs(other)) > LINEAR_V:
        raise TrimError(f"reads {final * 1e3:.1f} and {other * 1e3:.1f} mV at the output, outside the linear range")
    if at_end:
        if abs(final) > abs(other - final) / 2:
            raise TrimError(f"offset beyond the trim range: code {code} leaves {final * 1e3:.1f} mV at the output")
    elif final * other > 0:
        raise TrimError(f"no zero crossing between codes {code} and {neighbour}: "
                        f"{final * 1e3:.1f} and {other * 1e3:.1f} mV at the output")

    kept, residual = (code, final) if at_end or abs(final) <= abs(other) else (neighbour, other)
    step_out = abs(other - final)
    if gain is None:
        gain = step_out / 0.4e-3
    gain = check_reading(gain, "gain")
    if gain <= 0:
        raise TrimError(f"gain {gain} is not positive")
    step_in = step_out / gain
    residual_in = residual / gain
    untrimmed_in = untrimmed(residual_in, kept, step_in, rising)
    return {
        "code": kept,
        "residual_v": residual,
        "offset_v": residual_in,
        "untrimmed_v": untrimmed_in,
        "step_v": step_in,
        "gain": gain,
        "decisions": decisions,
    }


def untrimmed(offset, code, step, rising=True):
    """The input offset before trim, from the offset left at code and the step (both input-referred)."""
    direction = 1 if rising else -1
    return offset - direction * (code - MIDSCALE) * step


def across_zero(code, reading, rising=True):
    """The code next to code on the other side of zero, or the inner one at an end of the range (then True)."""
    toward = -1 if (reading > 0) == rising else 1
    if 0 <= code + toward < CODES:
        return code + toward, False
    # Past the last code there is no reading across zero, so the inner neighbour gives the step.
    return code - toward, True


def bits(code):
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} out of range")
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(BITS)}


class Session:
    """One ngspice process in pipe mode, which keeps its mismatch draw across alterparam and reset."""

    MARK = "trim_session_mark"

    def __init__(self, deck, log=None):
        self.log = open(log, "w") if log else None
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command("set num_threads=1")

    def command(self, text):
        self.count += 1
        mark = f"{self.MARK}{self.count}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrimError(f"ngspice ended during '{text}':\n" + "".join(lines[-20:]))
            if self.log:
                self.log.write(line)
            if line.strip() == mark:
                break
            if not re.match(r"ngspice \d+ ->", line):
                lines.append(line)
        text_out = "".join(lines)
        if re.search(r"(?im)^\s*error\b|singular matrix|timestep too small|no convergence", text_out):
            raise TrimError(f"ngspice failed on '{text}':\n{text_out[-2000:]}")
        return text_out

    def value(self, expression):
        text = self.command(f"print {expression}")
        match = re.search(r"(?m)^\S.*=\s*([-+0-9.eE]+)\s*$", text)
        if not match:
            raise TrimError(f"no value for {expression}: {text!r}")
        return check_reading(float(match[1]), expression)

    def set_params(self, **values):
        for name, value in values.items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        if self.log:
            self.log.close()
