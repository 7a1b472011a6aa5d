# Trim switches are hv devices

## Symptom

An sg13_lv_nmos switch sized for under 30 ohm at ss and 1.08 V (W = 36 um, L = 0.13 um) leaks 29.6 nA at ff and 125 C, against 5 nA for each switch. Sized down to W = 6 um for leakage, it reaches 172 ohm at ss, the drift of R_out at code 31 rises to 0.10 % and the steps spread from 0.58 to 0.84 %. A longer lv channel leaks more, not less (L = 0.2 um triples it).

## Cause

The thin-oxide device has too little on-conductance per unit of off-current at 125 C for both figures at once.

## Fix

The switches are sg13_hv_nmos with L = 0.6 um, driven straight from the 1.2 V trim pins: W = 600 um for bit 4 and 900 um for bits 3 to 0, 10 um fingers. Their worst on-resistance is 27.2 ohm (bit 4, ss, 1.08 V, 125 C) and their worst leakage 2.75 nA (ff, 125 C, top of R_out at 0.75 V). The figures come from scratch runs of the vref_trim schematic at the three corners, and the bench benches/trim_ratio.sp repeats the leakage and drift figures.
