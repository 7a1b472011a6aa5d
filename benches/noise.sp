* dogleg_vref output noise at code 16

.include spice/dogleg_vref.spice

* Keep the Sparse solver. KLU gives wrong .noise results.
.option sparse

* supply, also the noise input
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
save v(vref) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids] onoise_spectrum onoise_total

* The noise run solves its own operating point from the nodesets by Newton (or gmin and source stepping) and
* keeps it as a plot of its own, so no op is solved apart from it. No optran or
* transient may come first, because AC after a pseudo-transient saw another
* linearization.
option keepopinfo

* The density and the operating point are the two plots before the integrated
* noise, which exists because onoise_total is saved.
echo "solving noise"
noise v(vref) vdda dec 10 1 1meg
setplot previous
set density_plot = $curplot
setplot previous
set op_plot = $curplot
setplot $density_plot

* check the operating point
let vref_op = {$op_plot}.v(vref)
let inject_op = {$op_plot}.@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
if (vref_op > 0.54) & (vref_op < 0.66) & (abs(inject_op) < 10n)
  echo "vref_op = $&vref_op"

  * density at 1 kHz, the 31st point of the sweep
  let vn_1k = 0
  if abs(frequency[30] - 1k) < 1m
    let vn_1k = onoise_spectrum[30]
  end

  * R_out alone gives about 50 nV/rtHz. Less means noiseless resistor
  * models or a density in V^2/Hz.
  if vn_1k > 50n
    let vn_1k_uv = 1e6*vn_1k
    echo "vn_1k_uv = $&vn_1k_uv"

    * write the output density against frequency
    set wr_singlescale
    set wr_vecnames
    wrdata noise_vs_freq.txt onoise_spectrum
  else
    echo "noise check failed: $&vn_1k V/rtHz at 1 kHz"
  end
else
  echo "state check failed: vref $&vref_op V, injector $&inject_op A"
end
.endc

.end
