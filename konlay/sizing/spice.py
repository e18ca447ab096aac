import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .. import tech

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ccia.limits.toml"
# ngspice reports these as warnings and still writes a raw file of a wrong solution.
# A failed gmin stepping is not among them, because source stepping follows it, and
# failed source stepping counts only when the transient operating point after it fails too.
FATAL = r"\berror\b|singular matrix|timestep too small|no convergence|transient op failed"
RESCUED = "transient op finished successfully"
HANG = 600  # s, only to stop a hung ngspice; a run here takes well under a second


class SpiceError(RuntimeError):
    pass


class _Ngspice(NGspiceSimulator):
    # spicelib asks ngspice for LTspice compatibility by default; the kit's decks want none.
    _compatibility_mode = None


def corners(limits=LIMITS):
    """The specification's corners: name to process, temperature, cap and res corner."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners from {limits}: {error}") from None
    found = {}
    for corner in data.get("corner", []):
        found[corner["name"]] = {
            "process": corner["process"], "temp": float(corner["temp"]), "vdd": float(corner["vdd"]),
            "cap": corner.get("cap", "typ"), "res": corner.get("res", "typ"),
        }
    if not found:
        raise SpiceError(f"{limits} names no corner")
    return found


def header(corner, limits=LIMITS):
    """Model and temperature lines of a deck at one corner of the specification."""
    table = corners(limits)
    if corner not in table:
        raise SpiceError(f"no corner {corner!r} in {limits}: there are {sorted(table)}")
    values = table[corner]
    return "\n".join([
        f".lib cornerMOShv.lib mos_{values['process']}",
        f".lib cornerCAP.lib cap_{values['cap']}",
        f".lib cornerRES.lib res_{values['res']}",
        f".temp {values['temp']:g}",
    ])


def _spiceinit(seed):
    models = tech.kit_root() / "libs.tech" / "ngspice"
    lines = [f"setcs sourcepath = ( $sourcepath {models / 'models'} )", "set num_threads=1", f"set rndseed={seed}"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{models / 'osdi' / name}'")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", seed=1):
    """Runs one deck in its own folder on one thread and returns its raw traces by name."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(_spiceinit(seed))
    path = folder / f"{name}.sp"
    # The seed in .spiceinit alone leaves agauss() in .param lines drawn from the clock.
    title, _newline, body = deck.partition("\n")
    path.write_text(f"{title}\n.options seed={seed}\n{body}")
    environment = {"OMP_NUM_THREADS": "1"}
    saved = {key: os.environ.get(key) for key in environment}
    os.environ.update(environment)
    try:
        code = _Ngspice.run(path.name, cwd=folder, timeout=HANG, exe_log=True)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    errors = problems(log)
    raw = folder / f"{name}.raw"
    if code != 0 or errors or not raw.exists():
        detail = errors[0] if errors else f"exit code {code}" if code else "no raw file"
        raise SpiceError(f"ngspice failed on {path}: {detail}")
    return read_raw(raw)


def problems(log):
    """Lines of an ngspice log that make its results unusable."""
    lines = log.splitlines()
    found = [line for line in lines if re.search(FATAL, line, re.IGNORECASE)]
    for index, line in enumerate(lines):
        if "source stepping failed" in line.lower():
            following = " ".join(lines[index + 1:index + 4]).lower()
            if RESCUED not in following:
                found.append(line)
    return found


def _short(name):
    """'@n.xm1.nsg13_hv_nmos[gm]' to 'xm1.gm', 'v(out)' to 'out', 'i(vd)' to 'i(vd)'."""
    name = name.lower()
    match = re.search(r"@n\.(.+)\.n[\w]+\[(\w+)\]", name)
    if match:
        return f"{match.group(1)}.{match.group(2)}"
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:  # spicelib raises plain Exceptions on a bad file
        raise SpiceError(f"cannot read raw file {path}: {error}") from None
    traces = {}
    for plot_name in raw.get_trace_names():
        wave = raw.get_trace(plot_name).get_wave()
        traces[_short(plot_name)] = np.asarray(wave)
    if not traces:
        raise SpiceError(f"raw file {path} holds no trace")
    return traces
