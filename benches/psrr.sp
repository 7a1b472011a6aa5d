* dogleg_vref supply rejection at code 16

.include spice/dogleg_vref.spice

* supply with the AC drive
vdda vdda 0 dc {vdd} ac 1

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

* The AC run solves its own operating point from the nodesets by Newton (or gmin and source stepping) and keeps
* it as a plot of its own, so no op is solved apart from it. No optran or
* transient may come first, because AC after a pseudo-transient saw another
* linearization.
option keepopinfo

* rejection at 1 Hz and 1 kHz, and its lowest from 1 Hz to 10 MHz
echo "solving ac"
ac dec 20 0.1 10meg
set ac_plot = $curplot
setplot previous
set op_plot = $curplot
setplot $ac_plot

* check the operating point
let vref_op = {$op_plot}.v(vref)
let inject_op = {$op_plot}.@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
if (vref_op > 0.54) & (vref_op < 0.66) & (abs(inject_op) < 10n)
  echo "vref_op = $&vref_op"

  let rejection = -db(v(vref)/v(vdda))
  let rejection_1 = 0
  let rejection_1k = 0
  let rejection_min = 0
  meas ac rejection_1 find rejection at=1
  meas ac rejection_1k find rejection at=1k
  meas ac rejection_min min rejection from=1 to=10meg
  if (rejection_1 > 0) & (rejection_1k > 0) & (rejection_min > 0)
    echo "psrr_db = $&rejection_1"
    echo "psrr_1k_db = $&rejection_1k"
    echo "psrr_min_db = $&rejection_min"

    * write the rejection against frequency
    set wr_singlescale
    set wr_vecnames
    wrdata psrr_vs_freq.txt rejection
  else
    echo "measure failed: rejection $&rejection_1 dB at 1 Hz, $&rejection_1k dB at 1 kHz, lowest $&rejection_min dB"
  end
else
  echo "state check failed: vref $&vref_op V, injector $&inject_op A"
end
.endc

.end
