# Operating points of the whole reference

## Symptom

All runs here are scratch and signoff runs of the schematic view. Plain operating points of the whole reference did not converge in reasonable time at several corners. At tt and 125 C the first Newton iteration returned NaN, and gmin stepping, source stepping and ngspice's transient operating point then ran for minutes and ended without a solution or at an unpowered one. Skipping the first iteration (`option noopiter`) solved that case in 2.6 s, but at ff_hot the same operating point still ran for over 20 minutes. Under mismatch (tt, seed 20) one operating point ran for over 15 minutes.

## Cause

In the first iteration from zero, the r3_cmc model of rppd sees voltages far beyond its vmax and returns NaN. The long resistor strings and the nanoampere nodes of the start-up then make gmin and source stepping slow, and they can land in false states of the npn model (see temperature-sweep.md). A transient power-up with `uic` does not have this problem, because every step starts from the last solution.

## Fix

Every bench that needs an operating point starts from a settled power-up. The command `python3 -m dogleg_vref.settled DECK` first powers the reference up at the corner (10 us ramp, code 16, `option interp` on a 50 us grid), checks VREF and the injector, writes every node voltage of the last point, and then runs the plain deck with a nodeset on every circuit node. The line, psrr, noise, loop and codes benches run this way, and the trim bench uses the same power-up for its 27 C points. The stress bench reads the device voltages straight from the last point of its power-up. The psrr bench at ff_hot then finishes in under a minute.
