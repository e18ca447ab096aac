import argparse
import math
import os
import re
import sys
from pathlib import Path

LOW, HIGH = 0.3, 3.0      # V, a switch drive between them leaves its switch half on
DRIVES = ("c1s", "c1sb", "c1x", "c1xb", "c2s", "c2sb", "c2x", "c2xb",
          "o1s", "o1sb", "o1x", "o1xb", "o2s", "o2sb", "o2x", "o2xb")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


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
        expected_high = name.endswith("s") or name.endswith("xb")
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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of the CCIA's channels at 10 kHz, "
                                                 "voided unless the choppers sit in phase 0.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    supply = float(os.environ.get("SIGNOFF_VDVDD") or os.environ.get("SIGNOFF_VDD") or 3.3)
    try:
        found = figures(options.folder, supply)
    except NoiseError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
