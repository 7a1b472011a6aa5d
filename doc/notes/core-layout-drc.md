# First DRC of the drawn core

## Symptom

The first GDS of `layout/vref_core.tcl` matched the schematic in LVS at once, but the kit's DRC deck (`signoff run signoff/vref_core.toml --only drc`) reported five kinds of violation: EXTB.b (823 places), NBL.c (1), M2.b (24), M3.b (34) and M4.b (1). The second pass found M2.d, M3.d and M4.d (minimum metal area, 152 places) and Cnt.c (2).

## Cause

- The rppd units were written by Magic without EXTBlock. A block the size of each unit leaves 0.08 um between neighbours, under the 0.31 um spacing of EXTB.b.
- The cascode well ended 2.94 um from the well of the input pair, under the 3.2 um that NBL.c asks between wells of different nets.
- Via pads were 0.42 um on 0.36 um tracks. Where two pads stood on neighbouring tracks, or a pad on a narrower wire, they left gaps and notches of 0.18 to 0.2 um.
- A pad between two vias of a stack, 0.36 um square, has 0.13 um2 of metal, under the 0.144 um2 minimum.
- Magic can place the last cut of a long tap 0.06 um from the end of its contact area, under the 0.07 um Activ enclosure of Cnt.c.

## Fix

- `layout/extblock.py` writes one EXTBlock over each row of units, closing gaps under 0.32 um.
- The input pair moved 1 um to the right and the cascode well narrowed, so the wells are 4.7 um apart.
- Every via pad is 0.36 um, as wide as the tracks, so pads on neighbouring tracks keep the tracks' 0.24 um spacing.
- Pads between two vias of a stack are 0.4 um square (0.16 um2).
- Each tap gets 0.1 um more diffusion than its contact area at both ends.

The core then passed DRC with no violation, LVS, and both of the project's rule scripts (LU.b and the wide-metal spacing) with 0 violations.
