* bias_startup: constant-gm bias start-up with its loads
* ---------------------------------------------------------------------------
* bias_startup.sp   bias start-up on a slow and a fast VDDA ramp
* ---------------------------------------------------------------------------
* The bias drives both integrators and both DACs, with the DACs in their zero
* state. Probe devices in the bench turn each bias line into a current. The
* figure of one ramp is the time from its end until every probe current stays
* within 2% of its final value. VDDA ramps in 100 us and then in 1 us, because
* the slow ramp lets the bias settle on the way up, and settle_us is the worse.

.include $ROOT/netlist/wire_loads.spice
.param ramp = 100u
.csparam ramp = 'ramp'

vdda  vdda 0 pwl(0 0 {ramp} {vdd})
iref  vdda iref 10u
rref  vdda iref 1G
cref  iref 0 2p

xbias  vbp vcg vdda 0                                    bias_gm
xdac1  iref s1p s1n 0 vdda 0 vdda vcg vpd vdda 0          rz_dac1
xbref  vpd ib1 ib2 vdda 0                                 bias_ref
xint1  s1p s1n s2p s2n ib1 vcg cm1 cm1 vdda 0         integrator
xdac2  s2p s2n 0 vdda 0 vdda vcg vpd vdda 0               rz_dac2
xint2  s2p s2n o2p o2n ib2 vcg cm2 cm2 vdda 0            integrator2
xwire  0 0 0 0 vcg vpd ib1 ib2 s2p s2n o2p o2n 0 0 0 0 0 0 0 0  wire_loads
vo2p   o2p 0 {vdd/2}
vo2n   o2n 0 {vdd/2}
rs1p   s1p 0 10meg
rs1n   s1n 0 10meg
cs1p   s1p 0 2p
cs1n   s1n 0 2p

* probes, one per bias line
xpbp   pbp vbp vdda vdda sg13_hv_pmos w=13.3u l=10u
vpbp   pbp 0 0
xpcg   pcg vcg 0 0 sg13_hv_nmos w=1.5u l=2u
vpcg   vdda pcg 0
xppd   ppd vpd vdda vdda sg13_hv_pmos w=6u l=10u
vppd   ppd 0 0
xpib1  pib1 ib1 vdda vdda sg13_hv_pmos w=13.5u l=10u
vpib1  pib1 0 0
xpib2  pib2 ib2 vdda vdda sg13_hv_pmos w=18u l=10u
vpib2  pib2 0 0

.control
set num_threads=1
set worst = -1
foreach length 100u 1u
  alterparam ramp = $length
  reset
  let tend = $length
  let tstop = $length + 30u
  let tstep = $length / 1000
  tran $&tstep $&tstop
  foreach p vpbp vpcg vppd vpib1 vpib2
    let ip = abs(i($p))
    let last = ip[length(ip) - 1]
    if last < 1u
      echo "error: bias line of probe $p did not start after the $length ramp"
      quit 1
    end
    let out = (abs(ip / last - 1) gt 0.02) * time
    let late = vecmax(out) - tend
    if late < 0
      let late = 0
    end
    let late_us = late * 1e6
    echo "settle of $p after the $length ramp: $&late_us us"
    let w = $worst
    if late_us > w
      set worst = "$&late_us"
    end
  end
end
echo "settle_us = $worst"
.endc
.end
