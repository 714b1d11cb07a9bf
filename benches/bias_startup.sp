* bias_startup: constant-gm bias start-up with its loads
* ---------------------------------------------------------------------------
* bias_startup.sp   bias start-up on a 100 us VDDA ramp
* ---------------------------------------------------------------------------
* The bias drives both integrators and both DACs, with the DACs in their zero
* state. Probe devices in the bench turn each bias line into a current. The
* figure is the time from the end of the ramp until every probe current stays
* within 2% of its final value.

.include $ROOT/netlist/modulator.spice

vdda  vdda 0 pwl(0 0 100u {vdd})
iref  vdda iref 10u
rref  vdda iref 1G
cref  iref 0 2p

xbias  vbp vbt vcg vdda 0                                bias_gm
xdac1  iref s1p s1n 0 vdda 0 vdda vcg vpd vdda 0          rz_dac1
xint1  s1p s1n s2p s2n vbp vbt vcg cm1 cm1 vdda 0         integrator
xdac2  s2p s2n 0 vdda 0 vdda vcg vpd vdda 0               rz_dac2
xint2  s2p s2n o2p o2n vdda vbt vcg cm2 cm2 vdda 0        integrator
vo2p   o2p 0 {vdd/2}
vo2n   o2n 0 {vdd/2}
rs1p   s1p 0 10meg
rs1n   s1n 0 10meg
cs1p   s1p 0 2p
cs1n   s1n 0 2p

* probes, one per bias line
xpbp   pbp vbp vdda vdda sg13_hv_pmos w=13.3u l=10u
vpbp   pbp 0 0
xpbt   pbt vbt vdda vdda sg13_hv_pmos w=16u l=10u
vpbt   pbt 0 0
xpcg   pcg vcg 0 0 sg13_hv_nmos w=1.5u l=2u
vpcg   vdda pcg 0
xppd   ppd vpd vdda vdda sg13_hv_pmos w=6u l=10u
vppd   ppd 0 0

.control
set num_threads=1
tran 0.1u 130u
set worst = -1
let tend = 100u
foreach p vpbp vpbt vpcg vppd
  let ip = abs(i($p))
  let last = ip[length(ip) - 1]
  if last < 1u
    echo "error: bias line of probe $p did not start"
    quit 1
  end
  let out = (abs(ip / last - 1) gt 0.02) * time
  let late = vecmax(out) - tend
  if late < 0
    let late = 0
  end
  let late_us = late * 1e6
  echo "settle of $p: $&late_us us"
  let w = $worst
  if late_us > w
    set worst = "$&late_us"
  end
end
echo "settle_us = $worst"
.endc
.end
