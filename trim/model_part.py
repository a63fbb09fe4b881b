"""A part on the channel model in Icarus Verilog, read as the production tester reads a chip."""

import re
import subprocess
import tempfile
from pathlib import Path

import rovelle_trim as trim

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "rovelle_channel_tb.sv", ROOT / "model" / "rovelle_channel.sv",
           ROOT / "rtl" / "rovelle_clkgen.sv"]
READ_S = 1e-3  # OUT_IA averaged over the second half


def compile_model(folder):
    program = Path(folder) / "channel_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise trim.TrimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


class ModelPart:
    """A part with a known input offset, in the 52 dB range and the 1 kHz band, noise on with a fixed seed."""

    def __init__(self, program, params, offset_v, seed=1):
        self.program = program
        self.params = params
        self.offset_v = offset_v
        self.seed = seed

    def read(self, code):
        """OUT_IA - VREF in volts at code."""
        trim.bits(code)
        command = ["vvp", "-n", str(self.program), f"+params={self.params}", "+band=1", "+range52=1",
                   f"+trim={code}", f"+offset_v={self.offset_v!r}", f"+read_s={READ_S!r}", f"+seed={self.seed}"]
        result = subprocess.run(command, capture_output=True, text=True)
        text = result.stdout + result.stderr
        match = re.search(r"(?m)^out_ia_v = ([-+0-9.eE]+)$", text)
        if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", text) or not match:
            raise trim.TrimError(f"the model gave no reading at code {code}:\n{text[-1000:]}")
        return float(match[1])


def trim_on_model(params, offset_v, gain, seed=1):
    """Run the production search on a model part; the result as trim.search gives it."""
    with tempfile.TemporaryDirectory() as folder:
        part = ModelPart(compile_model(folder), params, offset_v, seed)
        return trim.search(part.read, rising=False, gain=gain)
