* dogleg_vref top level

.subckt dogleg_vref vdda vssa vref trim[4] trim[3] trim[2] trim[1] trim[0]

* core, amplifier, start-up, output resistor and filter
xcore vdda vssa gate casc va vb tail d1 d2 vref vref_core
xamp vdda vssa gate casc tail d1 d2 vref_amp
xstart vdda vssa va vref_startup
xtrim vref vssa trim[4] trim[3] trim[2] trim[1] trim[0] vref_trim
xfilt vref vssa vref_filter

* estimated loads of the wiring between the blocks
* va and vb lie inside the drawn core, whose extraction carries their wiring.
cwire_gate gate vssa 60f
cwire_casc casc vssa 30f
cwire_tail tail vssa 15f
cwire_d1 d1 vssa 15f
cwire_d2 d2 vssa 15f
cwire_vref vref vssa 20f

.ends dogleg_vref
