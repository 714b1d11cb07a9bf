* dac_residual: first DAC residual current in the zero state
* ---------------------------------------------------------------------------
* dac_residual.sp   DAC1 zero-interval residual, differential
* ---------------------------------------------------------------------------
* The summing nodes are held at the typical integrator input voltage. In the
* zero state each side has its continuous PMOS source and its A source on, so
* the two sides carry only their mismatch.

.include $ROOT/netlist/wire_loads.spice
.param vsum = 1.83

vdda  vdda 0 {vdd}
vhi   hi   0 {vdd}
iref  vdda iref 10u
rref  vdda iref 1G
cref  iref 0 2p

xbias  vbp vcg vdda 0                      bias_gm
xdac1  iref sp sn 0 hi 0 hi vcg vpd vdda 0      rz_dac1
xwire  0 0 0 0 vcg vpd 0 0 0 0 0 0 0 0 0 0 0 0 0 0  wire_loads
vsp    sp 0 {vsum}
vsn    sn 0 {vsum}

.control
set num_threads=1
op
let unit = 6.6667e-6
let resid = 100 * (i(vsp) - i(vsn)) / unit
let common = 100 * (i(vsp) + i(vsn)) / (2 * unit)
echo "common_pct = $&common"
echo "residual_pct = $&resid"
.endc
.end
