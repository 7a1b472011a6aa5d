* vref_core alone at its balanced point

* supply, gate drive below vdda and cascode bias below the gate
vdda vdda 0 dc {vdd}
vdrive vdda gate dc 1.4
vcasc gate casc dc 0.45

* amplifier side: tail current and the load mirror's diode voltage on both drains
itail vdda tail dc 4u
vload load 0 dc 0.8

* output branch into the reference voltage
vout iout 0 dc 0.6

xdut vdda 0 gate casc va vb tail load load iout vref_core

* temperature as a node voltage, in C
btemp temp_c 0 v=temper

.control
option reltol=1e-4 method=gear
save v(va) v(vb) v(xdut.q2) v(temp_c) i(vout)

* Sweep the gate down from the dead zone. A and B cross once more, at the operating current,
* where A falls below B.
dc vdrive 0.6 1.8 20m
let dvbe_sweep = v(va) - v(xdut.q2)
meas dc drive_balanced when v(va)=v(vb) fall=last
meas dc dvbe find dvbe_sweep at=drive_balanced
meas dc temp_balanced find v(temp_c) at=drive_balanced
meas dc branch find i(vout) at=drive_balanced
let branch_ua = branch*1e6
if (dvbe > 0.02) & (dvbe < 0.1) & (branch_ua > 1) & (branch_ua < 10)
  let dvbe_uv_per_k = dvbe/(temp_balanced + 273.15)*1e6
  echo "dvbe_uv_per_k = $&dvbe_uv_per_k"
  echo "branch_ua = $&branch_ua"
else
  echo "state check failed: dVBE $&dvbe V at a branch current of $&branch_ua uA"
end
.endc

.end
