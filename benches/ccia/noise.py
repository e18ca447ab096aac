import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

sys.path.insert(0, str(HERE))

import partition  # noqa: E402
from konlay.sizing import spice  # noqa: E402

LOW, HIGH = 0.3, 3.0      # V, a switch drive between them leaves its switch half on
DRIVES = ("c1s", "c1sb", "c1x", "c1xb", "c2s", "c2sb", "c2x", "c2xb",
          "o1s", "o1sb", "o1x", "o1xb", "o2s", "o2sb", "o2x", "o2xb") + tuple(
          f"i{channel}{half}" for channel in (1, 2)
          for half in ("sp", "spb", "sn", "snb", "xp", "xpb", "xn", "xnb"))
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
SETTLE = 150e-6           # s, past the power-on detector's release (61 us at the latest)
KEPT = 0.1e-6             # s at the settling run's end that it keeps; the whole run held 23 GB once read
APPROACH = 100e-6         # s of ngspice's transient operating point from the settled nodes
HANG = 1800               # s, only to stop a hung ngspice


class NoiseError(ValueError):
    pass


def values(path):
    """The 'name = number' lines that an ngspice print wrote, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no file {path}: the run stopped before it")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path.name}: cannot read the line {line.strip()!r}")
        try:
            number = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path.name}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(number):
            raise NoiseError(f"{path.name}: {match.group(1)} is {match.group(2)}")
        found[match.group(1).lower()] = number
    return found


def phase_zero(drives, supply):
    """Refuses an operating point unless every drive sits at its rail for phase 0: S on, X off."""
    for name in DRIVES:
        key = f"v(xdut.{name})"
        if key not in drives:
            raise NoiseError(f"the operating point has no {key}")
        level = drives[key]
        if LOW < level < HIGH:
            raise NoiseError(f"{name.upper()} sits at {level:.3f} V, between {LOW} V and {HIGH} V")
        # in phase 0 the straight switches conduct: an NMOS drive of S is high, a PMOS drive (B) low
        base = name[2:]
        expected_high = base.startswith("s") != base.endswith("b")
        if (level >= HIGH) != expected_high:
            side = "high" if expected_high else "low"
            raise NoiseError(f"{name.upper()} is at {level:.3f} V, but phase 0 needs it {side} "
                             f"(0 V or {supply:g} V)")


def figures(folder, supply):
    drives = values(Path(folder) / "noise_drives.txt")
    phase_zero(drives, supply)
    noise = values(Path(folder) / "noise_input.txt")
    found = {}
    for channel in (1, 2):
        # ngspice names a printed vector of another plot with that plot's name in front
        keys = [key for key in noise if key.split(".")[-2:] == [f"noise{channel}", "inoise_spectrum"]]
        if len(keys) != 1:
            raise NoiseError(f"the noise run has {len(keys)} values of noise{channel}.inoise_spectrum, expected one")
        density = noise[keys[0]]
        if density <= 0:
            raise NoiseError(f"channel {channel}'s input noise is {density:g}, not a positive density")
        found[f"ch{channel}_nv"] = density * 1e9
    return found


def settle_deck(body):
    """The bench as a transient from the discharged state, RSTN low throughout: the supplies and the
    inputs' common mode rise in 10 us, as in the transient benches, and every node is written. The
    reset's logic switches when the power-on detector releases, so the step stays at 20 ns, as in
    the reset part of the split; with 0.5 us the run stopped there at every corner."""
    text = body.split("\n.control")[0]
    text = re.sub(r"^(Vavdd avdd 0) \{vdd\}$", r"\1 pwl(0 0 10u {vdd})", text, flags=re.M)
    text = re.sub(r"^(Vdvdd dvdd 0) \{vdvdd\}$", r"\1 pwl(0 0 10u {vdvdd})", text, flags=re.M)
    text = re.sub(r"^(Vcm\d in\dn 0) 1\.65$", r"\1 pwl(0 0 10u 1.65)", text, flags=re.M)
    text = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".nodeset"))
    steps = " ".join(f"{k * 0.1:.1f}u 0" for k in range(121))
    return "\n".join([text, f"Vsteps steps 0 pwl({steps})", "Rsteps steps 0 1",
                      f".tran 20n {SETTLE:.6g} {SETTLE - KEPT:.6g} 20n uic", ".control", "run", "write settle.raw", ".endc",
                      ".end"]) + "\n"


def node_set(traces):
    """.nodeset lines from the last point of every node voltage of a run, less the node of the
    settling run's breakpoint source, which the bench deck does not have (ngspice would drop the
    whole line). A trace may be a waveform or one number of an operating point."""
    found = []
    for name, wave in sorted(traces.items()):
        if name in ("time", "steps") or "#" in name or "(" in name:
            continue
        last = wave if isinstance(wave, float) else float(wave[-1].real)
        found.append(f"v({name})={last:.6g}")
    if not found:
        raise NoiseError("the settling run wrote no node voltage")
    return "\n".join(".nodeset " + " ".join(found[k:k + 8]) for k in range(0, len(found), 8))


def ngspice(text, folder, name, seed, fallback=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice._spiceinit(seed))
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=HANG, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise NoiseError(f"ngspice on {folder / name}.sp ran past {HANG} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = spice.problems(log)
    if done.returncode != 0 or problems:
        raise NoiseError(f"ngspice failed on {folder / name}.sp: "
                         f"{(problems[0] if problems else f'exit code {done.returncode}').strip()}")
    if "transient op" in log.lower() and not fallback:
        raise NoiseError(f"the operating point of {folder / name}.sp was reached only by ngspice's transient "
                         "fallback, so a node may float or be unsettled")
    return log


def held_divider(cells):
    """The divider's place taken by its outputs in phase 0, each scaled by DVDD, as RSTN low holds them.

    The long-channel divider needs a step of 20 ns or less while the supplies rise, which the
    settling run has no need of elsewhere."""
    circuits = partition.subcircuits(cells)
    if "divider" not in circuits:
        raise NoiseError("the netlist has no subcircuit divider")
    ports = circuits["divider"][0]
    kinds = partition.pininfo(cells, "divider", partition.cell_views("divider"))
    lines = [f".subckt divider {' '.join(ports)}"]
    for port in ports:
        if kinds.get(port) == "O":
            base = port[2:].lower()
            level = 1 if base.startswith("s") != base.endswith("b") else 0
            lines.append(f"Bheld_{port} {port} VSS V = {level} * v(DVDD, VSS)")
    return partition.replace_divider(cells, "\n".join(lines + [".ends"]) + "\n")


def dc_nodes(header, cells, folder, seed=1):
    """Settles the block from its discharged state and brings it to DC from there: the node set of
    the bench's final run."""
    deck = (HERE / "noise.sp").read_text()
    title, _newline, body = deck.partition("\n")
    folder = Path(folder)
    ngspice("\n".join([title, header, held_divider(cells), settle_deck(body)]), folder / "settle", "settle", seed)
    nodes = node_set(spice.read_raw(folder / "settle" / "settle.raw"))
    ngspice("\n".join([title, header, cells, approach_deck(body, nodes)]), folder / "approach", "approach", seed,
            fallback=True)
    return node_set(values(folder / "approach" / "approach_op.txt"))


def run_bench(header, cells, folder, seed=1, extra="", nodes=None):
    """Runs the bench deck from the node set of dc_nodes, made here unless given. Lines in 'extra'
    join the final deck only."""
    deck = (HERE / "noise.sp").read_text()
    title, _newline, body = deck.partition("\n")
    folder = Path(folder)
    if nodes is None:
        nodes = dc_nodes(header, cells, folder, seed)
    ngspice("\n".join([title, header, cells, body.replace("\n.control", f"\n{extra}\n{nodes}\n.control", 1)]),
            folder, "noise", seed)
    return folder


def approach_deck(body, nodes):
    """The bench deck from the settling run's node set, brought to its DC state by ngspice's transient
    operating point (optran), which prints every node voltage. The settling run ends 150 us after
    the supplies rise, with the servos' integrators and the pseudo-resistors' nodes still on their
    way, and a plain operating point from there fell back to the transient at tt and ss_cold. The
    figures come from a third run: a plain operating point from these nodes, which is refused if
    it needs the fallback in its turn."""
    text = body.split("\n.control")[0]
    return "\n".join([text, nodes, ".control", f"optran 1 1 1 20n {APPROACH:.6g} 0", "op",
                      "print all > approach_op.txt", ".endc", ".end"]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of the CCIA's channels at 10 kHz, "
                                                 "voided unless the choppers sit in phase 0.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--run", action="store_true",
                        help="run the bench under signoff first (SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    options = parser.parse_args(arguments)
    supply = float(os.environ.get("SIGNOFF_VDVDD") or os.environ.get("SIGNOFF_VDD") or 3.3)
    try:
        if options.run:
            paths = [os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
            if not all(path and Path(path).is_file() for path in paths):
                raise NoiseError("SIGNOFF_HEADER or SIGNOFF_NETLIST names no file: run this under signoff")
            run_bench(Path(paths[0]).read_text(), Path(paths[1]).read_text(), options.folder,
                      int(os.environ.get("SIGNOFF_SEED") or 1))
        found = figures(options.folder, supply)
    except (NoiseError, partition.PartitionError, spice.SpiceError, OSError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
