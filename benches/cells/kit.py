"""Model lines and a runner for the project's characterisation decks (not sign-off benches).

The kit's combined library pairs each transistor corner with nominal passives; for the
characterisation tables the passive corners are chosen apart from the transistor corner,
so the section is written out with its parameter files swapped, the way the kit's own
sections are built.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tester.ngspice import check_log  # noqa: E402  the project's one list of ngspice error lines

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
NETLIST = ROOT / "build/netlist"


def models(process="tt", res="nom", cap="nom"):
    """The lines of section PROCESS of sky130.lib.spice, with res and cap at their own corners."""
    text = (COMBINED / "sky130.lib.spice").read_text()
    body = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", text)[1]
    lines = []
    for line in body.split("\n"):
        if line.startswith(".include"):
            path = line.split()[1].strip("\"'")
            path = path.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            if "nom" not in (res, cap):  # the legacy discrete files (vpp caps) exist only as such pairs
                path = path.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            lines.append(f".include {COMBINED / path}")
        elif line.startswith("."):
            lines.append(line)
    return "\n".join(lines)


CORNERS = {  # the specification's corners: process, vdd, temp, res, cap
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ss_hot": ("ss", 1.62, 125, "high", "high"),
    "ff_hot": ("ff", 1.98, 125, "low", "low"),
}


def run(deck, folder):
    """Run a deck with ngspice in FOLDER (one thread); return stdout, raise on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    bad = check_log(done.stdout + "\n" + done.stderr)
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [done.stderr[-300:]])[0]}")
    return done.stdout


def values(text):
    """name = number lines of ngspice's output, as a dict."""
    out = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        out[name] = float(number)
    return out


def scratch(name):
    return Path(tempfile.mkdtemp(prefix=f"semlina_{name}_"))
