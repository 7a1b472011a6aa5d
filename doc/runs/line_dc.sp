* dogleg_vref line sensitivity at code 16, by DC sweeps

.include spice/dogleg_vref.spice

vdda vdda 0 dc {vdd}
.csparam vdd_corner = {vdd}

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
save v(vref) v(vdda) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]

* failing values until a sweep sets them
let vref_op = 0
let inject_op = 1
let vref_low = 10
let vref_high = -10
let inject_max = 0
let swept_up = 0
let swept_down = 0
let vref_above = 0
let vdd_above = 0
let vref_below = 0
let vdd_below = 0

* Sweep outward from the corner supply, each sweep from a fresh start.
* A sweep that begins where another ended can solve its first point at an
* unstable second balance with VREF near 1.06 V (ss_cold, -40 C, 2.5 V).
if vdd_corner < 3.6
  echo "solving sweep_up"
  dc vdda $&vdd_corner 3.6 0.02
  let const.vref_op = v(vref)[0]
  let const.inject_op = @n.xdut.xstart.xmins.nsg13_hv_pmos[ids][0]
  let const.vref_low = vecmin(v(vref))
  let const.vref_high = vecmax(v(vref))
  let const.inject_max = vecmax(abs(@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]))
  let const.swept_up = 1
  let const.vref_above = v(vref)[1]
  let const.vdd_above = v(vdda)[1]
end

if vdd_corner > 2.5
  reset
  option reltol=1e-4 method=gear
  save v(vref) v(vdda) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
  echo "solving sweep_down"
  dc vdda $&vdd_corner 2.5 -0.02
  let const.vref_op = v(vref)[0]
  let const.inject_op = @n.xdut.xstart.xmins.nsg13_hv_pmos[ids][0]
  if vecmin(v(vref)) < vref_low
    let const.vref_low = vecmin(v(vref))
  end
  if vecmax(v(vref)) > vref_high
    let const.vref_high = vecmax(v(vref))
  end
  if vecmax(abs(@n.xdut.xstart.xmins.nsg13_hv_pmos[ids])) > inject_max
    let const.inject_max = vecmax(abs(@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]))
  end
  let const.swept_down = 1
  let const.vref_below = v(vref)[1]
  let const.vdd_below = v(vdda)[1]
end

* neighbouring points of the corner supply, one of them the corner supply
* itself where it ends the range
if swept_up = 0
  let const.vref_above = vref_op
  let const.vdd_above = vdd_corner
end
if swept_down = 0
  let const.vref_below = vref_op
  let const.vdd_below = vdd_corner
end

* check the state at the corner supply and over the sweep
if (vref_op > 0.54) & (vref_op < 0.66) & (abs(inject_op) < 10n)
  echo "vref_op = $&vref_op"
  if (vref_low > 0.54) & (vref_high < 0.66) & (inject_max < 10n)
    let dvref_mv = 1000*(vref_high - vref_low)
    echo "dvref_mv = $&dvref_mv"

    * DC supply rejection at the corner supply, from the neighbouring points
    let line_slope = (vref_above - vref_below)/(vdd_above - vdd_below)
    if line_slope = 0
      let line_slope = 1e-12
    end
    let psrr_line_db = -db(abs(line_slope))
    echo "psrr_line_db = $&psrr_line_db"
  else
    echo "state check failed in the sweep: vref $&vref_low to $&vref_high V, injector up to $&inject_max A"
  end
else
  echo "state check failed at the corner supply: vref $&vref_op V, injector $&inject_op A"
end
.endc

.end
