# dogleg-vref

dogleg-vref is a 0.600 V current-mode (Banba) bandgap reference on IHP SG13G2 for the reference buffer of a 12-bit SAR ADC. It runs from a 2.5 to 3.6 V analog supply over -40 to 125 °C, and a 5-bit scale trim of its output resistor, set once at 27 °C, brings VREF to 0.600 V. The reference contains no logic.

A PTAT current, ΔVBE/R0, and a CTAT current, VBE/R1, from a 1:8 npn13G2 pair are summed in each core branch. The error amplifier holds the two branch nodes equal, and a third cascoded mirror branch copies the sum into the trimmed output resistor, so that VREF = (R_out/R1)·(VBE + (R1/R0)·ΔVBE).

```
  vdda ---+--------------+--------------------+-------------+-----------+
          |              |                    |             |           |
   vref_startup      vref_amp            MP1/MC1        MP2/MC2     MP3/MC3
   sense npn on A,   tail, load mirror,  (Rs)  |        (Rs)  |     (Rs)  |
   low rail lr,      second stage,             A              B           +--> vref
   inverter pair,    Cc + Rz, nbias,      R1A  Q1       R0  R1B      vref_trim
   injector -> A     pbias and casc       |   (8)       |    |       140 U + 16,8,4,2,1 U
          |          lines                |          Q2 (64) |       <- trim[4:0]
          +--> A     gate, casc --> all   |             |    |           |
                     core PMOS gates      |             |    |           |
  vssa ---------------------------------------------------------------------+
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 2.5 to 3.6 V | analog supply |
| vssa | ground | 0 V | analog ground and substrate |
| vref | output | 0.600 V after trim | drives the buffer gate (0.5 pF) and a 2 pF filter capacitor, no DC load |
| trim[4:0] | input | 1.2 V CMOS | scale trim, static. VREF falls as the code rises, R_out = U·(171 - code) |

## Results

Every figure below is from the schematic view (xschem netlists of the four leaf cells under the hand-written top level, with estimated wire loads), simulated by `signoff run signoff/dogleg_vref.toml`. No layout has been drawn yet, so nothing here comes from an extracted layout, and the model is not built yet. The full table, with every corner, is in `build/signoff/dogleg_vref/spec/table.md` after a run.

RESULTS_TABLE

## Using the project

You need the tools of this machine: ngspice 45, xschem, the IHP SG13G2 PDK in `$PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. signoff judges what the project builds against the locked limits in `signoff/dogleg_vref.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`, which `make test` prints.

Set up once with:

```
python3 -m pip install numpy scipy pytest matplotlib
mkdir -p ~/.xschem
```

Then:

- `make` netlists the leaf cells and runs the power-up and trim benches at the typical corner, which print VREF, the trim code and the box TC.
- `make test` runs the pytest suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. This is the command that CI runs.

The leaf schematics in `xschem/` are generated. Each `xschem/CELL.py` writes `CELL.sch` and `CELL.sym` through `xschem/schgen.py`, and the sizes and their reasons live in the generator. Edit the generator, not the schematic. The top level `spice/dogleg_vref.spice` is hand-written.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | generators and generated schematics of vref_core, vref_amp, vref_startup and vref_trim |
| spice/ | dogleg_vref.spice, the top level |
| benches/ | ngspice decks of the benches |
| dogleg_vref/ | Python: measurement, the trim search, the device-voltage check |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, with inputs in tests/cases/ |
| doc/ | design review, design notes, recorded runs |
