* dogleg_vref power-up at code 16

.include spice/dogleg_vref.spice

* supply ramp, 10 us
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})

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
* trtol=1 shortens the steps ahead of the start-up's edges, where longer steps met a
* Newton divergence (benches/startup.sp)
option reltol=1e-4 method=gear klu trtol=1
save v(vref) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
* Cap the step at 50 ns. At 100 ns the solver stalls where the start-up inverter
* switches, 4.7 us into the ramp at ss, 3.6 V, -40 C.
tran 0.1u 200u 0 50n uic

* check the state at the end of the run
meas tran vref_end find v(vref) at=200u
meas tran inject_end find @n.xdut.xstart.xmins.nsg13_hv_pmos[ids] at=200u
if (vref_end > 0.54) & (vref_end < 0.66) & (abs(inject_end) < 10n)
  echo "vref_v = $&vref_end"
else
  echo "state check failed: vref $&vref_end V, injector $&inject_end A"
end
.endc

.end
