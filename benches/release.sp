* dogleg_vref start-up release point against the dead zone

.include spice/dogleg_vref.spice

* Keep the two circuits apart, chosen by closed_loop and swapped with alterparam and reset.
* The closed loop reaches a DC operating point only by ngspice's transient fallback, and in
* one matrix with the open loop it spoils points of the sweep.
.param closed_loop=1
.csparam gate_top={vdd}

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

.if (closed_loop == 1)

* closed loop for the operating point
xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 dogleg_vref

.else

* open loop: core, start-up and trim without the amplifier
xcore vdda 0 gate casc va vb tail d1 d2 vref vref_core
xstart vdda 0 va_sense vref_startup
xtrim vref 0 trim4 trim3 trim2 trim1 trim0 vref_trim

* gate swept, casc at the amplifier's offset below it
vgate gate 0 dc {vdd}
vcasc casc gate dc -0.43

* The start-up sees VA through a unity buffer. On node A itself its injector would hold
* the open loop up and set the sense current, and no release point would exist.
eva va_sense 0 va 0 1

* input pair off, with no amplifier around it
vtail tail 0 dc 0
vd1 d1 0 dc 0
vd2 d2 0 dc 0

.endif

* buffer gate and filter capacitor
xcbuf vref 0 cap_cmim w=18.2u l=18.2u m=1
xcfilt vref 0 cap_cmim w=36.5u l=36.5u m=1

.control
option reltol=1e-4 method=gear

* operating point of the closed loop, from a power-up
save v(vref) v(xdut.gate) v(xdut.casc)
save @n.xdut.xstart.xmins.nsg13_hv_pmos[ids] @n.xdut.xcore.xmp1.nsg13_hv_pmos[ids]
tran 0.1u 200u uic

* A failed meas keeps the value before it, so each starts from one that no run gives.
let vref_end = -1
let gate_end = -1
let casc_end = -1
let inject_end = -1
let branch_end = -1
meas tran vref_end find v(vref) at=200u
meas tran gate_end find v(xdut.gate) at=200u
meas tran casc_end find v(xdut.casc) at=200u
meas tran inject_end find @n.xdut.xstart.xmins.nsg13_hv_pmos[ids] at=200u
meas tran branch_end find @n.xdut.xcore.xmp1.nsg13_hv_pmos[ids] at=200u
let casc_offset = casc_end - gate_end
let gate_stop = gate_end - 0.15
let branch_op = abs(branch_end)
echo "operating point: VREF $&vref_end V, gate $&gate_end V, casc offset $&casc_offset V, branch $&branch_op A"

if (vref_end > 0.54) & (vref_end < 0.66) & (abs(inject_end) < 10n) & (gate_end > 0) & (casc_end > 0) & (branch_op > 0)

  * keep the operating point across the reset
  set op_gate = $&gate_end
  set op_casc_offset = $&casc_offset
  set op_branch = $&branch_op
  set sweep_stop = $&gate_stop
  delete all

  * sweep the open loop from zero current through the operating point
  alterparam closed_loop=0
  reset
  alter vcasc dc = $op_casc_offset
  save v(va) v(vb)
  save @n.xcore.xmp1.nsg13_hv_pmos[ids] @n.xstart.xmsd.nsg13_hv_pmos[ids] @n.xstart.xmsk1.nsg13_hv_nmos[ids]
  dc vgate $&gate_top $sweep_stop -1m

  * Take the sense current from the mirror diode MSD. MSM sits in series with the sink and
  * carries the sink's current at every point.
  let sense = abs(@n.xstart.xmsd.nsg13_hv_pmos[ids])
  let sink = abs(@n.xstart.xmsk1.nsg13_hv_nmos[ids])
  let margin = sense - sink
  let va_vb = v(va) - v(vb)
  let branch = abs(@n.xcore.xmp1.nsg13_hv_pmos[ids])

  * find the release, the last time sense overtakes the sink
  let gate_release = -1
  let va_vb_release = -1
  let branch_release = -1
  let sink_release = -1
  let branch_open = -1
  let va_vb_open = -1
  meas dc gate_release when margin=0 rise=last
  meas dc va_vb_release find va_vb when margin=0 rise=last
  meas dc branch_release find branch when margin=0 rise=last
  meas dc sink_release find sink when margin=0 rise=last
  meas dc branch_open find branch at=$op_gate
  meas dc va_vb_open find va_vb at=$op_gate
  echo "open loop at the operating gate voltage: branch $&branch_open A, VA - VB $&va_vb_open V"

  if (gate_release > 0) & (va_vb_release > -1) & (branch_release > 0) & (sink_release > 0)
    let va_vb_release_mv = 1000*va_vb_release
    let release_fraction = branch_release/$op_branch
    echo "release at gate $&gate_release V: branch $&branch_release A, sink $&sink_release A"
    echo "va_vb_release_mv = $&va_vb_release_mv"
    echo "release_fraction = $&release_fraction"
  else
    echo "release point not found: gate $&gate_release V, branch $&branch_release A"
  end
else
  echo "state check failed: VREF $&vref_end V, injector $&inject_end A, branch $&branch_op A"
end
.endc

.end
