* cmfb_loop: loop gain of each integrator's common-mode feedback
* ---------------------------------------------------------------------------
* cmfb_loop.sp   common-mode feedback stability of both integrators
* ---------------------------------------------------------------------------
* The loop is opened where the cell brings it out (CMS drives, CMC loads)
* with a series voltage probe and a shunt current probe, two AC runs each.
* From the two runs the return ratio with both sides loaded is
*   T = (1 - vy1 - iy2) / (vy1 + iy2)
* where vy1 is the CMC voltage with the voltage probe driven and iy2 the
* current into CMC with the current probe driven.

.include $ROOT/netlist/wire_loads.spice
.param gs = 1e-4

vdda  vdda 0 {vdd}
vhi   hi   0 {vdd}
iref  vdda iref 10u
rref  vdda iref 1G
cref  iref 0 2p

xbias  vbp vcg vdda 0                                bias_gm
xdac1  iref s1p s1n 0 hi 0 hi vcg vpd vdda 0              rz_dac1
xbref  vpd ib1 ib2 vdda 0                                 bias_ref
xint1  s1p s1n o1p o1n ib1 vcg cms1 cmc1 vdda 0       integrator
vm1p   o1p s2p 0
vm1n   o1n s2n 0
xdac2  s2p s2n 0 hi 0 hi vcg vpd vdda 0                   rz_dac2
xint2  s2p s2n o2p o2n ib2 vcg cms2 cmc2 vdda 0        integrator2
vm2p   o2p c2p 0
vm2n   o2n c2n 0
xcmp   c2n c2p vdda cmp vdda 0                            comparator
xwire  0 0 0 0 vcg vpd ib1 ib2 s2p s2n c2p c2n 0 0 cmp 0 0 0 0 0  wire_loads

* bench source
rs1p s1p 0 10meg
rs1n s1n 0 10meg
cs1p s1p 0 2p
cs1n s1n 0 2p

* loop probes
vinj1 cmc1 cms1 dc 0 ac 0
iinj1 0 cms1 dc 0 ac 0
vinj2 cmc2 cms2 dc 0 ac 0
iinj2 0 cms2 dc 0 ac 0

* differential servos hold the integrators in their linear range
f1p  0 sv1 vm1p 1
f1n  sv1 0 vm1n 1
cs1  sv1 0 1
rs1  sv1 0 1e6
g1p  s1p 0 sv1 0 {gs}
g1n  0 s1n sv1 0 {gs}
f2p  0 sv2 vm2p 1
f2n  sv2 0 vm2n 1
cs2  sv2 0 1
rs2  sv2 0 1e6
g2p  s2p 0 sv2 0 {gs}
g2n  0 s2n sv2 0 {gs}

.control
set num_threads=1
op
let e1 = abs(i(vm1p) - i(vm1n))
let e2 = abs(i(vm2p) - i(vm2n))
if e1 > 0.2u
  echo "error: first integrator servo did not settle"
  quit 1
end
if e2 > 0.2u
  echo "error: second integrator servo did not settle"
  quit 1
end

* first integrator
alter vinj1 acmag = 1
ac dec 40 1k 1g
let vy1 = v(cmc1)
set run1 = $curplot
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 40 1k 1g
let iy2 = -i(vinj1)
let t1 = (1 - {$run1}.vy1 - iy2) / ({$run1}.vy1 + iy2)
meas ac fc1 when vdb(t1)=0
meas ac ph1 find vp(t1) when vdb(t1)=0
let pm1 = 180 + ph1 * 180 / pi
alter iinj1 acmag = 0
echo "pm1_deg = $&pm1"

* second integrator
alter vinj2 acmag = 1
ac dec 40 1k 1g
let vy1 = v(cmc2)
set run1 = $curplot
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 1k 1g
let iy2 = -i(vinj2)
let t2 = (1 - {$run1}.vy1 - iy2) / ({$run1}.vy1 + iy2)
meas ac fc2 when vdb(t2)=0
meas ac ph2 find vp(t2) when vdb(t2)=0
let pm2 = 180 + ph2 * 180 / pi
echo "pm2_deg = $&pm2"
.endc
.end
