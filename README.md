# dogleg-vref

dogleg-vref is a 0.600 V current-mode (Banba) bandgap reference on IHP SG13G2 for the reference buffer of a 12-bit SAR ADC. It runs from a 2.5 to 3.6 V analog supply over -40 to 125 °C, and a 5-bit scale trim of its output resistor, set once at 27 °C, brings VREF to 0.600 V. The reference contains no logic.

A PTAT current, ΔVBE/R0, and a CTAT current, VBE/R1, from a 1:8 npn13G2 pair are summed in each core branch. The error amplifier holds the two branch nodes equal, and a third cascoded mirror branch copies the sum into the trimmed output resistor, so that VREF = (R_out/R1)·(VBE + (R1/R0)·ΔVBE).

The filter cell vref_filter puts 18 pF of MIM capacitance on vref. With R_out of about 155 kΩ it places a pole near 57 kHz, or 50 kHz with the 2.5 pF of the load, outside the loop.

```
  vdda ---+--------------+--------------------+-------------+-----------+
          |              |                    |             |           |
   vref_startup      vref_amp            MP1/MC1        MP2/MC2     MP3/MC3
   sense npn on A,   beta-multiplier     (Rs)  |        (Rs)  |     (Rs)  |
   low rail lr,      bias and its start,       A              B           +--> vref
   inverter pair,    folded stage,        R1A  Q1       R0  R1B      vref_trim
   injector -> A     PMOS second stage,   |   (8)       |    |       140 U + 16,8,4,2,1 U
          |          Cc + Rz, casc line   |          Q2 (64) |       <- trim[4:0]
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

The datasheet, [doc/datasheet.md](doc/datasheet.md), tells you how to trim, load and simulate the reference in your circuit, and gives the electrical characteristics with their plots.

Every figure below comes from `signoff run signoff/dogleg_vref.toml --release` in a fresh clone, which runs every row that CI's `make test` runs and plants every fault. The core is simulated from its extracted layout (the drawn `vref_core`, with its wiring capacitance), and the amplifier, the start-up and the trim resistor from their schematics, with estimated loads on the nets between the blocks. signoff's table calls this mix "the schematic", because not every cell is drawn. The two model rows come from the model bench in the same run, which compares the Python model with these transistor runs. The full table, with every corner, is in `build/signoff/dogleg_vref/spec/table.md` after a run.

| Figure | Limit | Worst over tt, ss_cold, ff_hot | Where |
|---|---|---|---|
| VREF after power-up, code 16 | 0.582 to 0.618 V (tt) | 0.6037 V | tt |
| Box TC, -40 to 125 °C, trimmed code | 60 ppm/°C or less | 22.7 ppm/°C | ss_cold |
| VREF at 27 °C after trim, 20 mismatch samples | within ±1 % | +0.30 % | ff_hot, sample 1 |
| Line sensitivity, 2.5 to 3.6 V, supply ramps | 3 mV or less | 0.122 mV | ff_hot, 125 °C |
| DC PSRR | 50 dB or more | 67.1 dB | ff_hot |
| Lowest PSRR from 1 Hz to 10 MHz | 40 dB or more | 50.4 dB | ff_hot |
| Loop phase margin, 0.5 pF + 2 pF | 50° or more | 73.0° (crossover 342 to 427 kHz) | ff_hot |
| DC loop gain | 70 dB or more | 83.4 dB (92.4 dB at ss_cold) | ff_hot |
| DC loop gain under mismatch, ss_cold, 20 samples | 60 dB or more | 90.4 dB | sample 13 |
| Start-up error from 100 µs after 2.5 V to the end of the run, 10 µs and 10 ms ramps | 1 % or less | 0.019 % | ff_hot, 10 ms |
| Start-up time, 2.5 V to within 0.1 % for good, both ramps | 50 µs or less | 29.6 µs | ss_cold, 10 µs |
| Start-up error under mismatch, ss_cold, 20 samples, both ramps | 1 % or less | 0.0000007 % | sample 2, 10 µs |
| Injector leakage, 125 °C | under 10 nA | 0.008 nA | ff_hot |
| Supply current, 3.3 V | 40 µA or less, and 25 µA or less (own row) | 18.75 µA (15.7 µA at ss_cold and 22.9 µA at ff_hot, supply bench) | tt |
| TC after trim under mismatch (stretch) | 100 ppm/°C or less | 105.6 ppm/°C, missed | ff_hot, sample 2 |
| Output noise at 1 kHz (stretch) | 1 µV/√Hz or less, and 0.6 µV/√Hz or less (own goal) | 0.895 µV/√Hz, the goal missed | ff_hot |
| Amplifier offset before trim, mean ± 3 sigma of 20 samples | quoted | -2.6 to +3.5 mV | all three |
| VREF error before trim, mean ± 3 sigma of 20 samples | quoted | -4.0 to +4.2 % | all three |
| Trim step, all 32 codes | 0.62 to 0.66 % | 0.639 to 0.657 % | ss_cold |
| Largest hv VGS, VGD or VDS, settled | 3.0 V or less | 2.85 V | ff_hot |
| Model against transistors, -40 to 125 °C, trimmed code | 1 mV or less | 0.162 mV (model bench) | ss_cold |
| VREF at 27 °C after trim, 2000 model chips | within ±1 % | -0.36 % (model) | ss_cold |

The core alone (`signoff run signoff/vref_core.toml`, extracted layout) passes DRC with no violation, LVS (885 devices and 10 ports), the core bench (ΔVBE/T at the balanced point 181.3 to 186.6 µV/K, row 176 to 190) and both rule scripts with 0 violations, and signoff's verdict on it is SIGNOFF PASS. The area is 22,178 µm². Its planted fault `npn_ties_missing` is caught by lu_b_violations.

The planted faults of the whole circuit that CI runs are `startup_sense_grounded`, caught by function_typ, `trim_segment_short`, caught by model_trimmed (see the model below), `amp_sink_from_gate`, the second-stage sink biased from the gate node, caught by loop_gain_dc (the loop gain falls to 61 to 67 dB), and `startup_injector_off_nominal`, caught by function_typ. With the folded amplifier the nominal core no longer starts by itself at tt and ff_hot, so an injector that never conducts leaves VREF at 45 µV there. Two more faults are planted only by `signoff run --release`, because each repeats the 40 runs of startup_mismatch at ss_cold. In the last release run, with MINJ's gate on vdda (`startup_injector_off`) 12 of 20 samples stayed dead with the 10 µs ramp and 16 of 20 with the 10 ms ramp, and with the series device MINS's gate on hr instead of lr (`startup_injector_weak`) 9 and 16 of 20. The weak injector still starts the nominal core at every corner. `signoff run signoff/dogleg_vref.toml --release` in a fresh clone planted all five faults of that configuration and caught each, with the verdict SIGNOFF PASS, in 69 min 28 s of wall time and 217.4 CPU minutes, of which the faults took 41 minutes of wall time (`doc/runs/signoff_release.txt`).

`make test` in a fresh clone of 4fd6a05 took 13 min 59 s of wall time and 95.5 min of CPU (5733 s of user and system time) on 8 cores (`/usr/bin/time bash .ci/run` with HOME unset, so that `.ci/run` made an empty one). Nearly all of it is `signoff run signoff/dogleg_vref.toml`: 690 s for its rows and 105 s for its four faults that CI plants, and both configurations ended in SIGNOFF PASS. That is under the 30-minute aim, and under the 150 CPU minutes that leave a 2-core machine room inside CI's 120 minutes. The rows under mismatch take the largest share of the CPU: the 40 start-up runs of startup_mismatch and the 20 loop runs of loop_gain_mismatch, both at ss_cold. The line bench now ramps its supply in a transient and no longer spends minutes in gmin stepping at ss_cold and 125 °C. Earlier CI runs of this amplifier took 14 min 42 s and 103.1 CPU minutes (a99cd1a), 14 min 57 s and 104.0 CPU minutes (ee80060) and, sharing the machine with a release run, 20 min 21 s and 118.0 CPU minutes (e7cf5bf, three faults), and the CI run before the folded amplifier took 18 min 10 s and 125.3 CPU minutes.

The error amplifier folds the core pair's drains into NMOS sinks and cascodes, loads them with a degenerated PMOS mirror, and drives the gate node from a PMOS common source on vdda with the Miller capacitor around it, so the gate node follows vdda above the loop's crossover. Every current of the amplifier, the tail, the sinks, the second stage and the core's cascode line, comes from a beta-multiplier bias of its own, which a start node turns on during the supply ramp. `doc/notes/folded-amplifier.md` describes it. Its DC loop gain is 83 to 93 dB, the only inner loop left is the bias's own (0.44 to 0.45, `doc/runs/inner_loops.txt`), and its open-loop DC transfer has no second balance at tt and ff_hot (`doc/runs/open_loop.txt`). Newton does not reach the operating point at 125 °C in every case: the line bench's first point at ss_cold and 125 °C, the loop bench under npn mismatch at ff_hot and the AC benches at some 125 °C crossings miss it (`doc/notes/newton-npn-mismatch.md`). The line bench therefore ramps the supply in a transient, every bench prints which solver fallbacks each analysis needed, and a run that reached ngspice's pseudo-transient is refused (`doc/notes/pseudo-transient-fallback.md`). The items still open are listed in `signoff/pending`, which `make test` prints. Design failures met so far, each with its cause and fix, are in `doc/notes/`, recorded runs in `doc/runs/` (the crossings of supply, temperature and passives in `doc/runs/crossings.txt`), and the review of the plan in `doc/design_review.rst`.

The CPU time (user and system) of each bench at the typical corner, from `/usr/bin/time signoff sim CONFIG BENCH --corner tt -j 8` on the build before the folded amplifier (extracted core), is given below. It was not measured again on this build, whose line bench is now a supply ramp of about 30 CPU s a run, whose loop, psrr and noise benches take their operating point from their AC run, and whose transients all use trtol = 1. `signoff sim` runs every row of a bench at the corner it is given, so trim includes its 20 mismatch samples and startup its 20 samples at both ramps, which `signoff run` makes at ss_cold only. The trim bench powers each sample up once at code 16 and reads every code and temperature from operating points (`doc/runs/trim_ops_tt.txt` compares its figures with the earlier bench, which took 1838 CPU s at tt). The startup bench's 10 ms ramps set its time: the step is capped at 0.5 µs, because the core turns on within about 30 µs near 1.43 V and 10 µs steps stall there, so each such run takes about 20,400 time points (`doc/runs/bench_times.txt` records the step caps that were tried). KLU cut that bench from 3869 to 3418 CPU s.

| Bench | Runs | CPU (s) | Wall (s) |
|---|---|---|---|
| power_up | 1 | 22 | 21 |
| trim | 21 | 430 | 62 |
| line | 2 | 144 | 89 |
| psrr | 1 | 38 | 38 |
| loop | 1 | 46 | 46 |
| startup | 43 | 3418 | 485 |
| stress | 1 | 11 | 10 |
| supply | 1 | 24 | 24 |
| noise | 1 | 34 | 33 |
| codes | 1 | 28 | 27 |
| trim_ratio | 1 | 3 | 2 |
| vbe | 1 | 1 | 1 |
| model | 1 | 29 | 29 |
| core (`signoff/vref_core.toml`) | 1 | 4 | 3 |

## The model

`dogleg_vref/model.py` builds VREF(T) of the core from block runs at the same corner, and the model bench (`python3 -m dogleg_vref.model_bench`, bench `model` of `signoff/dogleg_vref.toml`) runs those blocks, the whole circuit and the model in one command. The core's operating point is solved at each temperature from the current balance of the two branches, with VA = VBE1(IQ1), VB = VA - Vos and VB = VBE2(IQ2) + IQ2·R0, and VREF is the current-mode sum

VREF = (1 + δ3)·(R_out/R1B)·(VBE1 - Vos + (R1B/R0)·(ΔVBE - Vos)),

where ΔVBE = VBE1 - VBE2 at the solved currents and δ3 is MP3's mismatch against MP2. The inputs come from these block runs, each written by `dogleg_vref/blocks.py`:

| Block run | Gives |
|---|---|
| the Q1 group (8 npn13G2) and the Q2 group (64), each at 26 currents from 0.4 to 5 µA, -40 to 125 °C | VBE1 and VBE2 against current and temperature, fitted in ln(I) |
| R1A, R1B and R0 strings of the unit U at their core voltages, and vref_trim at every code | R1A(T), R1B(T), R0(T), and R_out at 32 codes and over temperature at the chosen code |
| vref_amp with the core's input pair and a copy of the MP3 branch, VB servoed to hold the model's current | the systematic offset Vos(T), VA - VB |
| one mismatch run of 64 single npn devices, 200 rppd units and 32 mirror branches, and 16 mismatch runs of the amplifier | sigma of the npn area, of one rppd unit, of a mirror branch (over temperature) and of the offset |
| `.noise` of the whole circuit at the trimmed code, 27 °C | the output density and each block's share |

The bench takes the trim code by the trim bench's own rule, sweeps the whole circuit from -40 to 125 °C at that code, and prints the largest difference from the model as max_error_mv (design review R6). The model leaves out the mirror's systematic ratio and every leakage, and its error grows with temperature at every corner (at ss_cold up to 0.16 mV at 125 °C). The unit counts of R1A, R1B, R0 and the npn groups are read from the core's schematic netlist, and the block runs use the kit's models of the corner.

| Corner | Code | Model against circuit | Model box TC | Circuit box TC (trim bench) |
|---|---|---|---|---|
| tt | 17 | 0.072 mV | 9.1 ppm/°C | 8.9 ppm/°C |
| ss_cold | 18 | 0.162 mV | 24.0 ppm/°C | 22.7 ppm/°C |
| ff_hot | 16 | 0.041 mV | 12.7 ppm/°C | 12.9 ppm/°C |

The model then trims 2000 chips at each corner by the same rule (VREF at code 16, the code map, the nearer neighbour), with the npn areas, rppd units, mirror branches and offsets drawn from the measured sigmas (8.8 % per npn, 0.91 % per unit, 0.12 % per mirror branch and 1.55 mV of offset at tt), each source with a fixed seed. Each chip's worst error over temperature is its 12-bit gain error at full scale (1 % is 40.96 LSB).

| Corner | Gain error, mean | 3 sigma | Worst | Trimmed at 27 °C, worst | Box TC, mean / 3 sigma / worst |
|---|---|---|---|---|---|
| tt | -5.9 LSB | 46.3 LSB | -48.7 LSB | +0.36 % | 23.1 / 43.5 / 93.1 ppm/°C |
| ss_cold | -4.0 LSB | 54.6 LSB | +47.3 LSB | -0.36 % | 30.0 / 55.5 / 111.3 ppm/°C |
| ff_hot | -8.5 LSB | 47.2 LSB | -54.7 LSB | -0.35 % | 24.3 / 47.1 / 98.6 ppm/°C |

The transistor row tc_mismatch (20 samples each, release run) gives a mean of 30.3, 32.7 and 32.9 ppm/°C and 3 sigma of 66.1, 63.1 and 78.4 ppm/°C at tt, ss_cold and ff_hot, and its worst sample, 105.6 ppm/°C at ff_hot, misses the stretch limit of 100 ppm/°C. The model's mean is 24, 8 and 26 % lower, and its 3 sigma 34, 12 and 40 % lower. Its npn sigma (8.8 % from 64 devices of one seed) is below the 10 % that the kit's mismatch model states, and it holds the amplifier's offset constant over temperature, which the transistor samples do not. Some of the 2000 chips exceed 100 ppm/°C (the worst is 111.3 ppm/°C at ss_cold).

The scale trim removes a constant-shaped error almost entirely and a PTAT-shaped one only in part. At tt, one sigma of each term gives, before and after an ideal scale trim at 27 °C:

| Term, one sigma | Error before trim | Largest error left after trim | TC spread of 2000 chips, 3 sigma |
|---|---|---|---|
| amplifier offset, 1.55 mV (constant) | 8.7 mV | 0.020 mV | 0.6 ppm/°C |
| npn area ratio, Q1 group (PTAT) | 5.7 mV | 1.50 mV | 43.5 ppm/°C |
| mirror, MP1 against MP2 | 0.63 mV | 0.055 mV | 3.7 ppm/°C (all three branches) |
| mirror, MP3 against MP2 | 1.10 mV | 0.096 mV | |
| R1/R0 | 0.57 mV | 0.15 mV | 3.8 ppm/°C (all units) |

The offset gain is 5.6 (8.7 mV for 1.55 mV), and the trim leaves 0.2 % of the offset's error. The npn area ratio sets the TC under mismatch at every corner, and the mirror, degenerated by Rs, is a tenth of it.

The model's output density at 1 kHz is 0.767 µV/√Hz at tt and code 17, against 0.771 µV/√Hz from the noise bench at code 16 (R_out is 0.65 % smaller at code 17). The amplifier gives 54 % of the noise power at 1 kHz and the core 46 %. Integrated from 1 Hz to 1 MHz, the range of the `.noise` run (the specification gives no band for the ADC), the noise is 137 µV rms, which is 0.94 LSB rms at 12 bits, and 54 % of that noise power comes from the core. The 18 pF filter on vref rolls off the density above about 50 kHz. The model's noise is at 27 °C at every corner, so only the tt figure compares with the noise bench, which runs at each corner's temperature.

These figures come from the model bench of the release run (the same figures as `signoff sim signoff/dogleg_vref.toml model --corner CORNER`) on the extracted core, and the model bench runs in CI at every corner. `make model-long` repeats it with 10,000 chips on a 1 °C grid and writes `doc/runs/model_long.txt`. Its last run, made with the first-release amplifier and not repeated since, gave at tt, ss_cold and ff_hot a gain error of -5.3, -3.4 and -7.0 LSB mean, 47.9, 57.1 and 46.7 LSB at 3 sigma and 54.6, 55.8 and -51.8 LSB worst, a box TC of 23.9, 31.5 and 23.5 ppm/°C mean, 46.2, 59.7 and 45.8 at 3 sigma and 117.1, 134.5 and 105.9 worst, and a trimmed error at 27 °C of +0.36, -0.36 and +0.36 % worst, so the mean and 3 sigma of that circuit's 2000-chip runs held to within 1.2 LSB, and the worst chip, in gain error and in TC, grew with the number of chips.

The planted fault `trim_segment_short` draws the 16-unit trim segment with 8 units. The whole circuit at the nominal corners still trims correctly, because its codes stay at 16 and above, but a chip that the trim rule sends below code 16 ends about 5 % low, and the row model_trimmed fails (worst chip -5.09 % at tt).

## The drawn core

The core (`vref_core`) is drawn by `layout/vref_core.tcl`, a Magic Tcl script on the kit's Magic technology, and `make layout` writes its GDS to `build/layout/vref_core.gds`. The GDS is never committed. From the bottom up, the cell holds:

- the 1:8 npn13G2 pair as a 3 by 3 common centroid of eight-device groups, Q1 in the centre group, each device with contacted substrate ties on its ring;
- R0, R1A and R1B as one interdigitated array of the unit U (11 rows of 52 units), with a dummy unit at both ends of every row and a ring of substrate ties;
- the cascodes MC1 to MC3 and, in a well of its own on the tail, the input pair MI1 and MI2 as ABBA;
- the mirror MP1 to MP3 as ABCCBA;
- Rs1 to Rs3 as a second interdigitated array (6 rows of 39 units).

![vref_core layout](doc/vref_core_layout.png)

The npn13G2 devices are the kit's own cell from `sg13g2_pr.gds`, because Magic's npn drawing fails the kit's DRC deck. Magic writes rppd without its EXTBlock layer, so `layout/extblock.py` adds one block over each row of units. `make extracted` runs `signoff extract` and then `layout/extracted.py`, which writes the netlist that the benches simulate (`doc/notes/extracted-core-netlist.md` gives the reasons). The picture is made by `python3 layout/plot_layout.py build/layout/vref_core.gds doc/vref_core_layout.png`.

`signoff/vref_core.toml` signs the core off alone: DRC in the kit's deck, LVS, extraction, the core bench (ΔVBE over absolute temperature at the core's balanced point, row core_dvbe) and two of the kit's rules measured by the project's own scripts, `layout/rule_lu_b.py` (LU.b, every N+ area outside a well within 20 µm of a contacted substrate tie) and `layout/rule_wide_metal.py` (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). Each prints its count of violations, with a row of at most 0.

## Using the project

You need the tools of this machine: ngspice 45, xschem, Magic, KLayout's Python module, the IHP SG13G2 PDK in `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command. signoff judges what the project builds against the locked limits in `signoff/dogleg_vref.limits.toml` and the core's own rows in `signoff/vref_core.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`, which `make test` prints.

On a fresh machine, two commands are enough:

- `make` installs the Python packages that the project imports when they are missing (numpy, scipy, pytest, matplotlib, klayout), netlists the leaf cells, draws and extracts the core, and runs the power-up and trim benches at the typical corner, which print VREF, the trim code and the box TC.
- `make test` runs the pytest suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. This is the command that CI runs.

`make vbe` repeats the VBE(T) block run that sets R1/R0, `make model-long` runs the model bench with 10,000 chips on a 1 °C grid at each corner and writes `doc/runs/model_long.txt`, and `make datasheet` redraws the datasheet's plots in `doc/` from the run that `signoff run signoff/dogleg_vref.toml` left in `build/signoff/dogleg_vref`.

The leaf schematics in `xschem/` are drawn xschem schematics, and they are the source of the five leaf cells. You edit them in xschem with the kit's settings (`xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc xschem/vref_core.sch`), and `make netlists` writes `build/xschem/CELL.spice` from each. Every unit string and device array is one vector instance, so `R1A[1:268]` netlists as 268 units in series and `Q2[1:64]` as 64 devices in parallel, each with its own mismatch draw. The reason for each size is written beside its device. The top level `spice/dogleg_vref.spice` is hand-written and connects the cells by position, so the pin order of each `CELL.sym` must not change.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | schematics and symbols of vref_core, vref_amp, vref_startup, vref_trim and vref_filter |
| layout/ | the Magic Tcl script of vref_core, the EXTBlock and netlist steps, the two rule scripts and the layout picture |
| spice/ | dogleg_vref.spice, the top level |
| benches/ | ngspice decks of the benches |
| dogleg_vref/ | Python: measurement, the trim search, the device-voltage check, the model and its block runs, the datasheet plots |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, design review, design notes, recorded runs |
