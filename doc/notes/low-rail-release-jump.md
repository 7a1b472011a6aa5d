# Low rail jumps at the start-up release

## Symptom

The start-up rail was lowered from 1.58 uA to 0.3 uA at tt and 3.3 V, with RL at 100 units (4.95 MOhm) and MLR and MHR at W/L 1/8. The power_up and supply benches at tt then stopped with "Timestep too small" 6.37 us into the 10 us ramp, in the sense npn QS (`signoff sim signoff/dogleg_vref.toml power_up --corner tt`, extracted core). The stress and startup benches passed at tt, ss_cold and ff_hot.

Scratch runs cut the power_up deck and the startup bench's 10 us run to 30 or 40 us, and repeat them at step limits from 20 to 100 ns. They cover tt, ss_cold and ff_hot, and for the startup deck tt and ss at 125 C too, with and without the filter on vref (extracted core). The 1 MOhm rail finished every such run, while the 0.3 uA rail stopped in some of them.

| Rail | power_up deck, runs stopped | startup deck, runs stopped |
|---|---|---|
| 1 MOhm | 0 of 15 | 0 of 32 |
| 4.95 MOhm | 2 of 15 | 1 of 20 |
| 4.95 MOhm, CK of 0.5 pF from vdda to hr | 0 of 39 | 4 of 40 |
| 4.95 MOhm, CHL of 0.5 pF from hr to lr | 0 of 24 | 0 of 80 |

## Cause

When the start-up releases, the first inverter discharges released_n into lr, with a peak of about 0.4 uA. MLR now carries a fifth of its former current, so lr is five times less stiff and jumps by 183 mV at ff_hot, against 62 mV with the 1 MOhm rail. The jump lifts the gates of the sink devices MSK2 and MSK3, which opposes the release, and the solver can fail to cut its step on that edge.

The string's body capacitance, 9.2 fF a unit in the kit's rppd model and 0.92 pF in all, also makes hr trail the 10 us ramp. CK, a 0.5 pF capacitor from vdda to hr, was tried first, because it cancels that lag to first order. It brought the release back to its former time but left a jump of 147 mV, and the startup bench's 10 us run at tt and 125 C still stopped once the filter was on vref.

## Fix

CHL, 0.5 pF from hr to lr, about seven times the gate capacitance on lr, shares the charge of released_n with hr and the lower units of RL. The voltage between hr and lr changes little once the rail has formed, so CHL draws little current while the supply ramps. CK is not used. The scratch runs at ff_hot, with the filter and a step limit of 35 ns, give these start-up times on the 10 us ramp.

| Rail | Injector on | Release | Jump of lr at the release |
|---|---|---|---|
| 1 MOhm | 2.82 us | 4.65 us | 62 mV |
| 4.95 MOhm | 2.51 us | 4.91 us | 183 mV |
| 4.95 MOhm with CK | 2.54 us | 4.66 us | 147 mV |
| 4.95 MOhm with CHL | 2.68 us | 4.64 us | 81 mV |

Three other fixes were tried in the scratch runs and dropped. A 1 pF capacitor from lr to vssa made the rail trail further (lr at 0.11 V with vdda at 1.33 V, ff_hot) and still stopped once. The same capacitor with CK at 0.8 pF finished every run, but it delayed the injector to 3.77 us and the release to 5.02 us at ff_hot. Inverters with 10 um channels finished every run, but they kept the injector off for the first 5 us of the ramp at tt.

With CHL the benches give these figures (`signoff sim signoff/dogleg_vref.toml BENCH --corner CORNER`, extracted core, without the filter and without mismatch samples).

| Figure | 1 MOhm rail | 4.95 MOhm rail with CHL |
|---|---|---|
| Rail current, tt, 3.3 V | 1.58 uA | 0.30 uA |
| Supply current, tt, 3.3 V (supply) | 34.0 uA | 32.7 uA |
| lr at tt, ss_cold and ff_hot (stress) | 0.77, 0.78 and 0.70 V | 0.81, 0.81 and 0.75 V |
| Largest hv device voltage, ff_hot (stress) | 2.90 V | 2.85 V |
| Start-up error 100 us after 2.5 V, worst of tt, ss_cold and ff_hot, both ramps (startup) | 0.042 % | 0.041 % |
| DC PSRR, tt (psrr) | 71.4 dB | 71.5 dB |
