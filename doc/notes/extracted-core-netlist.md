# Simulating the extracted core

## Symptom

With the netlist that `signoff extract` writes for vref_core, a DC sweep of the core bench (61 points) ran for over 10 minutes at tt against 1.5 s on the schematic, and ngspice warned that the temperature limiting function of the npn received NaN. The power-up transient of the whole reference took 90 s on one core against 12 s on the schematic.

## Cause

Three things in the extracted netlist differ from the schematic.

- Every npn13G2 is written without the instance's `selft=0`, so self-heating is back on. It is the setting that stalls a cold start from zero current.
- The body of every rppd unit extracts as a net of its own, held only by capacitance, and is tied to ground through 1e15 ohm. The 840 such nets make DC solutions nearly singular.
- Over eight thousand of the 10,654 capacitors are couplings under 0.1 fF, most of them between neighbouring units of the resistor strings (235 fF of the 1.8 pF in all). They slow every transient step.

## Fix

`make extracted` runs `signoff extract` and then `layout/extracted.py`, which writes the netlist that both configurations simulate (their `extracted` key). It puts `selft=0` back on every npn13G2, gives each rppd its share of the body capacitance at its two ends (half at each), and moves couplings under 0.1 fF to ground at both of their nets. No capacitance is dropped, except the body share that lands on a resistor end tied to vssa, where it would be a capacitor from vssa to vssa. Only the LVS-matched devices and nets of the extraction are used, and signoff checks the result against the schematic again.

The core bench then takes 4.6 s, and the power-up transient 34 s at tt. Its VREF is 0.60403 V against 0.60400 V on the schematic (`signoff sim signoff/dogleg_vref.toml power_up --corner tt`).
