* loop_integrators: integrator and DAC figures of the loop model
* ---------------------------------------------------------------------------
* loop_integrators.sp   gain, UGF, offset, range, transfer and DAC levels
* ---------------------------------------------------------------------------
* The first integrator drives the second, which drives the comparator, as in
* the modulator. Slow, noiseless servos in the bench hold both outputs at
* their set points, and zero-volt probes between each DAC and its summing
* nodes separate the DAC currents from the integrators' own offsets. Every
* current is differential, P minus N, into the node; the first integrator's
* output current is the second one's input.

.param gs = 1e-4

.param pu = 0
.param pv = 0

vdda  vdda 0 {vdd}
iref  vdda iref 10u
rref  vdda iref 1G
cref  iref 0 2p

xbias  vbp vcg vdda 0                                bias_gm
xdac1  iref d1p d1n u ub v vb vcg vpd vdda 0         rz_dac1
xbref  vpd ib1 ib2 vdda 0                            bias_ref
vd1p   d1p s1p 0
vd1n   d1n s1n 0
xint1  s1p s1n o1p o1n ib1 vcg cm1 cm1 vdda 0        integrator
vm1p   o1p s2p 0
vm1n   o1n s2n 0
xdac2  d2p d2n u ub v vb vcg vpd vdda 0              rz_dac2
vd2p   d2p s2p 0
vd2n   d2n s2n 0
xint2  s2p s2n o2p o2n ib2 vcg cm2 cm2 vdda 0        integrator2
vm2p   o2p c2p 0
vm2n   o2n c2n 0
xcmp   c2n c2p vdda cmp vdda 0                       comparator

* DAC drives, low = on; zero state as set, pu = 1 sinks from SP, pv = 1 from SN
vu   u  0 {pu * vdd}
vub  ub 0 {(1 - pu) * vdd}
vv   v  0 {pv * vdd}
vvb  vb 0 {(1 - pv) * vdd}

* bench source, 10 MOhm and 2 pF per pin, and the AC test current
rs1p s1p 0 10meg
rs1n s1n 0 10meg
cs1p s1p 0 2p
cs1n s1n 0 2p
it1p 0 s1p dc 0 ac 0.5
it1n s1n 0 dc 0 ac 0.5

* servos; each puts -2 gs v(sv) into its integrator's input, gs = 1e-4 written
* out in the control section
f1p  0 sv1 vm1p 1
f1n  sv1 0 vm1n 1
is1  sv1 0 dc 0
cs1  sv1 0 1
rs1  sv1 0 1e6
g1p  s1p 0 sv1 0 {gs}
g1n  0 s1n sv1 0 {gs}
f2p  0 sv2 vm2p 1
f2n  sv2 0 vm2n 1
is2  sv2 0 dc 0
cs2  sv2 0 1
rs2  sv2 0 1e6
g2p  s2p 0 sv2 0 {gs}
g2n  0 s2n sv2 0 {gs}

* summing-node sources, each from a summing node to its own integrating node;
* ngspice takes the integrating node by its hierarchical name on the element
i1p  s1p xint1.xp dc 0
i1n  xint1.xn s1n dc 0
i2p  s2p xint2.xp dc 0
i2n  xint2.xn s2n dc 0

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Quiescent point, DACs in the zero state
* ---------------------------------------------------------------------------
* Values are carried between analyses in variables, because each analysis
* starts a plot of its own.
op
let x1 = i(vm1p) - i(vm1n)
let x2 = i(vm2p) - i(vm2n)
if abs(x1) > 0.2u or abs(x2) > 0.2u
  echo "error: servos missed the zero output"
  quit 1
end
let servo1 = -2e-4 * v(sv1)
let servo2 = -2e-4 * v(sv2)
let dac1z = i(vd1p) - i(vd1n)
let dac2z = i(vd2p) - i(vd2n)
let off1 = -servo1 - dac1z
let off2 = -servo2 - dac2z - x1
let w1 = v(xint1.xp) - v(xint1.xn)
let w2 = v(xint2.xp) - v(xint2.xn)
set zero1 = "$&servo1"
set zero2 = "$&servo2"
* the larger side of the second output pair is what pulls the comparator's
* latch up; its least over the held states is kept from here on
let side2 = abs(i(vm2p))
if abs(i(vm2n)) > side2
  let side2 = abs(i(vm2n))
end
set least2 = "$&side2"
echo "dac1_zero_a = $&dac1z"
echo "dac2_zero_a = $&dac2z"
echo "offset1_a = $&off1"
echo "offset2_a = $&off2"
echo "state1_zero_v = $&w1"
echo "state2_zero_v = $&w2"

* ---------------------------------------------------------------------------
* Gain and unity-gain frequency
* ---------------------------------------------------------------------------
* The second integrator's input is the first one's output, so its gain is
* the ratio of the two output currents. Both gains are kept in
* integrator_ac.txt (frequency, then real and imaginary parts) for the
* datasheet.
ac dec 20 1 100meg
let g1 = (i(vm1p) - i(vm1n)) / (1 - 2e-4 * v(sv1))
let g2 = (i(vm2p) - i(vm2n)) / (i(vm1p) - i(vm1n) - 2e-4 * v(sv2))
let r1 = real(g1)
let r2 = real(g2)
meas ac a1 find vdb(g1) at=10
meas ac a2 find vdb(g2) at=10
meas ac s1 find r1 at=10
meas ac s2 find r2 at=10
meas ac u1 when vdb(g1)=0
meas ac u2 when vdb(g2)=0
let gain1 = s1 / abs(s1) * 10 ^ (a1 / 20)
let gain2 = s2 / abs(s2) * 10 ^ (a2 / 20)
set wr_singlescale
wrdata integrator_ac.txt g1 g2
unset wr_singlescale
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "ugf1_hz = $&u1"
echo "ugf2_hz = $&u2"

* ---------------------------------------------------------------------------
* State voltage per output current
* ---------------------------------------------------------------------------
alter is1 dc = 35u
alter is2 dc = 35u
op
let w1 = v(xint1.xp) - v(xint1.xn)
let w2 = v(xint2.xp) - v(xint2.xn)
set wp1 = "$&w1"
set wp2 = "$&w2"
alter is1 dc = -35u
alter is2 dc = -35u
op
let k1 = 70u / ($wp1 - v(xint1.xp) + v(xint1.xn))
let k2 = 70u / ($wp2 - v(xint2.xp) + v(xint2.xn))
echo "state1_a_per_v = $&k1"
echo "state2_a_per_v = $&k2"

* ---------------------------------------------------------------------------
* Output range
* ---------------------------------------------------------------------------
* The range is the largest set point, in both directions, at which the servo
* still holds the output and the DC gain from the last point stays above 20 dB.
foreach sign 1 -1
  set last1 = 0
  set last2 = 0
  set base1 = $zero1
  set base2 = $zero2
  set held1 = 1
  set held2 = 1
  foreach level 40e-6 60e-6 80e-6 100e-6 120e-6 140e-6 160e-6
    let target = $sign * $level
    alter is1 dc = target
    alter is2 dc = target
    op
    let target = $sign * $level
    let y1 = i(vm1p) - i(vm1n)
    let y2 = i(vm2p) - i(vm2n)
    let in1 = -2e-4 * v(sv1)
    let in2 = -2e-4 * v(sv2) + y1
    let step1 = abs(target - $sign * $last1) / (abs(in1 - ($base1)) + 1e-15)
    let step2 = abs(target - $sign * $last2) / (abs(in2 - ($base2)) + 1e-15)
    let good1 = $held1 * (abs(y1 - target) lt 0.5e-6) * (step1 gt 10)

    let good2 = $held2 * (abs(y2 - target) lt 0.5e-6) * (step2 gt 10)
    if good1 > 0
      set last1 = $level
      set base1 = "$&in1"
    else
      set held1 = 0
    end
    if good2 > 0
      set last2 = $level
      set base2 = "$&in2"
      let side2 = abs(i(vm2p))
      if abs(i(vm2n)) > side2
        let side2 = abs(i(vm2n))
      end
      if side2 < $least2
        set least2 = "$&side2"
      end
    else
      set held2 = 0
    end
  end
  if $sign = 1
    set range1p = $last1
    set range2p = $last2
  else
    set range1n = $last1
    set range2n = $last2
  end
end
let range1 = $range1p
let range2 = $range2p
if $range1n < $range1p
  let range1 = $range1n
end
if $range2n < $range2p
  let range2 = $range2n
end
echo "range1_a = $&range1"
echo "range2_a = $&range2"
echo "least_high_side2_a = $least2"

* ---------------------------------------------------------------------------
* Large-signal transfer
* ---------------------------------------------------------------------------
* State rows: set point, then output current, state voltage and holding input
* of each integrator. Rows beyond the range, where the servo lets go, are
* dropped by tools/loop_bench.py.
foreach level -140e-6 -120e-6 -100e-6 -80e-6 -60e-6 -40e-6 -20e-6 0 20e-6 40e-6 60e-6 80e-6 100e-6 120e-6 140e-6
  alter is1 dc = $level
  alter is2 dc = $level
  op
  let y1 = i(vm1p) - i(vm1n)
  let y2 = i(vm2p) - i(vm2n)
  let w1 = v(xint1.xp) - v(xint1.xn)
  let w2 = v(xint2.xp) - v(xint2.xn)
  let in1 = -2e-4 * v(sv1)
  let in2 = -2e-4 * v(sv2) + y1
  echo "state_row $level $&y1 $&w1 $&in1 $&y2 $&w2 $&in2"
end

* Summing rows: the differential current pushed through each cascode (3 uA
* and 8 uA a step), the holding input and the summing-node voltage. With the
* state held, the change of the holding input is the current that the node
* loses to the input source and the DAC. Node 1 stays within 24 uA because
* its cascode cuts off near 30 uA.
alter is1 dc = 0
alter is2 dc = 0
foreach step -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8
  let through1 = $step * 3e-6
  let through2 = $step * 8e-6
  let half1 = -through1 / 2
  let half2 = -through2 / 2
  alter i1p dc = half1
  alter i1n dc = half1
  alter i2p dc = half2
  alter i2n dc = half2
  op
  let through1 = $step * 3e-6
  let through2 = $step * 8e-6
  let in1 = -2e-4 * v(sv1)
  let in2 = -2e-4 * v(sv2) + i(vm1p) - i(vm1n)
  let node1 = v(s1p) - v(s1n)
  let node2 = v(s2p) - v(s2n)
  echo "summing_row $&through1 $&in1 $&node1 $&through2 $&in2 $&node2"
end
alter i1p dc = 0
alter i1n dc = 0
alter i2p dc = 0
alter i2n dc = 0

* ---------------------------------------------------------------------------
* Static DAC levels, both decisions
* ---------------------------------------------------------------------------
alter is1 dc = 0
alter is2 dc = 0
alterparam pu = 1
alterparam pv = 0
reset
op
let d1h = i(vd1p) - i(vd1n)
let d2h = i(vd2p) - i(vd2n)
set d1h = "$&d1h"
set d2h = "$&d2h"
alterparam pu = 0
alterparam pv = 1
reset
op
let d1l = i(vd1p) - i(vd1n)
let d2l = i(vd2p) - i(vd2n)
echo "dac1_high_static_a = $d1h"
echo "dac1_low_static_a = $&d1l"
echo "dac2_high_static_a = $d2h"
echo "dac2_low_static_a = $&d2l"
.endc
.end
