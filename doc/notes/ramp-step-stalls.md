# Solver stalls during the supply ramp

## Symptom

Transient runs that ramp the supply stopped with "Timestep too small" while the start-up switches:

| Run | View | Where it stopped |
|---|---|---|
| power_up, startup (10 us ramp) and supply at ss, 3.6 V, -40 C (a crossing, `doc/runs/crossings.txt`) | schematic | 4.73 us into the ramp, node gate |
| the settled power-up of the line, psrr, loop, noise and codes benches at ss_cold | extracted core | 6.29 us into the ramp, node vb |
| startup at ss_cold, 10 ms ramp, mismatch sample 18 (row startup_mismatch) | extracted core | 5.86 ms into the ramp, node xstart.hr |

Each stopped run printed no figure, so its rows failed. The same decks finish with a shorter step, and the locked corners give the same figures as before.

## Cause

The inverters of the start-up switch in a few nanoseconds while the supply is still low, and the rails that they sit on (lr and hr) move with it. With a step limit of 100 ns (power_up, supply), ramp/100 (startup), the default limit of a 100 us power-up on a 50 us output grid (the settled benches), or 1 us on the 10 ms ramp, the solver can reach that edge with too long a step and then fail to cut it short enough.

## Fix

The ramped runs now have a step limit: 50 ns in the power_up and supply benches and in the power-ups that `dogleg_vref/deck.py` writes for the trim and settled benches, and ramp/200 but at most 0.5 us in the startup bench. The stress bench keeps its 0.2 us limit, with which it finished at every locked corner and crossing. The cost is CPU: a power-up takes about twice as long.

## Longer caps tried on the 10 ms ramp

To cut the CPU time of startup_mismatch, the cap on the 10 ms ramp was raised in scratch copies of the startup deck (ss_cold, mismatch sample 1, extracted core, KLU). At 10 us and 50 us the run stopped with "timestep too small" at 5.69 to 5.70 ms, on a node between two rppd units of the core. A run with the 0.5 us cap shows the cause: at 5.70 ms (vdda 1.426 V) the core turns on by itself within about 30 us, the gate node falling from 0.59 to 0.10 V and VA rising from 0.07 to 0.70 V. Caps of 2 and 5 us passed that sample, but leave only a few points across the turn-on, so the 0.5 us cap stays and KLU alone shortens the runs (`doc/runs/bench_times.txt`).

## Start-up chatter with the folded amplifier

With the folded-amplifier candidate (`folded-amplifier-candidate.txt`, its unit strings written out one unit a line as xschem netlists them, copied over `build/xschem/vref_amp.spice` after `make netlists extracted`), `signoff sim signoff/dogleg_vref.toml startup --corner ff_hot --samples 0 --at ramp=10m -j 1 --out build/sim_startup` stopped with "timestep too small" 2.978 ms into the 10 ms ramp, with vdda at 1.072 V. Both of its runs (the 10 ms ramp and the leakage run at 125 C, which are the same run at ff_hot) stopped there and printed no figure. The first-release amplifier finishes the same run.

### The named node is not the cause

The node or device that ngspice names changed with settings that do not touch the circuit, while the time stayed near 2.978 ms. These were scratch copies of that run's deck (ngspice 45, one thread, the kit's spiceinit).

| Deck | Stopped at | Named |
|---|---|---|
| signoff's deck, as run | 2.97759 ms | npn X853 of the extracted core |
| every node saved from 2.97 ms | 2.97797 ms | xdut.xcore.net_66_26_142_8, between two rppd units of R1A |
| sparse solver in place of KLU | 2.97759 ms | the same rppd node |
| itl4=100 | 2.97759 ms | the same rppd node |
| schematic core in place of the extracted core, sparse solver | 2.97764 ms | npn XQ2[59] |

The schematic core stops at the same instant, so the extracted netlist is not at fault. With `set ngdebug`, ngspice reports node trim4 (the first node of the circuit) as NaN again and again before it stops, so the named node is only the last one that failed its convergence test.

### Cause

After the start-up releases at 2.975 ms at ff_hot, the core and the candidate do not hold the core on, and the start-up re-arms. It releases and re-arms 13 times between 2.975 and 3.024 ms, while vdda rises from 1.071 to 1.089 V, and it stays released from then on. Each release and each re-arm flips sense, released_n and inject_n within a few nanoseconds. The first-release amplifier, in the same run at ff_hot, releases at 0.41 V, re-arms at 0.51 V and releases for good at 0.81 V, three edges in all.

With ngspice's default trtol of 7, the truncation-error estimate did not shorten the step ahead of the first re-arm. The steps stayed at 0.15 to 0.2 µs up to 2.97797 ms, on that edge, and Newton did not converge on the next step of 0.12 µs. A scratch wrapper around the kit's OSDI models logged each evaluation of that step. In its eighth iteration, node sk between MSK1 and MSK2 of the start-up's sink stack went from 0.46 to 20 V. That node is held only by the small capacitances of two 0.5/10 µm devices that are nearly off. Later iterates reached tens of volts across the core and the amplifier, and a floating-point trap caught the first invalid operation in a PSP103 evaluation (the logarithm of a negative number). Every retry with a shorter step met the NaN again, so the step fell to 6e-19 s.

### Fix

The startup deck sets trtol=1, so the truncation error is held to reltol itself, and the steps that this error sets are about 2.6 times shorter. The cap of ramp/200 and 0.5 µs, gear integration and KLU stay. With it, the same run at ff_hot approaches each of the 13 edges with steps of 0.1 to 0.16 µs and crosses it with steps of 2.5 to 16 ns.

Two other settings were tried on the scratch deck. chgtol=1e-16, in place of the default 1e-14 C that exceeds the charge on most of the start-up's nodes, passed 2.978 ms but stopped at 2.99475 ms on a later edge. A larger itl4 (100) stopped at the same point as before.

These runs used the startup bench with trtol=1 (`signoff sim CONFIG startup --corner CORNER --samples 0 -j 1`, extracted core). For the candidate, CONFIG was a scratch copy of `signoff/dogleg_vref.toml` whose vref_amp netlist is the written-out candidate.

| Amplifier | Corner | Ramp | Result | CPU |
|---|---|---|---|---|
| candidate | ff_hot | 10 ms | finished, settle_error_pct 0.0225, leak_na 0.0080 | 163 s (2 runs) |
| candidate | ff_hot | 10 µs | settle_time_us 20.1 | 32 s (2 runs) |
| candidate | tt | both | settle_time_us 25.4, settle_error_pct 0.00099 on the 10 ms ramp | 165 s |
| candidate | ss_cold | both | settle_time_us 31.7, settle_error_pct 1.0e-7 on the 10 ms ramp | 126 s |
| first release | ss_cold | both | settle_time_us 23.878, overshoot_pct 2.2349 on the 10 ms ramp | 154 s |
| first release | ff_hot | both | settle_time_us 13.328, overshoot_pct 4.0276 on the 10 µs ramp | 159 s |
| first release | ss_cold, 20 mismatch samples (`--samples` left out, -j 2) | both | 43 runs finished, startup_mismatch met, worst 7.1e-7 % | 2836 s |

The candidate's settling times match those of attempt 5 in `folded-amplifier-convergence.md`, and the first release's match the datasheet. A scratch run of the candidate at ff_hot on the 10 ms ramp with the sparse solver and trtol=1 also finished, with the same 15 edges (the 13 above and two below 0.52 V) at the same times.

At tt with the first-release amplifier, the bench gives the same figures before and after (`signoff sim signoff/dogleg_vref.toml startup --corner tt --samples 0 -j 1`, extracted core). The figures under 1e-5 % change by at most 1.1e-8 % (0.07 nV on VREF), and settle_time_us by 2 ns.

| Run | Figure | Before | After |
|---|---|---|---|
| 10 µs ramp | settle_time_us | 17.729 | 17.731 |
| | settle_error_pct | 6.4154e-07 | 6.4941e-07 |
| | leak_na | 8.2754e-05 | 8.2755e-05 |
| | overshoot_pct | 1.8354e-06 | 1.8456e-06 |
| 10 ms ramp | settle_time_us | 0 | 0 |
| | settle_error_pct | 0.015721 | 0.015721 |
| | leak_na | 6.1486e-05 | 6.1486e-05 |
| | overshoot_pct | 0.68888 | 0.68888 |
| 10 µs ramp at 125 C | settle_time_us | 14.752 | 14.754 |
| | settle_error_pct | 8.9206e-09 | 5.4955e-09 |
| | leak_na | 0.0054015 | 0.0054015 |
| | overshoot_pct | 8.9206e-09 | 7.4513e-09 |

The three runs took 166.8 CPU s before and 144.0 s after. These two signoff runs were made at different times on a shared machine, so the same decks were also run side by side in pairs, which gave 155.0 s before and 166.0 s after (7 % more). The 10 ms run grew from 20,194 to 20,295 time points and the 10 µs runs by about 5 %.

## Every ramped transient

With the drawn folded amplifier, the settling power-up of the command benches (default solver, 50 ns cap, 10 µs ramp) stopped the same way at tt and -40 °C (10.93 µs, just after the ramp), at ss and 3.6 V, -40 °C (11.79 µs) and at ff and 3.6 V, -40 °C (9.35 µs). With trtol=1 all three finished (scratch copies of the settle deck, extracted core), so the power_up, supply, stress and line benches and the power-ups of `dogleg_vref/deck.py` now set trtol=1 as the startup bench does.
