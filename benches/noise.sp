* noise: input-referred noise of the first integrator with its DAC
* ---------------------------------------------------------------------------
* noise.sp   first integrator and DAC1, input-referred noise estimate
* ---------------------------------------------------------------------------
* The figure is a .noise estimate: ngspice has no periodic noise analysis.
* The DAC is run in its zero state (first quarter of each period) and in a
* pulse state (last three quarters), and the two powers are weighted 1/4 and
* 3/4. A noiseless servo in the bench balances the DC of the pulse state.
* One test source drives half its current into INP and half out of INN, so the
* figure refers to the differential input I(INP) - I(INN). The input-referred
* density of each state is written to noise_zero.txt and noise_pulse.txt, from
* which the loop model's noise sequence is shaped.

.include $ROOT/netlist/wire_loads.spice
.param gs = 1e-4

vdda  vdda 0 {vdd}
vhi   hi   0 {vdd}
iref  vdda iref 10u
rref  vdda iref 1G noisy=0
cref  iref 0 2p

xbias  vbp vcg vdda 0                                bias_gm
xdac1  iref s1p s1n u ub v vb vcg vpd vdda 0              rz_dac1
xbref  vpd ib1 ib2 vdda 0                                 bias_ref
xint1  s1p s1n o1p o1n ib1 vcg cm1 cm1 vdda 0         integrator
vm1p   o1p s2p 0
vm1n   o1n s2n 0
xdac2  s2p s2n 0 hi 0 hi vcg vpd vdda 0                   rz_dac2
xint2  s2p s2n o2p o2n ib2 vcg cm2 cm2 vdda 0          integrator2
vm2p   o2p c2p 0
vm2n   o2n c2n 0
xcmp   c2n c2p vdda cmp vdda 0                            comparator
xwire  0 0 0 0 vcg vpd ib1 ib2 s2p s2n c2p c2n 0 0 cmp 0 0 0 0 0  wire_loads

* DAC state: zero state as set here, pulse state by alter below
vu   u  0 0
vub  ub 0 {vdd}
vv   v  0 0
vvb  vb 0 {vdd}

* bench source, noiseless so that the figure is the IP's own
rs1p s1p 0 10meg noisy=0
rs1n s1n 0 10meg noisy=0
cs1p s1p 0 2p
cs1n s1n 0 2p
vtst t 0 dc 0 ac 1
gtp  0 tp t 0 0.5
vtp  tp s1p 0
vtn  s1n tn 0
gtn  tn 0 t 0 0.5

* noiseless servos
f1p  0 sv1 vm1p 1
f1n  sv1 0 vm1n 1
cs1  sv1 0 1
rs1  sv1 0 1e6 noisy=0
g1p  s1p 0 sv1 0 {gs}
g1n  0 s1n sv1 0 {gs}
f2p  0 sv2 vm2p 1
f2n  sv2 0 vm2n 1
cs2  sv2 0 1
rs2  sv2 0 1e6 noisy=0
g2p  s2p 0 sv2 0 {gs}
g2n  0 s2n sv2 0 {gs}

* differential output current as a voltage, 1 V per A
hp   op 0 vm1p 1
hn   on 0 vm1n 1

.control
set num_threads=1
destroy all
op
let e1 = abs(i(vm1p) - i(vm1n))
if e1 > 0.2u
  echo "error: servo did not settle in the zero state"
  quit 1
end
let supply = v(vdda)
set supply = "$&supply"
ac lin 1 1k 1k
let scale = real(i(vtp) + i(vtn))
echo "input_scale = $&scale"
noise v(op, on) vtst dec 50 20 50k
setplot noise1
wrdata noise_zero.txt inoise_spectrum
setplot noise2
let zero_na = inoise_total * 1e9
set zero = "$&zero_na"
echo "zero state: $zero nA rms"

destroy all
alter vu  dc = $supply
alter vub dc = 0
op
let e1 = abs(i(vm1p) - i(vm1n))
if e1 > 0.2u
  echo "error: servo did not settle in the pulse state"
  quit 1
end
noise v(op, on) vtst dec 50 20 50k
setplot noise1
wrdata noise_pulse.txt inoise_spectrum
setplot noise2
let pulse_na = inoise_total * 1e9
set pulse = "$&pulse_na"
echo "pulse state: $pulse nA rms"

let total = sqrt(0.25 * $zero ^ 2 + 0.75 * $pulse ^ 2)
echo "input_rms_zero_na = $zero"
echo "input_rms_pulse_na = $pulse"
echo "input_rms_na = $&total"
.endc
.end
