* dogleg_vref line sensitivity at code 16

.include spice/dogleg_vref.spice

* The supply rises to the corner value in 100 us and holds it until 300 us, then ramps at
* about 1 V/ms up to 3.6 V, down to 2.5 V and back, with a 10 us hold at each turn. The ramp
* is about 1000 times slower than the loop's settling, so VREF follows the supply's DC
* transfer within about 10 uV, which the two directions of the ramp add to dvref_mv. Each
* solution follows the last one in time, and no operating point is solved from nodesets,
* because at ss_cold and 125 C Newton misses that state from every start tried
* (doc/notes/newton-npn-mismatch.md). doc/runs/line_dc.sp sweeps the supply by DC.
.csparam vdd_corner = {vdd}
.param t_top = {310u + (3.6 - vdd)/1k}
.param t_bottom = {t_top + 10u + 1.1/1k}
.param t_last = {t_bottom + 20u + (vdd - 2.5)/1k}
.csparam t_hold = 300u
.csparam t_end = {t_last}
vdda vdda 0 dc {vdd} pwl(0 0 100u {vdd} 300u {vdd} {t_top} 3.6 {t_top + 10u} 3.6 {t_bottom} 2.5
+ {t_bottom + 10u} 2.5 {t_last} {vdd})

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
* KLU is faster on this transient, which takes no nodeset and has no .noise. trtol=1
* shortens the steps ahead of the start-up's edges (benches/startup.sp). The step cap of
* 0.5 us is the 100 us power-up's ramp/200, as in the startup bench.
option reltol=1e-4 method=gear klu trtol=1
save v(vref) v(vdda) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
tran 0.5u $&t_end 0 0.5u uic

* state at the corner supply before the ramps
meas tran vref_hold find v(vref) at=$&t_hold
meas tran inject_hold find @n.xdut.xstart.xmins.nsg13_hv_pmos[ids] at=$&t_hold

* VREF and the injector over the ramps
let inject = abs(@n.xdut.xstart.xmins.nsg13_hv_pmos[ids])
meas tran vref_low min v(vref) from=$&t_hold to=$&t_end
meas tran vref_high max v(vref) from=$&t_hold to=$&t_end
meas tran inject_max max inject from=$&t_hold to=$&t_end

let points = length(time)
let t_stop = time[points - 1]

* check the state at the corner supply and over the ramps
if (vref_hold > 0.54) & (vref_hold < 0.66) & (abs(inject_hold) < 10n) & (t_stop > t_end - 1n)
  echo "vref_op = $&vref_hold"
  if (vref_low > 0.54) & (vref_high < 0.66) & (inject_max < 10n)
    let dvref_mv = 1000*(vref_high - vref_low)
    echo "dvref_mv = $&dvref_mv"
  else
    echo "state check failed on the ramps: vref $&vref_low to $&vref_high V, injector up to $&inject_max A"
  end
else
  echo "state check failed at the corner supply: vref $&vref_hold V, injector $&inject_hold A, run ended at $&t_stop s"
end
.endc

.end
