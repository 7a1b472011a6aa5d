* dogleg_vref VREF at all 32 trim codes

.include spice/dogleg_vref.spice

vdda vdda 0 dc {vdd}

* The trim code as a swept voltage, and each bit from it as dvdd for a 1 and 0 V for a 0,
* through 1 kOhm. The half code keeps each bit off the steps of floor().
vcode code 0 dc 0
bbit4 bit4 0 v={dvdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bbit3 bit3 0 v={dvdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bbit2 bit2 0 v={dvdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bbit1 bit1 0 v={dvdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bbit0 bit0 0 v={dvdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
rbit4 bit4 trim4 1k
rbit3 bit3 trim3 1k
rbit2 bit2 trim2 1k
rbit1 bit1 trim1 1k
rbit0 bit0 trim0 1k

xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 dogleg_vref

* buffer gate and filter capacitor
xcbuf vref 0 cap_cmim w=18.2u l=18.2u m=1
xcfilt vref 0 cap_cmim w=36.5u l=36.5u m=1

.csparam dvdd_level={dvdd}

.control
option reltol=1e-4 method=gear
save v(vref) v(code) v(bit4) v(bit3) v(bit2) v(bit1) v(bit0) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]

* every code in one sweep, from the settled state at code 16
echo "solving sweep"
dc vcode 0 31 1
set sweep_plot = $curplot
let vref_code = v(vref)
let inject_code = @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]

* check that the sweep holds 32 points and the bits spell each code
let points = length(vref_code)
let inject_points = length(inject_code)
let spelled = v(bit4)*16 + v(bit3)*8 + v(bit2)*4 + v(bit1)*2 + v(bit0)
let code_error = 0
if (points = 32) & (inject_points = 32)
  let code_error = vecmax(abs(spelled/dvdd_level - vector(32)))
  let index = 0
  while index < 32
    let vref_at = vref_code[index]
    echo "code $&index vref $&vref_at"
    let index = index + 1
  end
else
  let code_error = 32
end

* steps in percent of the code-16 value
let steps = (vref_code[0,30] - vref_code[1,31])/vref_code[16]*100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let inject_max = vecmax(abs(inject_code))
let vref_code0_v = vref_code[0]
let vref_code16_v = vref_code[16]
let vref_code31_v = vref_code[31]
if (code_error < 1e-6) & (vref_code16_v > 0.54) & (vref_code16_v < 0.66) & (inject_max < 10n)
  echo "step_min_pct = $&step_min_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "vref_code0_v = $&vref_code0_v"
  echo "vref_code31_v = $&vref_code31_v"

  * write VREF against code, in a plot of its own with the code as scale
  setplot new
  let trim_code = vector(32)
  setscale trim_code
  let vref = {$sweep_plot}.vref_code
  set wr_singlescale
  set wr_vecnames
  wrdata vref_vs_code.txt vref
else
  echo "state check failed: $&points points, bits off their codes by $&code_error, VREF $&vref_code16_v V at code 16, injector up to $&inject_max A"
end
.endc

.end
