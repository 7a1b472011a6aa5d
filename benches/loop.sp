* dogleg_vref loop gain at code 16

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

* The top level with its gate net split at the probe: python3 -m dogleg_vref.settled --split-gate
* replaces this line with dogleg_vref_loop, derived from spice/dogleg_vref.spice, whose gate_amp
* is the amplifier's gate output and whose gate_core is the rest of the net with its wire load.
.include spice/dogleg_vref.spice

xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 gate_core gate_amp dogleg_vref_loop

* Tian probe, zero at DC
vprobe gate_core gate_amp dc 0 ac 1
iprobe 0 gate_core dc 0 ac 0

* buffer gate and filter capacitor
xcbuf vref 0 cap_cmim w=18.2u l=18.2u m=1
xcfilt vref 0 cap_cmim w=36.5u l=36.5u m=1

.control
option reltol=1e-4 method=gear
save v(vref) v(gate_core) v(gate_amp) i(vprobe) @n.xdut.xstart.xmins.nsg13_hv_pmos[ids] @n.xdut.xamp.xmpt.nsg13_hv_pmos[ids]

* Each AC run solves its own operating point from the nodesets by Newton (or gmin and source stepping) and keeps
* it as a plot of its own, so no op is solved apart from them. No optran or
* transient may come first, because AC after a pseudo-transient saw another
* linearization.
option keepopinfo

* voltage injection, and the operating point that it solved
echo "solving ac_voltage"
ac dec 20 0.1 1g
set voltage_plot = $curplot
setplot previous
set op_plot = $curplot
setplot $voltage_plot
let vref_op = {$op_plot}.v(vref)
let inject_op = {$op_plot}.@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]
if (vref_op > 0.54) & (vref_op < 0.66) & (abs(inject_op) < 10n)
  echo "vref_op = $&vref_op"

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  echo "solving ac_current"
  ac dec 20 0.1 1g
  let voltage_ratio = -{$voltage_plot}.v(gate_amp)/{$voltage_plot}.v(gate_core)
  let current_through = -i(vprobe)
  let current_ratio = -current_through/(1 + current_through)

  * loop gain, positive at DC for negative feedback
  let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let loop_gain_db = loop_db[0]
  let loop_sign = real(loop_gain[0])

  * count the unity-gain crossings
  let above = loop_db gt 0
  let points = length(above)
  let flips = above[1,points-1] - above[0,points-2]
  let crossings = mean(abs(flips))*(points - 1)

  * Each AC run solves its own operating point, so check that both are the same.
  let branch_op = {$op_plot}.@n.xdut.xamp.xmpt.nsg13_hv_pmos[ids]
  let branch_voltage = real({$voltage_plot}.@n.xdut.xamp.xmpt.nsg13_hv_pmos[ids][0])
  let branch_current = real(@n.xdut.xamp.xmpt.nsg13_hv_pmos[ids][0])
  let inject_voltage = real({$voltage_plot}.@n.xdut.xstart.xmins.nsg13_hv_pmos[ids][0])
  let inject_current = real(@n.xdut.xstart.xmins.nsg13_hv_pmos[ids][0])
  let branch_error = abs(branch_voltage/branch_op - 1) + abs(branch_current/branch_op - 1)
  let inject_ac = abs(inject_voltage) + abs(inject_current)

  if (branch_error < 1m) & (inject_ac < 10n)
    echo "loop_gain_db = $&loop_gain_db"
    if (loop_sign > 0) & (loop_gain_db > 20) & (abs(crossings - 1) < 0.5)
      let crossover = 0
      let crossover_phase = 1e3
      meas ac crossover when loop_db=0
      meas ac crossover_phase find loop_phase at=crossover
      if (crossover > 0) & (crossover_phase < 1e3)
        let pm_deg = 180 + crossover_phase
        echo "crossover_hz = $&crossover"
        echo "pm_deg = $&pm_deg"

        * write loop gain and phase against frequency
        set wr_singlescale
        set wr_vecnames
        wrdata loop_vs_freq.txt loop_db loop_phase
      else
        echo "measure failed: crossover $&crossover Hz, phase $&crossover_phase deg"
      end
    else
      echo "loop check failed: DC loop gain $&loop_gain_db dB, sign $&loop_sign, $&crossings unity-gain crossings"
    end
  else
    echo "state check failed in the AC runs: branch $&branch_voltage A and $&branch_current A against $&branch_op A, injector $&inject_voltage A and $&inject_current A"
  end
else
  echo "state check failed: vref $&vref_op V, injector $&inject_op A"
end
.endc

.end
