"""ngspice run helpers shared by the benches"""
import os
import pathlib
import re
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# corners of the locked limits file, for runs made outside signoff
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", vdd=1.2, temp=25),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, temp=125),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.26, temp=-40),
}

# crossings of the specification's ranges for the unit decks
# tools/ngrun and hand runs of the lane bench take these. Signoff stays on the three corners above.
CROSSED = {
    "slow_cold": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, temp=-40),
    "fast_hot": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.14, temp=125),
    "ss_bcs": dict(mos="ss", res="bcs", cap="bcs", hbt="bcs", dio="ss", vdd=1.14, temp=125),
    "ff_wcs": dict(mos="ff", res="wcs", cap="wcs", hbt="wcs", dio="ff", vdd=1.26, temp=-40),
}


def conditions(corner):
    """Process, passives, supply and temperature of a locked corner or a crossing; None if unknown."""
    return CORNERS.get(corner) or CROSSED.get(corner)


def corner_header(corner):
    """Model and condition lines for one corner, as signoff writes them, or for a crossing."""
    c = conditions(corner)
    if c is None:
        raise ValueError(f"unknown corner {corner!r}; expected one of {sorted(CORNERS) + sorted(CROSSED)}")
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['dio']}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def spiceinit():
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {OSDI}/mosvar.osdi",
        f"osdi {OSDI}/psp103.osdi",
        f"osdi {OSDI}/psp103_nqs.osdi",
        f"osdi {OSDI}/r3_cmc.osdi",
        "",
    ])


FAILURE = re.compile(r"^\s*(Error|error):|simulation\(s\) aborted|Timestep too small", re.MULTILINE)
SINGULAR = re.compile(r"singular matrix")
STEPPING_DONE = re.compile(r"stepping completed")


def log_failed(text, returncode=0):
    """Whether an ngspice log shows a failed run.

    A singular matrix counts only when no gmin or source stepping completed in the run. Stepping meets
    singular matrices at the PSP models' noise nodes on its way and recovers from them; ngspice writes
    its notes and warnings on two streams, so their order in the log says nothing.
    """
    if returncode != 0 or FAILURE.search(text):
        return True
    return bool(SINGULAR.search(text)) and not STEPPING_DONE.search(text)


def run(deck, workdir, name="run"):
    """Write deck into workdir and run ngspice in batch mode there.

    Returns the log text. Raises RuntimeError when ngspice fails or reports an error.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if log_failed(text, proc.returncode):
        tail = "\n".join(text.splitlines()[-30:])
        raise RuntimeError(f"ngspice failed in {workdir} ({name}):\n{tail}")
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written for `columns` vectors.

    wrdata writes a scale column before every vector; the first scale is kept.
    Returns a dict of numpy arrays keyed by 'time' (or the scale) and each column name.
    """
    import numpy as np
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"wrdata file missing: {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)} for {columns}")
    out = {"scale": data[:, 0]}
    for k, name in enumerate(columns):
        out[name] = data[:, 2 * k + 1]
    return out


def absolute_includes(text, base):
    """Rewrite relative .include and .lib paths of a deck to absolute ones below base."""
    base = pathlib.Path(base)

    def fix(match):
        keyword, path, rest = match.group(1), match.group(2), match.group(3)
        stripped = path.strip("'\"")
        if not os.path.isabs(stripped) and not stripped.startswith("$"):
            stripped = str((base / stripped).resolve())
        return f"{keyword} {stripped}{rest}"

    return re.sub(r"^(\.include|\.lib)\s+(\S+)(.*)$", fix, text, flags=re.MULTILINE | re.IGNORECASE)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines
