* integrator_ac: open-loop current gain of both integrators
* ---------------------------------------------------------------------------
* integrator_ac.sp   integrator gain and unity-gain frequency
* ---------------------------------------------------------------------------
* Each integrator is measured with the bench source at its input and its next
* stage at its output. A slow, noiseless servo in the bench holds the output
* current at its set point, and the gain is taken as the output current over
* all the current injected at the input, so the servo does not bias it.
*
* The summing-node set points carry the largest input current that the loop
* gives each integrator at -3 dBFS, its DAC level plus the previous state's
* peak with 20% added (24.5 uA and 60.8 uA differential). The bench passes it
* through the common-gate devices and takes it back at the integrating nodes,
* so the stacks see it while the state stays at the output set point. A
* common-gate device that turns off loses its side's input, so the gain with
* the summing-node current falls by up to 6 dB below the gain at the same
* output without it; the largest such fall is printed for each integrator.

.include $ROOT/netlist/wire_loads.spice
.param csrc = 2p
.param gs   = 1e-4
.param isum1 = 24.5u
.param isum2 = 60.8u
.csparam isum1 = 'isum1'
.csparam isum2 = 'isum2'

vdda  vdda 0 {vdd}
vhi   hi   0 {vdd}
iref  vdda irefa 10u
rref  vdda irefa 1G
cref  irefa 0 2p

* ---------------------------------------------------------------------------
* Chain A: first integrator into the second
* ---------------------------------------------------------------------------
xbiasa  vbpa vcga vdda 0                                    bias_gm
xdac1a  irefa s1p s1n 0 hi 0 hi vcga vpda vdda 0             rz_dac1
xbrefa  vpda ib1a ib2a vdda 0                                bias_ref
xint1a  s1p s1n o1p o1n ib1a vcga cm1a cm1a vdda 0      integrator
vm1p    o1p s2ap 0
vm1n    o1n s2an 0
xdac2a  s2ap s2an 0 hi 0 hi vcga vpda vdda 0                 rz_dac2
xint2a  s2ap s2an o2ap o2an ib2a vcga cm2a cm2a vdda 0       integrator2
xcmpa   c2an c2ap vdda cmpa vdda 0                           comparator
xwirea  0 0 0 0 vcga vpda ib1a ib2a s2ap s2an c2ap c2an 0 0 cmpa 0 0 0 0 0  wire_loads

rs1p  s1p 0 10meg noisy=0
rs1n  s1n 0 10meg noisy=0
cs1p  s1p 0 {csrc}
cs1n  s1n 0 {csrc}
it1p  0 s1p dc 0 ac 0.5
it1n  s1n 0 dc 0 ac 0.5

* summing-node current, in at one node and back out at its integrating node
ih1p  xint1a.xp s1p dc 0
ih1n  s1n xint1a.xn dc 0

* servo of the first integrator
f1p   0 sv1 vm1p 1
f1n   sv1 0 vm1n 1
is1   sv1 0 dc 0
cs1   sv1 0 1
rs1   sv1 0 1e6 noisy=0
g1p   s1p 0 sv1 0 {gs}
g1n   0 s1n sv1 0 {gs}

* servo of the loading second integrator, held at zero output
vm2ap o2ap c2ap 0
vm2an o2an c2an 0
f2ap  0 sv2a vm2ap 1
f2an  sv2a 0 vm2an 1
cs2a  sv2a 0 1
rs2a  sv2a 0 1e6 noisy=0
g2ap  s2ap 0 sv2a 0 {gs}
g2an  0 s2an sv2a 0 {gs}

* ---------------------------------------------------------------------------
* Chain B: second integrator from the bench source into the comparator
* ---------------------------------------------------------------------------
xbiasb  vbpb vcgb vdda 0                                    bias_gm
xdac1b  irefb d1bp d1bn 0 hi 0 hi vcgb vpdb vdda 0           rz_dac1
xbrefb  vpdb ib1b ib2b vdda 0                                bias_ref
iref2   vdda irefb 10u
vd1bp   d1bp 0 1.8
vd1bn   d1bn 0 1.8
xdac2b  s2bp s2bn 0 hi 0 hi vcgb vpdb vdda 0                 rz_dac2
xint2b  s2bp s2bn o2bp o2bn ib2b vcgb cm2b cm2b vdda 0       integrator2
vm2bp   o2bp c2bp 0
vm2bn   o2bn c2bn 0
xcmpb   c2bn c2bp vdda cmpb vdda 0                           comparator
xwireb  0 0 0 0 vcgb vpdb ib1b ib2b s2bp s2bn c2bp c2bn 0 0 cmpb 0 0 0 0 0  wire_loads

rs2p  s2bp 0 10meg noisy=0
rs2n  s2bn 0 10meg noisy=0
cs2p  s2bp 0 {csrc}
cs2n  s2bn 0 {csrc}
it2p  0 s2bp dc 0 ac 0.5
it2n  s2bn 0 dc 0 ac 0.5

ih2p  xint2b.xp s2bp dc 0
ih2n  s2bn xint2b.xn dc 0

f2bp  0 sv2b vm2bp 1
f2bn  sv2b 0 vm2bn 1
is2   sv2b 0 dc 0
cs2b  sv2b 0 1
rs2b  sv2b 0 1e6 noisy=0
g2bp  s2bp 0 sv2b 0 {gs}
g2bn  0 s2bn sv2b 0 {gs}

.control
set num_threads=1
set count = 0
set loss1 = 0
set loss2 = 0
let half1 = isum1 / 2
let half2 = isum2 / 2
foreach iset 0 35u -35u
  foreach dir 0 1 -1
    destroy all
    alter is1 dc = $iset
    alter is2 dc = $iset
    let h1 = $dir * half1
    let h2 = $dir * half2
    alter ih1p dc = h1
    alter ih1n dc = h1
    alter ih2p dc = h2
    alter ih2n dc = h2
    op
    let e1 = abs(i(vm1p) - i(vm1n) - $iset)
    let e2 = abs(i(vm2bp) - i(vm2bn) - $iset)
    if e1 > 0.2u
      echo "error: first integrator servo missed output $iset, summing-node direction $dir"
      quit 1
    end
    if e2 > 0.2u
      echo "error: second integrator servo missed output $iset, summing-node direction $dir"
      quit 1
    end
    ac dec 20 1 100meg
    let g1 = (i(vm1p) - i(vm1n)) / (1 - 2 * 1e-4 * v(sv1))
    let g2 = (i(vm2bp) - i(vm2bn)) / (1 - 2 * 1e-4 * v(sv2b))
    let r1 = real(g1)
    let r2 = real(g2)
    meas ac a1 find vdb(g1) at=10
    meas ac a2 find vdb(g2) at=10
    meas ac s1 find r1 at=10
    meas ac s2 find r2 at=10
    let a1s = a1 * s1 / abs(s1)
    let a2s = a2 * s2 / abs(s2)
    echo "gain at output $iset, summing-node direction $dir: first $&a1s dB, second $&a2s dB"
    if $dir = 0
      set base1 = "$&a1s"
      set base2 = "$&a2s"
    else
      let d1 = $base1 - a1s
      let d2 = $base2 - a2s
      let l1 = $loss1
      let l2 = $loss2
      if d1 > l1
        set loss1 = "$&d1"
      end
      if d2 > l2
        set loss2 = "$&d2"
      end
    end
    if $count = 0
      meas ac u1 when vdb(g1)=0
      meas ac u2 when vdb(g2)=0
      let u1m = u1 / 1e6
      let u2m = u2 / 1e6
      set ugf1 = "$&u1m"
      set ugf2 = "$&u2m"
      set g1min = "$&a1s"
      set g2min = "$&a2s"
    else
      let m1 = $g1min
      let m2 = $g2min
      if a1s < m1
        set g1min = "$&a1s"
      end
      if a2s < m2
        set g2min = "$&a2s"
      end
    end
    let n = $count + 1
    set count = "$&n"
  end
end
if $count = 9
  echo "dc_gain1_db = $g1min"
  echo "dc_gain2_db = $g2min"
  echo "ugf1_mhz = $ugf1"
  echo "ugf2_mhz = $ugf2"
  echo "summing_loss1_db = $loss1"
  echo "summing_loss2_db = $loss2"
end
.endc
.end
