* npn13G2 VBE(T) at the core's design current

* Q1 device current: dVBE/R0 shared by k = 8 devices, PTAT
.param device_current=0.196u
b1 0 a i=device_current*(temper+273.15)/300.15
xq1 a a 0 0 npn13G2 Nx=1 selft=0

* eight devices at the same current each, for dVBE
b8 0 b i=8*device_current*(temper+273.15)/300.15
xq8_1 b b 0 0 npn13G2 Nx=1 selft=0
xq8_2 b b 0 0 npn13G2 Nx=1 selft=0
xq8_3 b b 0 0 npn13G2 Nx=1 selft=0
xq8_4 b b 0 0 npn13G2 Nx=1 selft=0
xq8_5 b b 0 0 npn13G2 Nx=1 selft=0
xq8_6 b b 0 0 npn13G2 Nx=1 selft=0
xq8_7 b b 0 0 npn13G2 Nx=1 selft=0
xq8_8 b b 0 0 npn13G2 Nx=1 selft=0
b64 0 c i=device_current*(temper+273.15)/300.15
xq64_1 c c 0 0 npn13G2 Nx=1 selft=0
xq64_2 c c 0 0 npn13G2 Nx=1 selft=0
xq64_3 c c 0 0 npn13G2 Nx=1 selft=0
xq64_4 c c 0 0 npn13G2 Nx=1 selft=0
xq64_5 c c 0 0 npn13G2 Nx=1 selft=0
xq64_6 c c 0 0 npn13G2 Nx=1 selft=0
xq64_7 c c 0 0 npn13G2 Nx=1 selft=0
xq64_8 c c 0 0 npn13G2 Nx=1 selft=0

.control
dc temp 17 37 10

* slopes at 27 C from the centred difference
let vbe_slope = (v(a)[2] - v(a)[0])/20
let dvbe = v(a) - v(c)
let dvbe_slope = (dvbe[2] - dvbe[0])/20
let vbe_27 = v(a)[1]
let dvbe_27 = dvbe[1]*1e3
let r1_r0_ratio = -vbe_slope/dvbe_slope
let vbe_slope_mv = vbe_slope*1e3
let dvbe_slope_mv = dvbe_slope*1e3
echo "vbe_v = $&vbe_27"
echo "dvbe_mv = $&dvbe_27"
echo "vbe_slope_mv = $&vbe_slope_mv"
echo "dvbe_slope_mv = $&dvbe_slope_mv"
echo "r1_r0_ratio = $&r1_r0_ratio"
.endc

.end
