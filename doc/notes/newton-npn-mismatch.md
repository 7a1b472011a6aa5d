# Newton misses the operating point at 125 °C under npn mismatch

## Symptom

With the folded amplifier, the loop bench under mismatch converges by Newton from the power-up's nodesets in every sample at tt and ss_cold (20 samples each, seed 17, `doc/runs/loop_mismatch.txt`). At ff_hot the first sample (seed 170001) did not: Newton failed, dynamic and true gmin stepping ran for over ten minutes, and the run was stopped. The first-release amplifier showed the same at ff_hot (up to 13 minutes a sample through gmin stepping). The line bench's state at ss_cold and 125 °C also misses Newton on the nominal circuit.

## What was tried

Each try below is the loop deck of that sample at ff_hot (extracted core), reduced to its operating point, with nodesets on the 66 active nets so that one Newton iteration takes about 3 ms.

| Change | Newton |
|---|---|
| none, 100 or 1000 iterations, every nodeset or the active ones only | fails |
| dynamic and true gmin stepping, source stepping (gminsteps or srcsteps 100) | fails |
| rshunt 1e12 to 1e8 Ω, gmin 1e-11 to 1e-9, pivrel 0.1 and 0.9, pivtol 1e-20, abstol 1e-14, vntol 1e-7 | fails |
| without vref_startup, with vref_trim replaced by a resistor, without vref_filter | fails |
| the MOS, resistor and capacitor libraries without mismatch | fails |
| the npn library without mismatch, everything else with it | converges |
| nominal ff_hot | converges |

The npn13G2 mismatch model draws each device's area and nothing else. A single diode-connected npn13G2 at 1 µA, 125 °C and bcs, solved without nodesets, needed dynamic gmin stepping with an area of exactly 1 and converged by Newton with an area of 1.1, so the npn model's convergence at 125 °C depends on its parameters in a way that the circuit cannot steer. A 200 µs pseudo-transient (`optran 0 0 0 100n 200u 0`) always reaches the state that the power-up settled to (VREF 0.606530 V in both).

## Why the AC benches cannot use the pseudo-transient

At nominal ff_hot, a Newton op and a pseudo-transient op gave the same VREF (0.600349 V) and the same voltage on the floating injector node ij (1.64423 V), yet the PSRR at 1 Hz from the AC run that followed was 65.91 dB after Newton and 70.03 dB after the pseudo-transient. ngspice linearizes differently after a transient operating point, so the loop, psrr and noise benches take their operating point from Newton or ngspice's gmin and source stepping only, and print which of these each analysis needed. The DC benches, whose figures are voltages, fall back to the pseudo-transient and check the state afterwards.

## The line bench

The line bench's DC sweeps start from an operating point at the corner supply. At ss_cold and 125 °C, on the nominal circuit with the folded amplifier, Newton, both gmin methods and source stepping all failed there, and the run ended in ngspice's pseudo-transient, after which no point of the sweep can be trusted (`doc/notes/pseudo-transient-fallback.md`). The bench therefore ramps the supply in a transient that follows the power-up: from the corner supply up to 3.6 V, down to 2.5 V and back, at about 1 V/ms. No operating point is solved, and each point follows the last one in time. The DC sweep stays as `doc/runs/line_dc.sp`, which gives the static figures and the DC rejection for `doc/runs/psrr_line.txt` wherever Newton reaches its first point.

## Status

Open. The rows under mismatch (loop_gain_mismatch at ss_cold) converge by Newton. At ff_hot under mismatch the loop bench's operating point is not reached by Newton, and gmin stepping from every nodeset takes over ten minutes a sample.
