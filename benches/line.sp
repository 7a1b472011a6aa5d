* dogleg_vref line sensitivity at code 16

.include spice/dogleg_vref.spice

vdda vdda 0 dc {vdd}

* trim code 16 through 1 kOhm
vbit4 bit4 0 dc {dvdd}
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
option reltol=1e-4 method=gear
save v(vref) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]

* check the operating point at the corner supply
op
let vref_op = v(vref)
let inject_op = @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
if (vref_op > 0.54) & (vref_op < 0.66) & (abs(inject_op) < 10n)
  echo "vref_op = $&vref_op"

  * Sweep from a fresh start. A sweep that begins from another solution
  * can solve its first point at an unstable second balance with VREF
  * near 1.06 V (ss_cold, -40 C, 2.5 V).
  reset
  option reltol=1e-4 method=gear
  save v(vref) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
  dc vdda 2.5 3.6 0.01

  * check every point of the sweep
  let vref_low = vecmin(v(vref))
  let vref_high = vecmax(v(vref))
  let inject_max = vecmax(abs(@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]))
  if (vref_low > 0.54) & (vref_high < 0.66) & (inject_max < 10n)
    let dvref_mv = 1000*(vref_high - vref_low)
    echo "dvref_mv = $&dvref_mv"
  else
    echo "state check failed in the sweep: vref $&vref_low to $&vref_high V, injector up to $&inject_max A"
  end
else
  echo "state check failed: vref $&vref_op V, injector $&inject_op A"
end
.endc

.end
