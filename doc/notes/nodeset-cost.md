# Cost of nodesets, and a sweep that steps onto another balance

## Symptom

The trim bench spent most of its DC time in the first point of each operating point or sweep. At tt on the extracted core, an `op` from the power-up's nodesets took 18 Newton iterations and 6.3 s, against about 3 ms per iteration in a transient of the same circuit (`rusage all` in scratch copies of the bench's decks). The trim bench solves five such first points for each sample (the two halves of the code sweep, the operating point at the chosen code and the two halves of the temperature sweep).

## Cause

ngspice's Newton iterations are slow while nodesets are applied, and the cost grows with the number of nodesets. The power-up's rawfile gives 3326 of them on the extracted core, 1589 of which sit on the thermal nodes inside the kit's rppd subcircuits and most of the rest on the inner nodes of resistor strings. With every nodeset the load took about 0.34 s per iteration, without the thermal nodes 0.23 s, and with only the 45 nodes that a transistor or an npn touches 0.02 s. The three runs gave the same VREF to 0.1 nV. KLU, which is faster on the transients, cannot take a nodeset at all ("KLU mode cannot create a new element").

## Fix

The trim bench gives nodesets only to the nets where a transistor or an npn sits, found from the cells' netlist and the top level (`active_nodes` in `dogleg_vref/deck.py`). Its operating points take 0.4 s each, and the whole bench takes about 22 s a sample at tt in place of 88 s (`doc/runs/trim_ops_tt.txt`).

## What did not work

The same nodesets in the settled benches made the line bench fail at tt and -40 C: its supply sweep up from 3.3 V put the point at 3.32 V on another balance of the circuit (VREF 0.5643 V, against 0.6031 V at 3.30 V and 3.34 V), and dvref_mv read 38.9 mV against 0.255 mV. A sweep of the same deck in 10 mV steps started at 0.96 V and stayed near 0.569 V from 3.32 V on, so these are other solutions of the first-release amplifier, whose inner loops give it more than one balance (design review A1), and not an error of the solver alone. Which one a sweep reaches from its first point depends on the numerical path, and the full set of nodesets happens to keep the line bench on the right one at every corner. So the settled benches keep every nodeset until the folded amplifier is in, and the trim bench checks VREF at every point of its sweeps, against the code-16 window scaled by the code map on the code sweep and against 0.588 to 0.612 V on the temperature sweep, so that a point on another balance fails the bench rather than moving a figure.

## KLU and the settled power-up

KLU solves the ramped power-ups faster, but its rounding differs from the default solver's. In the settled power-up of the line bench at ss_cold and 125 C, the last point moved by at most 1e-8 V on any node. From the default solver's nodesets, the line deck's operating point still missed Newton and finished through dynamic gmin stepping in 348 s (dvref_mv 0.3496). From the KLU power-up's nodesets it went on from dynamic to true gmin stepping and had not finished after more than ten minutes, first in a CI run and then in a scratch copy. A pseudo-transient (`optran 0 0 0 100n 200u 0`) from the full set of nodesets had not finished after six minutes either. The settled benches therefore power up with the default solver, and only the trim bench, whose 63 runs were checked with it at every corner, and the benches that end in the transient itself use KLU.
