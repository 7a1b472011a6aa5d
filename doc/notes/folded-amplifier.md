# Folded amplifier

## Design

The core's PMOS pair (MI1, MI2 in vref_core) drives d1 and d2, which vref_amp folds into the NMOS sinks MN1 and MN2. The cascodes MNC1 and MNC2 carry the difference up to a degenerated PMOS mirror, whose output x2 drives the second stage MPS, a PMOS common source on vdda. The Miller capacitor CC and the nulling resistor RZ sit between the gate node and x2, so the gate node follows vdda above the loop's crossover.

Every current comes from a bias of its own, an NMOS beta multiplier (MNF, MNA, RB) with K = 8. I0 is about 0.43 µA at tt. No bias line is a copy of the gate node.

| Line | Made by | Feeds | Current |
|---|---|---|---|
| p | MPD (diode) | tail MPT, MPN, MPK, MPR | 6 I0 in the tail |
| nbias | MNBD with 4 U96 | sinks MN1, MN2, MNS, MNCA | 4 I0 each sink, 2 I0 in MNS |
| ncasc | MNK1 and MNK2 | folding cascodes MNC1, MNC2 | I0/2 in the line |
| casc | MCD with RC, 34 U96 | core cascodes MC1 to MC3 | I0 |

U96 is one rppd unit of 0.5 by 96 µm, about 50 kΩ.

## How the bias starts

The beta multiplier has a state with no current. A trickle from MTD through the long chain MTR[1:8] charges node sx, and while sx is high MKA and MKB (in series, for the 3.0 V line) pull p down, which turns on MPD and MPR and so feeds MNA. Once I0 flows, MKR, a copy of MNA, sinks far more than the trickle (about 60 nA at tt) and holds sx within a few millivolts of vssa, so MKA and MKB are off. The chain's gates sit on c, so the first device sees the supply less one diode and c, under 2.5 V at 3.6 V.

The bias therefore starts during the supply ramp. In a 10 µs ramp at tt and -40 °C, c reaches 0.58 V at 4 µs and casc is valid from then on, so the core's injector acts on a live cascode. At ss_cold with the 10 µs ramp, VREF is within 0.1 % of its final value 29.6 µs after the supply crosses 2.5 V (`signoff sim signoff/dogleg_vref.toml startup --corner ss_cold --at ramp=10u`, extracted core).

## Loop gain

The aim is 80 to 100 dB. The first stage's gain is set by the mirror's output resistance. MPM1 and MPM2 are short (20/0.5 µm) with a small degeneration (2 U96, about 50 mV), so x2 sees about 40 MΩ instead of the 350 MΩ of the first candidate (both estimated from the devices' conductances in a Newton op at tt). The second stage's gain is set by MPS, also at L = 0.5 µm.

| Corner | DC loop gain | Crossover | Phase margin |
|---|---|---|---|
| tt | 91.0 dB | 390 kHz | 73.7° |
| ss_cold | 92.4 dB | 342 kHz | 74.5° |
| ff_hot | 83.4 dB | 427 kHz | 73.0° |

These are the nominal runs of `signoff sim signoff/dogleg_vref.toml loop --corner CORNER --samples 20 --seed 17` (extracted core, other cells from their schematics). Under mismatch the loop gain stays within 89.7 to 93.1 dB at tt and ss_cold (`doc/runs/loop_mismatch.txt`).

## Mirror balance

The swap of the later slope trim exchanges the mirror's diode side, so a systematic offset from the mirror stays in the mean of the two swap readings. The offset comes from the difference between the two mirror devices' source-drain voltages. MPM2's drain sits where MPS's source-gate voltage puts x2, and MPS runs at MPM's current density (40/0.5 µm at 2 I0 against 20/0.5 µm at I0). RD, in series with MPM1's drain, takes the same drop as RM plus one unit, which makes up for the lower threshold of MPS at its larger drain voltage.

| Corner | MPM1 source-drain | MPM2 source-drain |
|---|---|---|
| tt | 0.493 V | 0.485 V |
| ss_cold | 0.636 V | 0.629 V |
| ff_hot | 0.292 V | 0.282 V |

The operating points come from a settled power-up and a Newton op at each corner (scratch runs of the drawn netlist, extracted core). The first candidate had 0.69 against 0.30 V at ff_hot.

## Cascode line

casc sits I0·RC plus one source-gate voltage of MCD below vdda, and MCD runs at about the current density of the core cascode MC1, so MP1 keeps I0·RC less the core's RS drop.

| Corner | casc | MP1 source-drain | MP1 saturation voltage | MNCA drain-source |
|---|---|---|---|---|
| tt | 1.510 V | 0.406 V | 0.215 V | 1.425 V |
| ss_cold | 0.846 V | 0.232 V | 0.181 V | 0.780 V |
| ff_hot | 1.583 V | 0.674 V | 0.265 V | 1.469 V |
| ss, 125 °C, 2.5 V | | 0.584 V | | 0.383 V |

I0 is PTAT, so the drop is smallest in the cold, where MP1 has 51 mV of margin. MP1 and MNCA share what the 2.5 V supply leaves after RS, MC1 and MNCA's degeneration, and a larger RC would take from MNCA at 125 °C what it gives MP1 at -40 °C. MP1 to MP3 see the same source-drain voltage, so their ratio holds.

## Current

The reference draws 18.75 µA at tt and 3.3 V, 15.7 µA at ss_cold and 22.9 µA at ff_hot (`signoff sim signoff/dogleg_vref.toml supply`, extracted core), against 32.7 µA at tt with the first-release amplifier.
