# Second-stage gain and the loop gain

## Symptom

The loop bench (schematic view, signoff run signoff/dogleg_vref.toml) gives a DC loop gain of 53.6 dB at tt (50.5 dB at ff_hot), below the 70 dB of amplifier gain that the budgets of line sensitivity and PSRR assumed. Breaking the bench's internal paths one at a time at tt gave a core gain from the gate node to VB - VA of 0.185, a second-stage gain of 4.9 (61.7 dB with MPB's gate held), and 75.7 dB at the probe with casc held on the core side.

## Cause

Every bias line of vref_amp is made from the core current, so each follows the gate node. The second-stage load MPL is biased from pbias, and pbias is made by MPB from the gate node, so the load behaves as a degenerated diode whose gain is about 1 + I·Rs/(n·VT). The cascode bias casc and the tail source MPT also follow the gate node and form paths of their own around the probe.

## Status

Not fixed. The rows that the gain serves are met with margin at every corner (line sensitivity 0.38 mV against 3 mV, DC PSRR 67.9 dB against 50 dB, phase margin 73° against 50°), so the first circuit keeps this amplifier. A bias for MPL that does not follow the gate node, or a filtered pbias, would raise the gain.

## Related weakness

The node between the off injector MINJ and its series device MINS has no DC path but leakage, so its voltage (1.56 to 1.70 V) depends on how the operating point was reached, and PSRR at tt moved between 63 and 71.4 dB with it in scratch runs. The benches start from a settled power-up, which gives the 1.5625 V that a long transient also reaches.
