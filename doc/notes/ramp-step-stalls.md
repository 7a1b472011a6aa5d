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
