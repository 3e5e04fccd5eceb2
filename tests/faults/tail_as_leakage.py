# deliberate test bug: takes 2.5 fJ off every fall_power entry of nor4b_4 Y from A in the written
# extracted library, as the first run did to case 2 when it subtracted the stack tail as leakage
# (10.69 fJ written, 13.20 fJ from independent decks with the DC leakage subtracted).
# Run as the build of the [[fault]] entry tail_as_leakage of signoff/extracted.toml, in a copy of
# the project, with the path of the written extracted library; the independent decks must miss case 2.

import re
import sys

if len(sys.argv) != 2:
    sys.exit("tail_as_leakage: give the path of the written extracted library")
PATH = sys.argv[1]
OFFSET_PJ = 0.0025


def find(text, pattern, start):
    match = re.compile(pattern, re.S).search(text, start)
    if match is None:
        sys.exit(f"tail_as_leakage: no {pattern!r} after offset {start} of {PATH}")
    return match


text = open(PATH).read()
cell = find(text, r'cell \("sky130_fd_sc_hd__nor4b_4"\)', 0)
pin = find(text, r'pin \("Y"\)', cell.end())
group = find(text, r'related_pin : "A";', pin.end())
table = find(text, r"fall_power \(", group.end())
values = find(text, r"values\((.*?)\);", table.end())
if "internal_power" in text[group.end():table.start()] or "}" in text[table.end():values.start()]:
    sys.exit("tail_as_leakage: the values found belong to another group")

shifted = re.sub(r"-?\d+(\.\d*)?([eE][-+]?\d+)?", lambda m: repr(float(m.group(0)) - OFFSET_PJ), values.group(1))
open(PATH, "w").write(text[:values.start(1)] + shifted + text[values.end(1):])
count = len(re.findall(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", values.group(1)))
print(f"tail_as_leakage: {count} entries moved by -{OFFSET_PJ} pJ")
