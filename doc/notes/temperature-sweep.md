# Temperature sweep of the trim bench

## Symptoms

All runs here are trim-bench runs of the schematic view.

1. `dc temp -40 125 5` from the 27 C operating point stops at its first point with "timestep too small" in the npn13G2 of Q1.
2. Under mismatch (tt, seed 7), the first point of `dc temp 27 -40 -6.7` came out at 0.839 V while the operating point just before it at the same temperature was 0.599 V, and the rest of the sweep followed a false state near 0.567 V. The box TC of that sample read 2839 ppm/C. In the false state Q2 conducts through its base and substrate with almost no collector current.
3. Under mismatch (tt, seed 20), the plain operating point at code 16 ran for over 15 minutes of CPU in gmin and source stepping without an answer.

## Cause

A DC sweep solves its first point afresh, not from the operating point before it. On this circuit gmin and source stepping can walk into the false npn state or take very long.

## Fix

The sweep starts at 27 C and walks out to each end in two halves. The sweep deck carries a nodeset for every circuit node, taken from the last point of a power-up at 27 C, and its operating point must match that power-up within 0.1 mV. The trim bench refuses a sweep whose 27 C point differs from the operating point by more than 0.1 mV, or in which the injector conducts. Seed 7 then sweeps from 0.59743 V to 0.59901 V (about 16 ppm/C), and seed 20 trims like the others (see operating-points.md).
