"""Run one ngspice deck in batch mode in a run folder and check that it worked.

run(deck, run_dir, name) writes the deck as run_dir/name.cir and a .spiceinit
with ``set num_threads=1`` beside it, removes any earlier name.raw, runs
``ngspice -b -r name.raw -o name.log name.cir`` in run_dir (one folder a run, one
thread), and returns the raw file's path.  It raises NgspiceError when ngspice
exits non-zero, prints an error line (see ERROR_PATTERNS), or writes no raw file.

A deck run this way cannot use .meas (ngspice skips measures when -r is given,
and says so: that line is an error here too); figures come from the raw file.
"""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

__all__ = ["NgspiceError", "run", "check_log", "ERROR_PATTERNS"]

ERROR_PATTERNS = [
    re.compile(r"\bError\b"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"\.?meas\S*\s.*\bfailed\b", re.IGNORECASE),
    re.compile(r"No \.measure possible", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"is not a valid .* line", re.IGNORECASE),   # an instance line ngspice ignored
]


class NgspiceError(Exception):
    """ngspice failed, or printed an error."""


def check_log(text):
    """The log's error lines (empty when there are none)."""
    bad = []
    for line in text.splitlines():
        if any(p.search(line) for p in ERROR_PATTERNS):
            bad.append(line.strip())
    return bad


def run(deck, run_dir, name="deck", ngspice="ngspice"):
    """Run the deck text in run_dir; return the Path of the raw file it wrote."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cir = run_dir / f"{name}.cir"
    raw = run_dir / f"{name}.raw"
    log = run_dir / f"{name}.log"
    cir.write_text(deck if deck.endswith("\n") else deck + "\n", encoding="utf-8")
    (run_dir / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")
    for old in (raw, log):
        if old.exists():
            old.unlink()
    try:
        proc = subprocess.run([ngspice, "-b", "-r", raw.name, "-o", log.name, cir.name],
                              cwd=run_dir, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace")
    except FileNotFoundError:
        raise NgspiceError(f"{ngspice}: not found on PATH") from None
    text = proc.stdout + "\n" + proc.stderr + "\n"
    if log.exists():
        text += log.read_text(encoding="utf-8", errors="replace")
    bad = check_log(text)
    if proc.returncode != 0 or bad:
        shown = "; ".join(bad[:5]) if bad else "no error line in the log"
        raise NgspiceError(f"ngspice failed on {cir} (exit {proc.returncode}): {shown} "
                           f"(log: {log})")
    if not raw.exists():
        raise NgspiceError(f"ngspice wrote no raw file for {cir} (log: {log})")
    return raw
