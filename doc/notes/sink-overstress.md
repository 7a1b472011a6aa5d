# Start-up sink at 3.46 V drain-source

## Symptom

The first device-voltage check at ff_hot (3.6 V, 125 C, schematic view) found MSK1, the upper device of the start-up's weak sink, at 3.46 V drain-source, above the 3.0 V line of the hv model cards. Every other hv device stayed under 2.9 V.

## Cause

MSK1 and MSK2 were stacked with a common gate on the low rail lr. The lower device then sits in triode and holds the middle node near 0.08 V, so the upper device takes almost the whole voltage of the released sense node. Stacking with a common gate does not share the drain voltage.

## Fix

A second diode (MHR) above the low-rail diode makes a cascode rail hr, about 0.8 V above lr, and MSK1's gate moved there. MSK2 and MSK3 (both on lr, 10 um long each) set the sink current. The middle node now settles near 0.8 V and MSK1 sees 2.79 V. The start-up inverters, which return to lr, are the most stressed devices at 2.90 V (row startup_stress, doc/runs/stress_ff_hot.txt).
