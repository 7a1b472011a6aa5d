# dogleg-vref datasheet

dogleg-vref is a 0.600 V current-mode (Banba) bandgap reference on IHP SG13G2. It is made to drive the reference buffer of a 12-bit SAR ADC. It runs from a 2.5 to 3.6 V analog supply over -40 to 125 °C, starts by itself when the supply comes up, and needs no clock and no logic. You set VREF to 0.600 V once, at 27 °C, with a 5-bit trim code that scales the output resistor. The code is static and must be held by your own register or fuses.

The core sums a PTAT current (ΔVBE/R0) and a CTAT current (VBE/R1) from a 1:8 npn13G2 pair. An error amplifier holds the two core branches equal, and a third mirror branch copies the summed current into the trimmed output resistor R_out, so VREF = (R_out/R1)·(VBE + (R1/R0)·ΔVBE). The output is the top of R_out, fed by a cascoded mirror, so its output resistance is about R_out itself, 154 kΩ at code 16 (155 units of about 995 Ω at tt and 27 °C). An on-chip 18 pF MIM capacitor (vref_filter) sits on vref, outside the loop, and with R_out it forms a pole near 57 kHz (50 kHz with the 2.5 pF of the load below).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 2.5 to 3.6 V | analog supply |
| vssa | ground | 0 V | analog ground and substrate |
| vref | output | 0.600 V after trim | reference output, to the buffer gate and the filter capacitor |
| trim[4:0] | input | 1.2 V CMOS | scale trim, static. A 1 closes its switch and removes its segment from R_out |

The subcircuit is `dogleg_vref` in `spice/dogleg_vref.spice`, with the pins in the order `vdda vssa vref trim[4] trim[3] trim[2] trim[1] trim[0]`.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda | 2.5 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | °C |
| Trim pin high level | 1.08 | 1.2 | 1.32 | V |
| Supply ramp time, 0 V to vdda | 0.01 | | 10 | ms |
| Buffer gate capacitance on vref | | 0.5 | | pF |
| Filter capacitance on vref (MIM) | | 2 | | pF |
| DC load current on vref | | 0 | | A |

The benches load vref with these two capacitors (cap_cmim, 18.2 µm and 36.5 µm square), and the loop, noise, PSRR and start-up figures below hold for that load. If your load differs, change it in the benches and rerun them before you rely on those figures. Do not draw DC current from vref. The output current is only about 3.9 µA, so a load of 10 nA already moves VREF by about 1.5 mV (0.26 %), and leakage on the vref net must be kept well below that.

At 3.6 V the largest settled VGS, VGD or VDS of any hv device is 2.85 V (ff_hot), under the 3.0 V lines of the kit's model cards (row startup_stress). The gate-to-bulk voltage is not held to the cards' 3.0 V VGB line, and the start-up inverter's NMOS exceeds it, because its gate sits near vdda once the core runs.

## Electrical characteristics

Min and Max are taken over the corners tt (3.3 V, 27 °C), ss_cold (ss, 2.5 V, -40 °C, resistors, capacitors and HBTs wcs) and ff_hot (ff, 3.6 V, 125 °C, bcs), and over the mismatch samples where a row has them. Typ is the tt corner without mismatch. "Release run" is `signoff run signoff/dogleg_vref.toml --release` in a fresh clone (`doc/runs/signoff_release.txt`), which runs every row that CI runs. The crossings of supply, temperature and passives (`doc/runs/crossings.txt`) are not part of Min and Max. Every figure measured there met its limit, and five benches gave no figure at one or two crossings because their operating point was not solved. The Limit column gives the limit of the row that judges the figure, from `signoff/dogleg_vref.limits.toml` or `signoff/dogleg_vref.toml`.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| VREF at code 16 after power-up, before trim | 0.600 | 0.604 | 0.605 | V | 0.582 to 0.618 at tt, 0.54 to 0.66 at every corner | extracted core, release run |
| VREF error from 0.600 V at 27 °C after trim, 20 mismatch samples per corner | -0.29 | | +0.30 | % | ±1 | extracted core, release run |
| Box TC, -40 to 125 °C, at the trimmed code | 8.9 | 8.9 | 22.7 | ppm/°C | 60 or less | extracted core, release run |
| Box TC at the trimmed code, 20 mismatch samples per corner | 7.0 | | 105.6 | ppm/°C | 100 or less (stretch, missed) | extracted core, release run |
| Line sensitivity, vdda ramped 2.5 to 3.6 V, at -40 °C and at 125 °C | 0.014 | | 0.122 | mV | 3 or less | extracted core, release run |
| PSRR at DC (1 Hz) | 67.1 | 89.1 | 97.1 | dB | 50 or more | extracted core, release run |
| PSRR at 1 kHz | 67.1 | 87.1 | 89.7 | dB | | extracted core, release run |
| Lowest PSRR from 1 Hz to 10 MHz, at 0.7 to 0.9 MHz | 50.4 | 51.2 | 53.0 | dB | 40 or more | extracted core, release run |
| Loop phase margin | 73.0 | 73.7 | 74.5 | ° | 50 or more | extracted core, release run |
| DC loop gain | 83.4 | 91.0 | 92.4 | dB | 70 or more | extracted core, release run |
| DC loop gain, 20 mismatch samples at ss_cold | 90.4 | | 92.8 | dB | 60 or more | extracted core, release run |
| Loop unity-gain frequency | 342 | 390 | 427 | kHz | | extracted core, release run |
| Output noise density at 1 kHz | 0.69 | 0.77 | 0.90 | µV/√Hz | 1 or less (stretch), 0.6 or less (goal, missed) | extracted core, release run |
| Largest VREF error from 100 µs after vdda reaches 2.5 V to the end of the run, 10 µs and 10 ms ramps | 0 | | 0.019 | % | 1 or less | extracted core, release run |
| Settling time from vdda at 2.5 V to VREF within 0.1 %, 10 µs ramp (0 on the 10 ms ramp) | 17.5 | 23.3 | 29.6 | µs | 50 or less | extracted core, release run |
| Largest VREF error from 100 µs after vdda reaches 2.5 V, 20 mismatch samples at ss_cold, both ramps | 0 | | 0.0000007 | % | 1 or less | extracted core, release run |
| Start-up injector current once settled, 125 °C | 0.0034 | 0.0054 | 0.0080 | nA | under 10 | extracted core, release run |
| Supply current (tt at 3.3 V, ss_cold at 2.5 V, ff_hot at 3.6 V) | 15.7 | 18.75 | 22.9 | µA | 40 or less, and 25 or less (own), at tt | extracted core, release run (Typ), supply bench at ss_cold and ff_hot (Min, Max) |
| Trim step between neighbouring codes, all 32 codes | 0.639 | | 0.657 | % | 0.62 to 0.66 | extracted core, release run |
| Amplifier offset before trim, mean ± 3 sigma of 20 samples | -2.6 | | +3.5 | mV | quoted | extracted core, release run |
| VREF error before trim, mean ± 3 sigma of 20 samples | -4.0 | | +4.2 | % | quoted | extracted core, release run |
| Model against transistors, -40 to 125 °C, at the trimmed code | 0.041 | 0.072 | 0.162 | mV | 1 or less | model and extracted core, model bench |
| VREF error from 0.600 V at 27 °C after trim, 2000 chips per corner | -0.36 | | +0.36 | % | ±1 | model, model bench |
| Gain error, each chip's worst over -40 to 125 °C, mean ± 3 sigma of 2000 chips | -58.6 | -5.9 | +50.6 | LSB | | model, model bench |
| Output noise from 1 Hz to 1 MHz, 27 °C | 134 | 137 | 142 | µV rms | | model, model bench |

In the Source column, "extracted core" marks the transistor runs, which signoff's table calls "the schematic" because not every cell is drawn. They simulate vref_core from its extracted layout (with its wiring capacitance) and the amplifier, the start-up and the trim resistor from their schematics, with estimated wire loads between the blocks. "Release run" is `signoff run signoff/dogleg_vref.toml --release` in a fresh clone, which runs the same rows as CI's `make test`. The figures of these rows are in `spec/values.csv` of that run, and the worst of each is in the results table of `README.md`. The PSRR at 1 kHz and the unity-gain frequency are printed by the same run's psrr and loop benches but are not rows. "model" is the Python model of VREF(T) (`dogleg_vref/model.py`), built from block runs at each corner by the model bench, `signoff sim signoff/dogleg_vref.toml model --corner CORNER`, which CI runs as bench `model`. The model's agreement compares it with a sweep of the whole transistor circuit in the same bench. The gain error is given in 12-bit LSB at full scale (1 % of VREF is 40.96 LSB).

## Trimming

R_out is a string of unit resistors U with a base of 140 units and five segments of 16, 8, 4, 2 and 1 units. A bit of 1 closes its switch and removes its segment, so

R_out = U·(171 - code)

and VREF falls as the code rises. Code 0 gives 171 units and code 31 gives 140, about +10 % and -10 % around the nominal 155.5 units. Each step is about 0.64 % of VREF (0.639 to 0.657 % over the corners), so the trimmed error at 27 °C is within about half a step.

Trim at 27 °C, once the reference has settled:

1. Apply code 16 and read VREF (V16).
2. Compute code = 171 - 155 · 0.600 / V16 and round it to the nearest integer in 0 to 31. This is the code whose predicted VREF, V16·(171 - code)/155, lies nearest 0.600 V.
3. Apply that code and its neighbour on the other side of 0.600 V, read VREF at both, and keep the one nearer 0.600 V. If the predicted VREF is above 0.600 V, the neighbour is code + 1, otherwise it is code - 1.

The check of the neighbour covers the small spread of the steps, which the map does not predict. For example, at tt V16 is 0.6040 V, so the computed code is 171 - 153.97 = 17.03, rounded to 17. Its prediction is 0.6001 V, so you also read code 18, and keep 17 (0.6001 V against 0.5962 V). The trim bench (`dogleg_vref/trim.py`) uses this rule at every corner and sample, and `dogleg_vref/trim_map.py` holds the map.

![VREF at every trim code](vref_codes.png)

VREF at every code at each corner's supply and temperature (codes bench, operating points from a settled power-up), with the step between neighbouring codes against the 0.62 to 0.66 % limits. Source: extracted core, with the other cells from their schematics. Run: `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

After trim, VREF over temperature stays within the box TC of the table. At tt and ff_hot the curve is the bandgap bow (8.9 and 12.9 ppm/°C, trim bench of the release run, extracted core). At ss_cold it is mostly a tilt from the process corner, about 2.3 mV from end to end, and the mismatch samples add tilts of their own. A trim at one temperature removes neither.

![VREF after trim over temperature](vref_temp.png)

VREF from -40 to 125 °C at the trimmed code, at each corner (bold) and for its 20 mismatch samples. Source: extracted core, with the other cells from their schematics. Run: `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

## Start-up

The start-up senses node A of the core with an npn and injects current until the core conducts, then switches its injector off. Once settled, the injector carries under 0.01 nA. VREF stays within 0.05 % of its final value from 100 µs after vdda reaches 2.5 V for supply ramps from 10 µs to 10 ms.

VREF can rise above its final value during the ramp. The startup bench prints the highest VREF of the run above the final value as overshoot_pct (extracted core, startup bench of the release run):

| Ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 µs | 0.0000015 % | 0.000001 % | 0.00000001 % |
| 10 ms | 0.91 % | 1.78 % | 0.019 % |

On the 10 µs ramp VREF rises to its final value without overshoot at every corner. On the 10 ms ramp, VREF passes 0.1 V when vdda reaches 1.13 V at tt, 1.37 V at ss_cold and 0.76 V at ff_hot, and it peaks when vdda is at 1.51 V (tt, 0.609 V) and 1.70 V (ss_cold, 0.615 V), well before vdda reaches 2.5 V. At ff_hot its small overshoot is the line sensitivity near the end of the ramp. The settling error is checked from 100 µs after vdda reaches 2.5 V to the end of the run, so your ADC should not convert before then. The settling time, from vdda reaching 2.5 V to VREF within 0.1 % of its final value for good (row startup_time, 50 µs or less), is 23.3 µs at tt, 29.6 µs at ss_cold and 17.5 µs at ff_hot with the 10 µs ramp, and 0 with the 10 ms ramp, on which VREF is within 0.1 % before vdda reaches 2.5 V (release run). The amplifier's bias starts during the ramp, through a start node of its own (`doc/notes/folded-amplifier.md`).

![Start-up after a 10 µs and a 10 ms supply ramp](startup.png)

vdda and VREF after supply ramps of 10 µs and 10 ms at each corner's supply and temperature, code 16. The dotted lines are where the bench starts to read VREF's settling error, 100 µs after vdda reaches 2.5 V. Source: extracted core, with the other cells from their schematics. Run: `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

## Supply rejection, loop and noise

![PSRR against frequency](psrr.png)

PSRR from vdda to vref at code 16, with 0.5 pF and 2 pF on vref. The rejection is 3 dB below its DC value at 0.5 to 18 kHz (the hot corner, with the lowest DC rejection, holds it longest) and then falls towards the loop's crossover. Above the crossover the amplifier's gate node follows vdda through the Miller capacitor, and the 18 pF filter on vref rolls off what remains, so the lowest rejection from 1 Hz to 10 MHz is 50.4 to 53.0 dB, at 0.7 to 0.9 MHz. Source: extracted core, with the other cells from their schematics. Run: `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

![Loop gain and phase](loop_gain.png)

Loop gain and phase, from Tian's method at the break between the amplifier's gate output and the core's gate port, with 0.5 pF and 2 pF on vref. The dot on each phase curve marks the unity-gain frequency. Source: extracted core, with the other cells from their schematics. Run: `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

![Output noise density](noise.png)

Output noise density at vref, code 16. Flicker noise sets the density below about 1 kHz (28 to 36 µV/√Hz at 1 Hz). Above it the density falls to 0.41 to 0.52 µV/√Hz at 10 kHz and 0.15 to 0.25 µV/√Hz at 100 kHz, as the 18 pF filter rolls it off. Source: extracted core, with the other cells from their schematics. Run: `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

## Gain error of the ADC

The reference sets the ADC's gain, so its error at full scale is its relative error. One percent of VREF is 40.96 LSB at 12 bits. The trim at 27 °C leaves at most half a step (about 0.35 %, 14 LSB), and the drift over temperature adds to it. The Python model of the reference trims 2000 chips at each corner by the rule above, with mismatch drawn from block mismatch runs of the npn devices, the rppd units, the mirror branches and the amplifier, and takes each chip's worst error over -40 to 125 °C.

| Corner | Mean | 3 sigma | Worst chip |
|---|---|---|---|
| tt | -5.9 LSB | 46.3 LSB | -48.7 LSB |
| ss_cold | -4.0 LSB | 54.6 LSB | +47.3 LSB |
| ff_hot | -8.5 LSB | 47.2 LSB | -54.7 LSB |

Budget about 55 LSB (1.3 %) of gain error for the reference over temperature, or calibrate the ADC's gain at your operating temperature. Most of the drift comes from the area mismatch of the npn devices, whose error is PTAT in shape, so a trim at one temperature removes it only at that temperature. The amplifier's offset is constant in shape, and the trim removes nearly all of it (8.7 mV of VREF before trim for one sigma, 0.02 mV after).

![Gain error of 2000 model chips](model_gain_error.png)

Each chip's worst gain error over temperature, at each corner. Source: model. Run: bench model of `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

![Model against the transistor circuit](model_vref.png)

VREF(T) of the transistor circuit at the code that its trim chose, against the model at the same code, with their difference. The model stays within 0.17 mV of the circuit at every corner, against a limit of 1 mV. Source: model and extracted core. Run: bench model of `signoff run signoff/dogleg_vref.toml` in CI (`make test`).

The output noise integrated from 1 Hz to 1 MHz at 27 °C is 134 to 142 µV rms (0.92 to 0.97 LSB rms, model bench of the release run), with the 18 pF filter rolling off the density above about 50 kHz. The specification gives no band for the ADC, so this range is that of the `.noise` run. Filter VREF or sample it with a narrower bandwidth if your ADC needs less.

## Simulating it in your circuit

Include `spice/dogleg_vref.spice` and the netlists of the five cells (`make netlists extracted` writes them to `build/xschem/` and `build/extracted/`). The kit's ngspice models need the PSP, r3_cmc and mosvar OSDI modules. The benches use `option reltol=1e-4 method=gear`. The startup bench also sets `trtol=1`, which keeps the steps short across the start-up's edges on a slow ramp (`doc/notes/ramp-step-stalls.md`).

A plain operating point of this circuit can run for minutes in gmin and source stepping, or end in a false state of the npn model, because the r3_cmc resistor model returns NaN from a first iteration far from the solution and the start-up nodes carry only nanoamperes (`doc/notes/operating-points.md`). The benches avoid it with a settled start, and you should do the same:

1. Run a transient power-up with `uic`: vdda ramps from 0 to its value in 10 µs, the trim code is applied after 1 ns through 1 kΩ, and the run lasts 100 µs. Limit the step to 50 ns, because with longer steps the solver can stall where the start-up inverters switch during the ramp (`doc/notes/ramp-step-stalls.md`).
2. Check that VREF lies between 0.54 and 0.66 V at code 16 and that the injector (`@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]`) carries under 10 nA at the end.
3. Write the last point with `set filetype=ascii` and `write`, and put a `.nodeset` on every circuit node of the reference from it. Leave out device-internal nodes and the nodes that your sources drive.
4. Run your DC, AC or noise analysis with those nodesets, so that its own operating point starts from the settled state.

Where Newton does not converge from the nodesets, ngspice steps gmin and then the sources, and last runs a pseudo-transient. Refuse a run in which that pseudo-transient ran before a `.dc` sweep point or an AC or noise analysis. ngspice 45 keeps the pseudo-transient's integration coefficients, so a later sweep point carries the junction charges as in a transient step (VREF 55 to 88 µV high in a DC line sweep at ss_cold and 125 °C), and AC linearizes differently. The benches refuse such a run (`doc/notes/pseudo-transient-fallback.md`). At 125 °C Newton can miss the operating point even from exact nodesets (`doc/notes/newton-npn-mismatch.md`), so for DC transfers at 125 °C ramp the supply slowly in a transient after the power-up, as the line bench does (about 1 V/ms, which adds some 10 µV of lag to VREF).

A nodeset on every node makes each Newton iteration of that operating point slow, about 0.34 s on the extracted core against 3 ms without nodesets. The trim bench puts nodesets only on the nets where a transistor or an npn sits (`active_nodes` in `dogleg_vref/deck.py`), which solves its operating points about 15 times faster. A sweep from that start stepped onto another balance of the first-release amplifier, as the line bench's supply sweep did at tt and -40 °C (`doc/notes/nodeset-cost.md`), so check VREF at every point of a sweep. KLU (`option klu`) is faster on the ramped power-up, but it takes no nodeset.

`dogleg_vref/settled.py` and `dogleg_vref/deck.py` do exactly this for the benches (`power_up` with `keep_state=True`, then `nodesets`), and `python3 -m dogleg_vref.settled DECK` runs a deck that instantiates the reference as `xdut`. For a transient of your whole circuit, ramp the supply with `uic` and the same step limit, and the reference starts by itself.

For a `.noise` analysis, keep the Sparse solver (`.option sparse`), because KLU gives wrong `.noise` results. If you simulate the extracted core, use the netlist that `make extracted` writes (`build/extracted/vref_core_sim.spice`), which sets `selft=0` on every npn13G2 as the schematic does (`doc/notes/extracted-core-netlist.md`).

## Layout of the core

![vref_core layout](vref_core_layout.png)

The drawn core (vref_core, 22,178 µm²), from `layout/vref_core.tcl`. It passes the kit's DRC and LVS. The picture is made by `layout/plot_layout.py` from the GDS that `make layout` writes.

## Making the plots

The plots above, except the layout picture, are generated by `python3 -m dogleg_vref.datasheet RUNDIR OUTDIR`. Each caption and each plot names the run that its data came from. `make datasheet` runs the script on `build/signoff/dogleg_vref`, which `signoff run signoff/dogleg_vref.toml` leaves, and then redraws every plot from that one run. RUNDIR can also be a folder that `signoff sim --out` left, because both hold `spec/BENCH/CORNER`. Name such a run with `--run-label`, and give `--corners` when it covers fewer corners than tt, ss_cold and ff_hot. `--model` adds the two model plots, and `--table` prints the least, tt and greatest value of every row of `spec/values.csv`. The script stops with a message and writes no plot when a table it needs is missing or garbled.

It reads these tables, which the benches write into each run folder:

| Plot | Bench and run folders | File | Columns (first line) |
|---|---|---|---|
| vref_temp.png | trim, CORNER and CORNER_sample_N | vref_vs_temp.txt | `# temp_c vref_v` |
| vref_codes.png | codes, CORNER | vref_vs_code.txt | `trim_code vref`, codes 0 to 31 in order |
| psrr.png | psrr, CORNER | psrr_vs_freq.txt | `frequency rejection` (dB) |
| loop_gain.png | loop, CORNER | loop_vs_freq.txt | `frequency loop_db loop_phase` (dB, degrees) |
| startup.png | startup, CORNER_ramp_10u and CORNER_ramp_10m | startup_vs_time.txt | `time vdda vref`, 1001 points |
| noise.png | noise, CORNER | noise_vs_freq.txt | `frequency onoise_spectrum` (V/√Hz) |
| model_gain_error.png | model, CORNER | model_chips.txt | `# chip code trimmed_error_pct gain_error_lsb` |
| model_vref.png | model, CORNER | model_vref.txt | `# temp_c circuit_v model_v` |

The columns are separated by white space, and every row must hold as many finite numbers as the first line names. The script reads the view (extracted or schematic core) from `cells.spice` in each transistor run folder and prints it under the plot.
