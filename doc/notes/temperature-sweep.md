# Temperature sweep of the trim bench

## Symptoms

1. `dc temp -40 125 5` from the 27 C operating point stops at its first point with "timestep too small" in the npn13G2 of Q1.
2. Under mismatch (tt, seed 7), the first point of `dc temp 27 -40 -6.7` came out at 0.839 V while the operating point just before it at the same temperature was 0.599 V, and the rest of the sweep followed a false state near 0.567 V. The box TC of that sample read 2839 ppm/C. In the false state Q2 conducts through its base and substrate with almost no collector current.
3. Under mismatch (tt, seed 20), the plain operating point at code 16 ran for over 15 minutes of CPU in gmin and source stepping without an answer.

## Cause

A DC sweep solves its first point afresh, not from the operating point before it. On this circuit gmin and source stepping can walk into the false npn state or take very long.

## Fix

The sweep starts at 27 C and walks out to each end in two halves. The sweep deck carries a nodeset for every circuit node, taken from the operating point of the previous trim run, and the trim bench refuses a sweep whose 27 C point differs from the operating point by more than 0.1 mV, or in which the injector conducts. Operating points in the command benches use ngspice's transient operating point (`optran 1 0 0 0.2u 150u 20u`, a 20 us supply ramp) in place of gmin and source stepping. Seed 20 then solves in 19 s and seed 7 sweeps from 0.59743 V to 0.59901 V (about 16 ppm/C).

## Operating points

A plain operating point of the whole reference can fail in the first Newton iteration, where the r3_cmc model of rppd receives voltages far beyond its vmax and returns NaN. After that, gmin stepping, source stepping and the transient operating point each ran for minutes (tt, 125 C) and ended either without a solution or at an unpowered one, which the benches' state checks refuse. Skipping the first iteration (`.option noopiter`, set for every simulation in `[spice]` of the configuration) lets gmin stepping start from a clean state. The same case then solves in 2.6 s, at 0.60375 V.
