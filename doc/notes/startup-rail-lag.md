# Start-up rail trails a fast ramp

## Symptom

The start-up rail was lowered from 1.58 uA to 0.3 uA at tt and 3.3 V, with RL at 100 units (4.95 MOhm) and MLR and MHR at W/L 1/8. The power_up and supply benches at tt then stopped with "Timestep too small" 6.37 us into the 10 us ramp, in the sense npn QS (`signoff sim signoff/dogleg_vref.toml power_up --corner tt`, extracted core). The stress and startup benches passed at every corner. Scratch runs of the power_up deck, cut to 30 us and run at five step limits from 25 to 100 ns at each of the three corners, stopped in 2 of 15 cases. With the 1 MOhm rail, none of the 15 stopped.

## Cause

In the kit's rppd model each RL unit carries 9.2 fF of body capacitance to vssa, so the string holds 0.92 pF. Its time constant grew 25-fold with its resistance, and on the 10 us ramp the rail trails the supply by about a microsecond. The scratch runs at ff_hot give these rail voltages when vdda passes 1.5 V.

| Rail | hr | lr |
|---|---|---|
| 1 MOhm | 1.16 V | 0.50 V |
| 4.95 MOhm | 0.80 V | 0.38 V |
| 4.95 MOhm with CK | 0.98 V | 0.42 V |

When the start-up releases, the first inverter discharges released_n into lr. At tt the discharge peaked at 0.39 uA while MLR carried 0.13 uA, against 0.92 uA and 0.86 uA with the 1 MOhm rail. The starved rail makes lr jump by about 0.15 V in 0.1 us, and the solver can fail to cut its step on that edge.

## Fix

CK, a 0.5 pF cmim from vdda to hr, carries the current that charges the string while the supply ramps. Half of the string's capacitance, fed in at its lower end, cancels the string's lag to first order, and the rest covers the gates on hr and lr. Once the supply is settled, CK carries no current. With CK, the start-up at ff_hot releases 4.63 us into the ramp, as with the 1 MOhm rail (4.61 us), and all 15 scratch runs finish.

Two other fixes were tried in the same scratch runs and dropped. A 1 pF capacitor from lr to vssa made the rail trail further (lr at 0.11 V with vdda at 1.33 V, ff_hot) and still stopped once. Inverters with 10 um channels finished all 15 runs, but they kept the injector off for the first 5 us of the ramp, which changes the order in which the start-up was judged under mismatch.

The benches then give these figures (`signoff sim signoff/dogleg_vref.toml BENCH --corner CORNER`, extracted core, without mismatch samples).

| Figure | 1 MOhm rail | 4.95 MOhm rail with CK |
|---|---|---|
| Rail current, tt, 3.3 V | 1.58 uA | 0.30 uA |
| Supply current, tt, 3.3 V (supply) | 34.0 uA | 32.7 uA |
| lr at tt, ss_cold and ff_hot (stress) | 0.77, 0.78 and 0.70 V | 0.81, 0.81 and 0.75 V |
| Largest hv device voltage, ff_hot (stress) | 2.90 V | 2.85 V |
| Start-up error 100 us after 2.5 V, worst of tt, ss_cold and ff_hot, both ramps (startup) | 0.042 % | 0.041 % |
| DC PSRR, tt (psrr) | 71.4 dB | 71.5 dB |
