"""Deliberate test bug for the signoff fault list: one mux4_2 select-input transistor with its length doubled.

It edits the built R+C netlist build/netlists/extracted/sky130_fd_sc_hd__mux4_2.spice of a copy of the
project, never the product. The device is the PMOS of mux4_2's S0 input inverter (X4 in Magic's
extraction, XMIP2 in the kit's CDL): its gate is the S0 pin and it pulls the inverted select up to
VPWR, and the inverted select drives the gates of the pass devices that S0 steers. Its drawn length
of 0.15 um becomes 0.3 um; nothing else in the netlist changes.
"""

import re
import sys
from pathlib import Path

NETLIST = Path("build/netlists/extracted/sky130_fd_sc_hd__mux4_2.spice")
DEVICE = re.compile(r"^(X\S+ (\S+) S0\.t\d+ (\S+) VPB\.t\d+ sky130_fd_pr__pfet_01v8_hvt .*\bl=)0\.15$")


def main() -> int:
    if not NETLIST.is_file():
        print(f"fault: {NETLIST} is missing, make netlists builds it", file=sys.stderr)
        return 1
    lines = NETLIST.read_text().splitlines()
    found = []
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if match and "VPWR" in (match.group(2).split(".")[0], match.group(3).split(".")[0]):
            found.append(index)
    if len(found) != 1:
        print(f"fault: {len(found)} lines of {NETLIST} are the S0 input inverter's PMOS, one was expected",
              file=sys.stderr)
        return 1
    index = found[0]
    lines[index] = lines[index][:-len("0.15")] + "0.3"
    NETLIST.write_text("\n".join(lines) + "\n")
    print(f"fault: {NETLIST} line {index + 1} now reads {lines[index]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
