import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import fft  # noqa: E402
import partition  # noqa: E402

SHARE = 0.05              # of a node's DC level
NODES = ("vbp", "vcml", "rg", "xservobias.nb", "xservobias.pb", "xservobias.pub", "xservobias.nv1",
         "xservobias.nv3")
HELD = ("xservo1.oa", "xservo1.ob", "xservo1.cmx", "xservo2.oa", "xservo2.ob", "xservo2.cmx")
RELEASE = "xpor.por"
F1_PERIOD = 100e-6        # s, CLK/64: the reset state holds at least this long after the release
LINE = re.compile(r"^(v\(\S+\))\s*=\s*(\S+)\s*$", flags=re.M)


class StartupError(ValueError):
    pass


def settled_at(time, values, level, share=SHARE):
    """The moment from which a node stays within share of its DC level."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if level <= 0:
        raise StartupError(f"a DC level of {level:.4f} V leaves no band to settle into")
    outside = np.nonzero(np.abs(values - level) > share * level)[0]
    if not len(outside):
        return float(time[0])
    if outside[-1] + 1 >= len(time):
        raise StartupError(f"the node ends at {values[-1]:.4f} V, outside {share:.0%} of its DC level "
                           f"of {level:.4f} V")
    return float(time[outside[-1] + 1])


def operating_point(text):
    """The 'v(node) = value' lines that the operating-point deck printed."""
    found = {name.lower(): float(value) for name, value in LINE.findall(text)}
    for node in NODES + HELD:
        if f"v({node})" not in found:
            raise StartupError(f"the operating point printed no v({node})")
    return found


def op_deck(deck):
    """The start-up deck as an operating point with the supplies up and the reset released."""
    text = re.sub(r"pwl\(0 0 10u (\{[^}]+\})\)", r"\1", deck)
    body, _control, _rest = text.partition(".tran")
    probes = " ".join(f"v({node})" for node in NODES + HELD)
    return body + f".control\nop\nprint {probes}\n.endc\n.end\n"


def release(time, values, supply):
    """The power-on reset's release: the last fall of its output through half the supply."""
    above = np.asarray(values) > supply / 2
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls) or above[-1]:
        raise StartupError("the power-on reset never releases")
    return float(time[falls[-1] + 1])


def figures(traces, levels, supply):
    time = fft.trace(traces, "time")
    found = {"por_release_us": 1e6 * release(time, fft.trace(traces, f"v({RELEASE})"), supply)}
    for node in NODES + HELD:
        key = "startup_" + node.replace("xservobias.", "").replace("xservo", "servo").replace(".", "_") + "_us"
        found[key] = 1e6 * settled_at(time, fft.trace(traces, f"v({node})"), levels[f"v({node})"])
    latest = max(found["startup_" + node.replace("xservobias.", "") + "_us"] for node in NODES)
    found["bias_margin_us"] = found["por_release_us"] + 1e6 * F1_PERIOD - latest
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Start-up of the servo bias from AVDD's rise.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    supply = float(os.environ.get("SIGNOFF_VDD") or "nan")
    folder = Path(options.folder)
    try:
        if not np.isfinite(supply):
            raise StartupError("SIGNOFF_VDD is not set")
        header, cells = partition.header_text(), partition.cells_text()
        title, _newline, body = (HERE / "startup.sp").read_text().partition("\n")
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        partition.ngspice("\n".join([title, header, cells, op_deck(body)]), folder / "op", "op", seed)
        levels = operating_point((folder / "op" / "op.log").read_text())
        seconds = partition.ngspice("\n".join([title, header, cells, body]), folder / "run", "startup", seed)
        print(f"startup.py: {seconds:.0f} s", file=sys.stderr)
        found = figures(fft.read_raw(folder / "run" / "startup.raw"), levels, supply)
    except (StartupError, partition.PartitionError, fft.FftError, OSError) as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
