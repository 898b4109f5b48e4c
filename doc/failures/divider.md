# Divider layout failures

Failures met while drawing the first cut of the divider with `layout/divider.tcl`, found by `signoff run signoff/divider.toml`.

## Minimum metal area on resistor heads and via stacks

- Cause: the first GDS failed DRC with 81 M2.d, 2 M3.d and 2 M4.d errors (minimum area 0.144 um2). Magic's rhigh generator puts a Via1 and a 0.36 x 0.37 um Metal2 pad (0.133 um2) on every resistor head. Most heads are wired on Metal1 only, so their pads stayed as small islands. The two stacks that bring VSS and FB up to Metal5, and the stack on each TRIMB gate link, had 0.3 x 0.3 um pads between two cuts.
- Fix: the resistor arrays are drawn with `vias 0`, and a Via1 of our own is placed only on the heads that continue on Metal2 (the dummies, VOUT, tap0 and bottom3). A metal between two cuts of a stack is now 0.3 x 0.5 um. The next run had no DRC error.
