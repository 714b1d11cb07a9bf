* dac_leak: in-loop leak of the first integrator with DAC1 switching
* ---------------------------------------------------------------------------
* dac_leak.sp   DAC1 switching leak at both ends of the state swing
* ---------------------------------------------------------------------------
* DAC1 toggles its decision every period while a proportional servo in the
* bench holds the first integrator's output at +35 uA and then -35 uA. The
* integrator keeps its input in balance on average, so the servo's mean
* current is the leak. The ratio of the output step to the change of that
* current is the in-loop DC current gain, and its inverse the leak per g_m.

.include $ROOT/netlist/wire_loads.spice
.param tper = 78.125n
.param iset = 35u
.param gp   = 0.1

vdda  vdda 0 {vdd}
iref  vdda iref 10u
rref  vdda iref 1G
cref  iref 0 2p

xbias  vbp vcg vdda 0                                bias_gm
xdac1  iref s1p s1n u ub v vb vcg vpd vdda 0              rz_dac1
xbref  vpd ib1 ib2 vdda 0                                 bias_ref
xint1  s1p s1n o1p o1n ib1 vcg cm1 cm1 vdda 0         integrator
xwire  u ub v vb vcg vpd ib1 0 0 0 0 0 0 0 0 0 0 0 0 0  wire_loads
vm1p   o1p 0 1.83
vm1n   o1n 0 1.83

* decision alternates every period, window over the last three quarters
vu   u  0 pulse(0 {vdd} {tper/4} 0.2n 0.2n {3*tper/4-0.2n} {2*tper})
vub  ub 0 pulse({vdd} 0 {tper/4} 0.2n 0.2n {3*tper/4-0.2n} {2*tper})
vv   v  0 pulse(0 {vdd} {5*tper/4} 0.2n 0.2n {3*tper/4-0.2n} {2*tper})
vvb  vb 0 pulse({vdd} 0 {5*tper/4} 0.2n 0.2n {3*tper/4-0.2n} {2*tper})

rs1p s1p 0 10meg
rs1n s1n 0 10meg
cs1p s1p 0 2p
cs1n s1n 0 2p

* proportional servo, half its current into each pin
bcp  0 s1p i = -0.5 * gp * (i(vm1p) - i(vm1n) - iset)
bcn  s1n 0 i = -0.5 * gp * (i(vm1p) - i(vm1n) - iset)

.control
set num_threads=1
tran 0.5n 5u
let diff = i(vm1p) - i(vm1n)
meas tran dhi avg diff from=3.75u to=5u
set dhi = "$&dhi"
alterparam iset = -35u
reset
tran 0.5n 5u
let diff = i(vm1p) - i(vm1n)
meas tran dlo avg diff from=3.75u to=5u
* servo currents at the two set points, from its gain of 0.1
let chi = -0.1 * ($dhi - 35e-6)
let clo = -0.1 * (dlo + 35e-6)
let gain = ($dhi - dlo) / abs(chi - clo)
let gain_db = 20 * log10(gain)
let leak = 1000 / gain
echo "inloop_gain_db = $&gain_db"
echo "leak_permille = $&leak"
.endc
.end
