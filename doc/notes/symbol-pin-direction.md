# xschem exit code 10 on the generated cells

## Symptom

`make netlists` stopped on vref_core and vref_amp: xschem wrote the netlist but returned exit code 10.

## Cause

The symbol writer gave every symbol pin `dir=inout`, while the schematics use ipin and opin symbols for inputs and outputs. xschem reports the direction mismatch as an error.

## Fix

`Schematic.port` kept each port's direction and the symbol pin carried it. The schematics are drawn now, and the committed `.sym` files keep those directions.
