# Bias-line cascode latched the amplifier bias

## Symptom

In the first power-up run at tt (10 us ramp, schematic view), VREF stayed near 0 V for 45 us after the supply was up, with the gate node at 0 V and the start-up partly injecting, and only then came up.

## Cause

The nbias line was fed through a cascode whose gate was casc, and casc itself is made from nbias. With casc near vdda the cascode was off, so nbias carried no current, so casc stayed high. The core cascodes MC1 to MC3 share casc, so the core could not conduct however far the amplifier pulled the gate node down. Only leakage broke the loop.

## Fix

The nbias branch (MPB) has no cascode. nbias now follows the gate node alone, so casc comes down as soon as the gate node does. The same power-up run then settles in 14 us.
