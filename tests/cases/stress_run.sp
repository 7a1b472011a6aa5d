* stress case bench
.include cells.spice
vdda vdda 0 dc 3.45
xdut vdda 0 vref mini
xload vref 0 cap_cmim w=18.2u l=18.2u m=1
.control
set filetype=ascii
op
write stress_op.raw
.endc
.end
