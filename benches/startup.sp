* dogleg_vref start-up settling and injector leakage

.include spice/dogleg_vref.spice

* timing from the ramp that signoff sets: settling is read from 100 us after vdda crosses 2.5 V,
* and the run ends 50 us after the later of that instant and the ramp's end
.csparam t_settle={ramp*2.5/vdd+100u}
.csparam t_end={max(ramp, ramp*2.5/vdd+100u)+50u}
* Longer steps stall the solver while the start-up switches: at ramp/100, 4.7 us into a 10 us
* ramp (ss, 3.6 V, -40 C), and at 1 us, 5.9 ms into a 10 ms ramp (ss_cold, one mismatch sample of
* the extracted core). On the 10 ms ramp the core turns on within about 30 us near 1.43 V, and
* 10 us steps stall there. The step is capped at ramp/200 and at 0.5 us, which sets the run's
* length on the 10 ms ramp (about 20,400 time points).
.csparam step_max={min(ramp/200, 0.5u)}

* supply ramp from zero
vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* trim code 16 through 1 kOhm, 1 ns edges
vbit4 bit4 0 dc {dvdd} pwl(0 0 1n {dvdd})
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
rbit4 bit4 trim4 1k
rbit3 bit3 trim3 1k
rbit2 bit2 trim2 1k
rbit1 bit1 trim1 1k
rbit0 bit0 trim0 1k

xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 dogleg_vref

* buffer gate and filter capacitor
xcbuf vref 0 cap_cmim w=18.2u l=18.2u m=1
xcfilt vref 0 cap_cmim w=36.5u l=36.5u m=1

.control
* KLU is faster on this transient. It takes no nodeset and breaks .noise, and this run has neither.
* trtol=1 holds the truncation error to reltol itself. With the default of 7, steps of 0.15 to 0.2 us
* ran into the edges of a start-up that released and re-armed 13 times near 1.08 V (folded amplifier,
* ff_hot), Newton diverged there, and every shorter retry met the same NaN.
option reltol=1e-4 method=gear klu trtol=1
save v(vref) v(vdda) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
tran $&step_max $&t_end uic

* Read the final state at the last point, because the run can stop a rounding short of t_end.
let last = length(time) - 1
let t_last = time[last]
let vref_final = v(vref)[last]
let inject_final = @n.xdut.xstart.xmins.nsg13_hv_pmos[ids][last]
let t_short = t_end - t_last
meas tran t_cross when v(vdda)=2.5 rise=1

* print only from a whole run of a settled, released circuit
if (vref_final > 0.54) & (vref_final < 0.66) & (abs(inject_final) < 10n) & (t_cross < t_settle) & (t_short < 1n)

  * largest error from 100 us after vdda crosses 2.5 V to the end, t_settle itself included
  let vref_error = abs(v(vref)/vref_final - 1)
  meas tran error_at_settle find vref_error at=$&t_settle
  meas tran error_after max vref_error from=$&t_settle to=$&t_last
  let settle_error_pct = error_after*100
  if error_at_settle > error_after
    let settle_error_pct = error_at_settle*100
  end

  * VREF enters 0.1 % of its final value for good at the last crossing of that band, since it
  * starts at 0 V and ends on the final value. Inside the band already when vdda crosses 2.5 V,
  * it takes no time.
  meas tran t_band when vref_error=1e-3 cross=last
  let settle_time_us = (t_band - t_cross)*1e6
  if t_band < t_cross
    echo "VREF is within 0.1 % of its final value from $&t_band s, before vdda crosses 2.5 V at $&t_cross s"
    let settle_time_us = 0
  end
  let leak_na = abs(inject_final)*1e9

  * highest VREF of the run above the final value, 0 when it never passes it
  let overshoot_pct = (vecmax(v(vref))/vref_final - 1)*100
  echo "settle_error_pct = $&settle_error_pct"
  echo "settle_time_us = $&settle_time_us"
  echo "leak_na = $&leak_na"
  echo "overshoot_pct = $&overshoot_pct"

  * Write the waveforms on a grid of 1001 points, because the run itself holds
  * up to 20,000 points on the 10 ms ramp.
  set tran_plot = $curplot
  setplot new
  let time = vector(1001)*{$tran_plot}.t_last/1000
  setscale time
  let vdda = interpolate({$tran_plot}.v(vdda))
  let vref = interpolate({$tran_plot}.v(vref))
  set wr_singlescale
  set wr_vecnames
  wrdata startup_vs_time.txt vdda vref
else
  echo "state check failed: final VREF $&vref_final V, injector $&inject_final A, run ends $&t_short s before t_end"
end

.endc

.end
