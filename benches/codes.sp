* dogleg_vref VREF at all 32 trim codes

.include spice/dogleg_vref.spice

vdda vdda 0 dc {vdd}

* trim bits through 1 kOhm, set by the loop below
vbit4 bit4 0 dc 0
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

.csparam dvdd_level={dvdd}

.control
option reltol=1e-4 method=gear
let vref_code = vector(32)
let inject_code = vector(32)
let code = 0
while code < 32

  * put the code on the bits
  let remainder = code
  let weight = 16
  let bit = 4
  while bit >= 0
    let level = 0
    if remainder >= weight
      let level = dvdd_level
      let remainder = remainder - weight
    end
    alter vbit$&bit dc = $&level
    let weight = weight/2
    let bit = bit - 1
  end

  op
  let vref_code[code] = v(vref)
  let inject_code[code] = @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
  echo "code $&code vref $&v(vref)"
  let code = code + 1
end

* steps in percent of the code-16 value
let steps = (vref_code[0,30] - vref_code[1,31])/vref_code[16]*100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let inject_max = vecmax(abs(inject_code))
let vref_code0_v = vref_code[0]
let vref_code16_v = vref_code[16]
let vref_code31_v = vref_code[31]
if (vref_code16_v > 0.54) & (vref_code16_v < 0.66) & (inject_max < 10n)
  echo "step_min_pct = $&step_min_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "vref_code0_v = $&vref_code0_v"
  echo "vref_code31_v = $&vref_code31_v"

  * write VREF against code, in a plot of its own with the code as scale
  setplot new
  let trim_code = vector(32)
  setscale trim_code
  let vref = vref_code
  set wr_singlescale
  set wr_vecnames
  wrdata vref_vs_code.txt vref
else
  echo "state check failed: VREF $&vref_code16_v V at code 16, injector up to $&inject_max A"
end
.endc

.end
