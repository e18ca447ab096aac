"""Writes tests/faults/f2_is_3f1.patch from blocks/divider/divider.sch.

The patch is a deliberate test bug. It adds a modulo-3 counter of f2 edges (two of the
divider's own static flip-flops and a NOR gate) and clocks the last toggle stage from it,
so that f1 = f2/3 with 50 % duty and every f1 edge follows an f2 edge. CLK, the hold and
every other output stay as they are.

    python3 tests/faults/f2_is_3f1.py          rewrites the patch
    python3 tests/faults/f2_is_3f1.py --check  fails when the committed patch differs
"""
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = "blocks/divider/divider.sch"
PATCH = ROOT / "tests" / "faults" / "f2_is_3f1.patch"
ROW = 3720          # y of the new row of blocks, below the drawn ones

HEADER = """\
This is a deliberate test bug for the f2_is_3f1 fault. It adds a modulo-3 counter of f2
edges to the divider (flip-flops CA and CB, clocked like toggle stage 5, and a NOR gate)
and clocks toggle stage 6 from CA instead of Q5. Toggle stage 6 then changes on every
third f2 edge, so f1 = f2/3 with 50 % duty and its edges follow f2 edges. CLK stays at
640 kHz, and the hold and the late states are made as before. Odd harmonics of f1 and
f2 then fall on the same frequencies, and channel 1 reaches channel 2.
Written by tests/faults/f2_is_3f1.py from blocks/divider/divider.sch; do not edit by hand.
"""


def block(lines, title):
    """The lines of one titled block of the schematic, from its title to the next title."""
    starts = [k for k, line in enumerate(lines) if line.startswith("T {")]
    first = [k for k in starts if lines[k].startswith(f"T {{{title}}}")]
    if len(first) != 1:
        raise SystemExit(f"{SCHEMATIC} has {len(first)} blocks titled {title}")
    later = [k for k in starts if k > first[0]]
    return first[0], (later[0] if later else len(lines))


def shifted(line, dx, dy):
    return re.sub(r"^([TC] \{[^}]*\} )(-?\d+) (-?\d+)",
                  lambda m: f"{m.group(1)}{int(m.group(2)) + dx} {int(m.group(3)) + dy}", line)


class Labels:
    def __init__(self, lines):
        self.next = 1 + max(int(n) for n in re.findall(r"name=l(\d+)", "\n".join(lines)))

    def __call__(self, line):
        if "name=l" not in line:
            return line
        line = re.sub(r"name=l\d+", f"name=l{self.next}", line)
        self.next += 1
        return line


def stage(toggle, title, name, tag, data, labels, dx, dy):
    """Toggle stage 6 redrawn as a D flip-flop: its input gates take 'data' instead of QB6."""
    out, device = [], None
    for line in toggle:
        if line.startswith("T {"):
            out.append(shifted(re.sub(r"\{TOGGLE 6\}", f"{{{title}}}", line), dx, dy))
            continue
        found = re.search(r"name=(M[NP])T6(\w+)", line)
        if found:
            device = found.group(2)
            line = line.replace(f"name={found.group(1)}T6", f"name={found.group(1)}{tag}")
        line = line.replace("lab=QB6}", "lab=DATA}" if device == "I" else f"lab={name}B}}")
        line = line.replace("lab=Q6}", f"lab={name}}}")
        line = line.replace("lab=Q5}", "lab=Q4}").replace("lab=QB5}", "lab=QB4}")
        line = re.sub(r"lab=T6(\w+)\}", rf"lab={name}_\1}}", line)
        line = line.replace("lab=DATA}", f"lab={data}}}")
        out.append(labels(shifted(line, dx, dy)))
    return out


def nor(labels, x, y):
    """NOR of CA and CB into DA, the data of CA."""
    rows = [f"T {{MODULO 3}} {x} {y} 0 0 0.5 0.5 {{}}"]
    devices = [
        ("pmos", "MPNRA", "2u", "NR_S", "CA", "DVDD", "DVDD", x, y + 120),
        ("pmos", "MPNRB", "2u", "DA", "CB", "NR_S", "DVDD", x + 170, y + 120),
        ("nmos", "MNNRA", "1u", "DA", "CA", "VSS", "VSS", x, y + 260),
        ("nmos", "MNNRB", "1u", "DA", "CB", "VSS", "VSS", x + 170, y + 260),
    ]
    for kind, name, width, drain, gate, source, bulk, px, py in devices:
        rows.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {px} {py} 0 0 {{name={name} l=2u w={width} ng=1 m=1 "
                    f"model=sg13_hv_{kind} spiceprefix=X}}")
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        for lx, ly, net, flip in ((px + 20, py - 30, top, 0), (px - 20, py, gate, 1),
                                  (px + 20, py + 30, bottom, 0), (px + 20, py, bulk, 0)):
            rows.append(labels(f"C {{lab_pin.sym}} {lx} {ly} 0 {flip} {{name=l0 sig_type=std_logic lab={net}}}"))
    return rows


def patched(text):
    lines = text.splitlines()
    first, last = block(lines, "TOGGLE 6")
    toggle = lines[first:last]
    labels = Labels(lines)
    added = (stage(toggle, "MODULO 3 STAGE A", "CA", "K3A", "DA", labels, -1720, ROW - 840)
             + stage(toggle, "MODULO 3 STAGE B", "CB", "K3B", "CA", labels, -860, ROW - 840)
             + nor(labels, 1720, ROW))
    reclocked = [line.replace("lab=Q5}", "lab=CA}").replace("lab=QB5}", "lab=CAB}") for line in toggle]
    return "\n".join(lines[:first] + reclocked + lines[last:] + added) + "\n"


def patch_text():
    text = (ROOT / SCHEMATIC).read_text()
    diff = difflib.unified_diff(text.splitlines(keepends=True), patched(text).splitlines(keepends=True),
                                fromfile=f"a/{SCHEMATIC}", tofile=f"b/{SCHEMATIC}")
    return HEADER + "".join(diff)


def main(arguments):
    text = patch_text()
    if arguments == ["--check"]:
        if not PATCH.exists() or PATCH.read_text() != text:
            print(f"{PATCH.relative_to(ROOT)} is not what {Path(__file__).name} writes from {SCHEMATIC}")
            return 1
        return 0
    if arguments:
        print(__doc__)
        return 2
    PATCH.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
