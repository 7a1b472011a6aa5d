vref_trim ratio, steps and leakage

* feed both strings from the supply
vsupply vdd 0 dc {vdd}
iout vdd top dc 3.86u
iref vdd ref dc 3.86u

* drive the cell under test
xdut top 0 t4 t3 t2 t1 t0 vref_trim
vgate4 g4 0 dc {dvdd}
vgate3 g3 0 dc {dvdd}
vgate2 g2 0 dc {dvdd}
vgate1 g1 0 dc {dvdd}
vgate0 g0 0 dc {dvdd}
rgate4 g4 t4 1k
rgate3 g3 t3 1k
rgate2 g2 t2 1k
rgate1 g1 t1 1k
rgate0 g0 t0 1k

* build R1 from 270 units U
.subckt unit_ten p m body
xr1 p n1 body rppd w=1u l=3.6u m=1 b=0
xr2 n1 n2 body rppd w=1u l=3.6u m=1 b=0
xr3 n2 n3 body rppd w=1u l=3.6u m=1 b=0
xr4 n3 n4 body rppd w=1u l=3.6u m=1 b=0
xr5 n4 n5 body rppd w=1u l=3.6u m=1 b=0
xr6 n5 n6 body rppd w=1u l=3.6u m=1 b=0
xr7 n6 n7 body rppd w=1u l=3.6u m=1 b=0
xr8 n7 n8 body rppd w=1u l=3.6u m=1 b=0
xr9 n8 n9 body rppd w=1u l=3.6u m=1 b=0
xr10 n9 m body rppd w=1u l=3.6u m=1 b=0
.ends unit_ten
xr1_1 ref r1 0 unit_ten
xr1_2 r1 r2 0 unit_ten
xr1_3 r2 r3 0 unit_ten
xr1_4 r3 r4 0 unit_ten
xr1_5 r4 r5 0 unit_ten
xr1_6 r5 r6 0 unit_ten
xr1_7 r6 r7 0 unit_ten
xr1_8 r7 r8 0 unit_ten
xr1_9 r8 r9 0 unit_ten
xr1_10 r9 r10 0 unit_ten
xr1_11 r10 r11 0 unit_ten
xr1_12 r11 r12 0 unit_ten
xr1_13 r12 r13 0 unit_ten
xr1_14 r13 r14 0 unit_ten
xr1_15 r14 r15 0 unit_ten
xr1_16 r15 r16 0 unit_ten
xr1_17 r16 r17 0 unit_ten
xr1_18 r17 r18 0 unit_ten
xr1_19 r18 r19 0 unit_ten
xr1_20 r19 r20 0 unit_ten
xr1_21 r20 r21 0 unit_ten
xr1_22 r21 r22 0 unit_ten
xr1_23 r22 r23 0 unit_ten
xr1_24 r23 r24 0 unit_ten
xr1_25 r24 r25 0 unit_ten
xr1_26 r25 r26 0 unit_ten
xr1_27 r26 0 0 unit_ten

* hold a second copy open at 0.75 V
* The top sits at 0.75 V, the highest VREF that the switches can see, with every switch open.
vhold hold 0 dc 0.75
xleak hold 0 k4 k3 k2 k1 k0 vref_trim
voff off 0 dc 0
rleak4 off k4 1k
rleak3 off k3 1k
rleak2 off k2 1k
rleak1 off k1 1k
rleak0 off k0 1k

.control
set num_threads=1

* find the leakage at the bench temperature
* The base carries the whole chain current, so the current per unit that a segment lacks against
* the base is the leakage of its open switch (and of the junctions above it).
op
if length(v(xleak.seg1)) = 1
  let chain = -i(vhold)
  let unit_voltage = (v(hold) - v(xleak.seg16))/140
  let bypass = vector(5)
  let bypass[4] = chain*(1 - (v(xleak.seg16) - v(xleak.seg8))/16/unit_voltage)
  let bypass[3] = chain*(1 - (v(xleak.seg8) - v(xleak.seg4))/8/unit_voltage)
  let bypass[2] = chain*(1 - (v(xleak.seg4) - v(xleak.seg2))/4/unit_voltage)
  let bypass[1] = chain*(1 - (v(xleak.seg2) - v(xleak.seg1))/2/unit_voltage)
  let bypass[0] = chain*(1 - v(xleak.seg1)/unit_voltage)
  let leak_na = vecmax(abs(bypass))*1e9
  echo "leak_na = $&leak_na"
end

* step through every code
* A one-point temperature sweep holds 27 C at any corner and restores the bench temperature.
setplot const
let on = @vgate4[dc]
let ratio = vector(32)
let complete = 1
let code = 0
while code < 32
  let level4 = on*floor(code/16)
  let level3 = on*(floor(code/8) - 2*floor(code/16))
  let level2 = on*(floor(code/4) - 2*floor(code/8))
  let level1 = on*(floor(code/2) - 2*floor(code/4))
  let level0 = on*(code - 2*floor(code/2))
  alter vgate4 dc = $&level4
  alter vgate3 dc = $&level3
  alter vgate2 dc = $&level2
  alter vgate1 dc = $&level1
  alter vgate0 dc = $&level0
  destroy all
  dc temp 27 27 1
  if length(v(top)) = 1
    set run = $curplot
    let point = v(top)/v(ref)
    setplot const
    let ratio[code] = {$run}.point
  else
    let complete = 0
  end

  * sweep temperature at codes 0, 16 and 31
  if code = 0 | code = 16 | code = 31
    destroy all
    dc temp -40 125 5
    if length(v(top)) = 34
      let sweep = v(top)/v(ref)
      let drift = (vecmax(sweep) - vecmin(sweep))/mean(sweep)*100
      echo "ratio_drift_pct_c$&code = $&drift"
    end
    setplot const
  end
  let code = code + 1
end

* report the steps in percent of 155.5 U
* R1 is 270 units with no switch, so it converts each R_out to units without Ron in the scale.
if complete = 1
  let step = (ratio[0,30] - ratio[1,31])*270/155.5*100
  let step_min_pct = vecmin(step)
  let step_max_pct = vecmax(step)
  let rout_ratio_c16 = ratio[16]
  echo "rout_ratio_c16 = $&rout_ratio_c16"
  echo "step_min_pct = $&step_min_pct"
  echo "step_max_pct = $&step_max_pct"
end
.endc

.end
