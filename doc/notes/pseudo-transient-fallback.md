# Solver fallbacks in the DC, AC and noise benches

## Design

Every bench that solves a DC state starts from the nodesets of a settled power-up, and ngspice solves each state by Newton from there. Where Newton does not converge, ngspice goes on to its own fallbacks: dynamic and true gmin stepping, then source stepping, then a 10 µs pseudo-transient. A run in which ngspice reached the pseudo-transient is refused, because ngspice 45 keeps the pseudo-transient's integration coefficients for the rest of the run, as the runs below show. Every later point of a `.dc` sweep then carries the junction charges as if in a transient step, and AC after a pseudo-transient linearizes differently (PSRR 67.3 dB at 1 Hz where a Newton solve gave 64.7 dB). An `op` after it is not affected.

The loop, psrr and noise benches take their operating point from their AC or noise run itself. ngspice 45 solves the operating point again in every AC and noise run, and option `noopac` skips that only when the circuit is linear (a diode circuit with `option noopac` still solved its operating point in the AC run), so an AC run cannot reuse an op solved before it. With `option keepopinfo`, each AC and noise run keeps the operating point that it solved as a plot of its own, and the benches check VREF and the injector there instead of solving a separate op. The loop bench still checks its current-injection run against the operating point of its voltage-injection run.

Each deck labels its analyses with an `echo "solving LABEL"` line before each one, and the command prints `LABEL_steps`, the number of fallbacks that ngspice started in that analysis after Newton failed. 0 means Newton alone.

| Bench | Labels |
|---|---|
| line_dc (`doc/runs/line_dc.sp`, a record) | sweep_up, sweep_down (where the corner supply leaves room for them) |
| codes | sweep |
| trim | sweep_down, sweep_up (codes), trimmed_op, sweep_cold, sweep_hot |
| model | as trim, and noise |
| psrr | ac |
| noise | noise |
| loop | ac_voltage, ac_current |

A labelled run fails when an analysis or a fallback comes before the first label, when a label is followed by no analysis or by two, or when the deck labels nothing. The counts are printed before a run is failed, so a failed run still shows where it fell back. The supply bench is a transient with `uic` and solves no DC state.

## How ngspice reports a fallback

ngspice prints one line "Doing analysis at TEMP = ..." for each analysis, and these notes on stderr:

| Note | Meaning |
|---|---|
| Note: Starting dynamic gmin stepping | Newton failed, gmin stepping begins |
| Warning: Dynamic gmin stepping failed | dynamic gmin stepping gave up |
| Note: Starting true gmin stepping | the second gmin method begins |
| Note: Starting source stepping | gmin stepping failed or was off |
| Note: Transient op started | the pseudo-transient begins |
| Note: Ramptime enabled | its sources ramp up from zero |
| Note: Transient op finished successfully | it reached its final time |
| Error: Transient op failed, timestep too small | it stopped |

A count is the number of "Starting ... stepping" and "Transient op started" notes after a label. ngspice's stdout is block-buffered on a pipe and its stderr is not, so with the two piped apart or into one pipe every note came before or after all of the deck's echo lines. `run_text` in `dogleg_vref/deck.py` therefore starts ngspice as `stdbuf -oL ngspice -b`, with stderr joined to stdout, and writes that one stream to the run's log.

## The pseudo-transient in place of gmin and source stepping

ngspice's `optran` command, given in the control section before an analysis, sets the three switches for the first Newton solve, gmin stepping and source stepping, then the pseudo-transient's step cap, final time and ramp time. `optran 1 0 0 ...` keeps Newton and skips both steppings. A point of a `.dc` sweep whose Newton solve from the point before fails goes through the same fallbacks as an op, and so into the pseudo-transient (a toy sweep in `tests/test_solver_steps.py` falls back at its second point). It was tried in the line deck, first on the folded candidate at ss_cold and 125 °C (`folded-amplifier-convergence.md`), where Newton from the nodesets takes about 90 s to fail:

| Command | Result |
|---|---|
| `optran 1 0 0 100n 200u 0` | the pseudo-transient started from the node voltages where Newton gave up and stopped with "Timestep too small ... trouble with xdut.xcore.x853" after 250 s in all |
| `optran 0 0 0 100n 200u 0` | without Newton, from the nodesets, "Timestep too small" on the same npn after 190 s |
| `optran 1 0 0 50n 200u 20u` | the ramp powers the circuit up from zero, and the first point solved to VREF 0.607489 V, but every later point read VREF = 0 |
| `optran 1 0 0 50n 200u 200u` | the first point solved to 0.607489 V with the injector off (3.4 pA), and the sweep went through (dvref_mv 0.139049, 118 s for the line deck) |

The 20 µs ramp failed because ngspice does not hold its raised cosine at 1 after the ramp time. The source factor 0.5(1 - cos(π t / t_ramp)) is 0 at 200 µs, and it stays at that value after the pseudo-transient, also for a later `.dc` analysis of the same run.

The last command was then run on today's amplifier at ss_cold and 125 °C, where the line deck's first point also misses Newton, and where without optran ngspice solves it by source stepping after both gmin methods fail (sweep_up_steps = 3, 300 s for the line deck). The first point came out the same as with source stepping (to 10 nV), but every later point of the sweep read 55 to 88 µV higher, so dvref_mv became 0.4054 in place of 0.3496. The shift is an error of the solver and not of the tolerance, because it depends on the pseudo-transient's last step and stays at reltol = 1e-7. At 3.0 V an op solved by gmin stepping gave VREF 0.6079962 V, and the sweeps differed from it as follows:

| Sweep | VREF at 3.0 V less the op's |
|---|---|
| after source stepping at the first point (as the bench does) | +14.3 µV |
| after `optran 1 0 0 50n 200u 200u` | +83.3 µV |
| the same at reltol = 1e-7 | +83.7 µV |
| after `optran 1 0 0 4u 200u 200u` | +3.6 µV |
| after `optran 1 0 0 20u 1m 1m` | +0.01 µV |

A toy deck shows the cause. A diode with junction and transit-time charge behind 1 kΩ, swept after a fallback to the pseudo-transient, read 0.6305 V at 2 V where the plain sweep read 0.6626 V, while an `op` after a transient read 0.6626 V and a `reset` cleared the error. The kit's public issue "BJT modelling showing strange behaviour" reports the same order effect for a transient before a DC analysis.

Nodesets from the pseudo-transient's own solution do not help. Written back as nodesets, equal to the power-up's state to 9 digits on every circuit node, they left Newton to fail again after 101 iterations, so a second run from them falls back the same way. The first point of any sweep from these nodesets needs a fallback, and a pseudo-transient there spoils the rest of the sweep. The benches therefore keep gmin and source stepping, and refuse the run once the pseudo-transient has run. The last step of 20 µs brought the sweep within 12 nV of the op, but at reltol = 1e-7 that pseudo-transient stopped with "Timestep too small" during its ramp, and a bench would need an op to check each such sweep against.

## Other problems met

A `reset` turns gmin and source stepping back on: in a toy deck a sweep after `reset` fell back to dynamic gmin stepping although `optran 1 0 0 ...` had been given before the reset, because the reset parses the deck again and ngspice then sets the three switches back to their start-up values (1 1 1).

`let const.vref_above = v(vref)[1]` for a vector that did not yet exist ended in "RHS ... invalid" once the vector was used, so the line deck sets every such vector at the top of its control section, before any analysis, while the current plot is const.

## The DC line deck's rejection

The DC line deck (`doc/runs/line_dc.sp`, the line bench until it moved to supply ramps) prints `psrr_line_db`, -20 log10 of the VREF change over the supply change between the sweep points next to the corner supply: 3.28 and 3.32 V at 3.3 V, and one-sided at 2.5 V (2.50 and 2.52 V) and 3.6 V (3.58 and 3.60 V). At the corner's own temperature it agrees with psrr.psrr_db at 1 Hz:

| Corner | psrr_line_db | psrr_db at 1 Hz |
|---|---|---|
| tt, 3.3 V, 27 °C (central) | 71.4736 | 71.4734 |
| ss_cold, 2.5 V, -40 °C (2.50 to 2.52 V) | 77.5864 | 77.8287 |
| ff_hot, 3.6 V, 125 °C (3.58 to 3.60 V) | 68.0377 | 68.0376 |

These come from the first-release amplifier, with the DC deck as the line bench, `signoff sim signoff/dogleg_vref.toml line --corner CORNER --at temp=T --samples 0` and `signoff sim signoff/dogleg_vref.toml psrr --corner CORNER --samples 0`, extracted core. A point of a sweep holds the solution before the last Newton update (a toy VREF with a square term read exactly the slope at the point before), which probably lets the figure match the small-signal slope more closely than the curvature over 20 mV would allow. Its error can reach the convergence tolerance of reltol = 1e-4, about 60 µV on VREF, against some 6 µV that a 20 mV step moves VREF at 70 dB, but it stayed under 0.25 dB at these three corners.

## Runs

Each bench was run with `signoff sim signoff/dogleg_vref.toml BENCH --corner CORNER --samples 0 -j 1`, on the extracted core with the other four cells from their schematics, before and after these changes side by side on builds of the same netlists. Every figure and every table that the benches write came out the same, byte for byte, at all three corners. The only fallbacks were those of the line bench at ss_cold and 125 °C (sweep_up_steps = 3), and none of the runs reached the pseudo-transient. CPU is user plus system time of the whole command, from `/usr/bin/time`, in seconds:

| Bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| line (-40 and 125 °C) | 124.3 | 125.5 | 390.5 | 382.9 | 104.3 | 103.3 |
| codes | 24.5 | 23.8 | 64.7 | 62.0 | 39.7 | 37.7 |
| trim | 24.0 | 24.0 | 21.4 | 18.7 | 23.0 | 23.5 |
| loop | 43.6 | 34.6 | 39.3 | 34.2 | 68.8 | 54.7 |
| psrr | 40.6 | 33.1 | 45.9 | 36.9 | 58.2 | 40.3 |
| noise | 42.0 | 34.7 | 38.7 | 33.6 | 59.5 | 46.5 |
| model | 39.7 | 38.1 | 41.3 | 38.5 | 44.9 | 43.3 |

The line, codes, trim and model benches changed only in their labels and figures, so their differences are the spread between runs. The loop, psrr and noise decks after their power-up took 21.3, 14.2 and 14.5 s before and 16.3, 8.1 and 7.9 s after at tt, and 45.9, 33.9 and 32.3 s before and 33.3, 16.2 and 17.6 s after at ff_hot.

On the folded candidate, `signoff sim signoff/dogleg_vref.toml line --corner ss_cold --samples 0 -j 2` with the candidate over the amplifier's netlist gives at -40 °C the same figures as before from Newton alone (sweep_up_steps = 0, dvref_mv 0.0164281, psrr_line_db 104.2). At 125 °C the line deck went through dynamic and true gmin stepping, source stepping and ngspice's 10 µs pseudo-transient (sweep_up_steps = 4) in 351 s and was refused for the pseudo-transient. Before, it ended there at VREF 0.537554 V and failed its state check after 342 s. The whole command took 409.2 s of CPU after and 393.5 s before, and failed both times.
