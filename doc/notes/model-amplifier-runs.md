# Amplifier offset runs of the model

## Symptom

The model takes the amplifier's offset from a block run of vref_amp with the core's input pair (MI1, MI2) and one copy of the output branch (Rs, MP3, MC3), with node A held at the model's VA. Three forms of that run failed in scratch runs of `python3 -m dogleg_vref.model_bench` at tt on the extracted core.

- An open-loop sweep of VA - VB found the input at which MP3's copy carries the model's current. At 125 C the output current jumped from 15.6 uA to 2.3 uA between two 5 uV steps, so the crossing fell inside a jump.
- Sixteen mismatch copies of the amplifier, each with VB servoed to hold its output current, in one deck. The operating point failed dynamic and true gmin stepping and source stepping, and ngspice's transient operating point ran for more than 10 minutes.
- A stiffer servo (1 V per uA) failed its operating point even with one amplifier.

## Cause

The amplifier biases its tail and its bias lines from its own output (the gate node). Open loop, that is positive feedback, and the output can jump between states. With several servoed copies in one matrix, or a stiff servo, Newton's method has no path from its start to the solution.

## Fix

VB follows a behavioural servo of 10 mV per uA of output error, which closes the loop at DC. The nominal run sweeps temperature at two servo targets (1.00 and 1.05 times the model's current), and the offset at the exact target comes from the slope between them. Each mismatch copy of the amplifier runs in its own deck with its own seed (20261226 to 20261241), starts from nodesets of the nominal run's nets at 27 C, and is corrected to the exact target with the nominal slope. In the scratch run at tt the correction was at most 1.1 uV.

The per-device entries that ngspice writes for the integrated noise (plot noise2) do not add up to its own integrated total (6.7 mV from one device against 0.24 mV in total at tt), so the model integrates the per-device densities of plot noise1 itself, and checks its integral of the total density against ngspice's within 5 %.
