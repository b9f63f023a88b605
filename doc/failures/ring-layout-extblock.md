# Ring layout: rppd without EXTBlock

LVS of the first drawn ring reported every rppd as missing ("the resistor has no EXTBlock (111/0), so it is no device"), 0 rppd in the layout against 12 in the schematic.

## Cause

Magic's GDS output for the kit draws the rppd body on the resistor marker and the poly heads, but writes no EXTBlock layer. The sign-off extraction recognises the resistor only under EXTBlock.

## Fix

`layout/extblock.py`, run by `make layout` after Magic, adds EXTBlock over the resistor marker and its heads, grown by 0.18 um as the kit's cell draws it. The first version grew only the heads, which left the body uncovered, and two neighbouring degeneration resistors at a 1.6 um pitch broke the EXTBlock spacing of 0.31 um. They are now 1.9 um apart.
