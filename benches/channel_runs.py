"""Whole-channel transients, each run once per sign-off run and shared by the benches that read it."""

import fcntl
import hashlib
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rovelle_model as model  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"

# Parameters that the deck sets on its own lines, which signoff's header may repeat for a row's conditions
DECK_PARAMS = {"vdd", "range_db", "band_hz", "tone_hz", "pd_cycle"}


def channel_deck(header, netlist, vdd, range_db, band_hz, tone_hz, pd_cycle=0):
    """The text of the channel deck at one setting, with the run's models and cells and absolute paths."""
    lines = CHANNEL.read_text().splitlines()
    body = []
    set_lines = set()
    for line in lines[1:]:
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd:g} range_db={range_db:g} band_hz={band_hz:g} tone_hz={tone_hz:g}"
            set_lines.add("setting")
        elif line.startswith(".param pd_cycle="):
            line = f".param pd_cycle={pd_cycle:g}"
            set_lines.add("pd_cycle")
        line = line.replace(".include ../", f".include {ROOT}/").replace("$ROOT", str(ROOT))
        body.append(line)
    for needed, line in (("setting", ".param vdd="), ("pd_cycle", ".param pd_cycle=")):
        if needed not in set_lines:
            raise model.ModelError(f"{CHANNEL} has no {line} line to set")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def simulated_lines(path, skip_params=()):
    """The lines of a SPICE file that bear on a simulation: no comments, blank lines or skipped .params."""
    kept = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = re.match(r"\.param\s+(\w+)\s*=", stripped, re.IGNORECASE)
        if match and match[1].lower() in skip_params:
            continue
        kept.append(stripped)
    return kept


def run_key(header, netlist, text):
    """A digest of everything that the deck simulates: header, cells and the deck's own body."""
    digest = hashlib.sha256()
    for line in simulated_lines(header, DECK_PARAMS) + simulated_lines(netlist):
        digest.update(line.encode() + b"\n")
    own = text.splitlines()
    if own[1:3] != [f".include {header}", f".include {netlist}"]:
        raise model.ModelError("the channel deck does not start with the run's header and cells")
    digest.update("\n".join(own[3:]).encode())
    return digest.hexdigest()[:24]


def shared_folder(folder):
    """Where the runs of one sign-off run meet: the folder that holds every bench's run folders."""
    return Path(folder).resolve().parents[1] / "channel_runs"


def shared_log(folder, header, netlist, text, run=model.run_ngspice):
    """The log of the channel deck, simulated here unless another bench of this sign-off run has done it.

    The lock makes a second bench wait for the first one's run. A run that failed leaves no mark, so the
    next bench simulates again and fails on its own."""
    key = run_key(header, netlist, text)
    base = shared_folder(folder)
    base.mkdir(parents=True, exist_ok=True)
    shared = base / key
    with open(base / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        finished = shared / "finished"
        if not finished.exists():
            shutil.rmtree(shared, ignore_errors=True)
            shared.mkdir()
            deck = shared / "channel.sp"
            deck.write_text(text)
            run(deck)
            finished.write_text(f"{folder}\n")
        log = (shared / "channel.log").read_text()
    (Path(folder) / "channel.log").write_text(log)
    print(f"channel run {key}, simulated for {finished.read_text().strip()}")
    return log
