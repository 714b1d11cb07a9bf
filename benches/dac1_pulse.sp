* dac1_pulse: first DAC differential pulse per IREF, cell alone
* ---------------------------------------------------------------------------
* dac1_pulse.sp   DAC1 pulse current against 4/3 of IREF
* ---------------------------------------------------------------------------
* The summing nodes are held at the typical integrator input voltage, and
* VCG comes from a bench source that puts the dump node near that voltage.
* The difference of I(SP) - I(SN) between the two decisions is 4 Iref1, so
* per IREF it is 4/3 for the 12 : 8 mirror. Each state keeps only its
* distance from -4/3 or +4/3, because a variable set from a vector keeps six
* digits. The zero state is printed too, without mismatch, to show the
* systematic residual of the drawn cell.

.param vsum = 1.83
.param vcgb = 1.12
.param pu   = 1
.param pv   = 0

vdda  vdda 0 {vdd}
iref  vdda iref 10u
rref  vdda iref 1G
cref  iref 0 2p
vcg   vcg  0 {vcgb}

xdac1  iref sp sn u ub v vb vcg vpd vdda 0  rz_dac1
vsp    sp 0 {vsum}
vsn    sn 0 {vsum}

* switch drives, low = on; pu = 1, pv = 0 is the decision that sinks from SP
vu   u  0 {pu * vdd}
vub  ub 0 {(1 - pu) * vdd}
vv   v  0 {pv * vdd}
vvb  vb 0 {(1 - pv) * vdd}

.control
set num_threads=1
op
let iin  = 10u + (v(vdda) - v(iref)) / 1G
let dpos = (i(vsp) - i(vsn)) / iin + 4 / 3
set dpos = "$&dpos"
alterparam pu = 0
alterparam pv = 1
reset
op
let iin  = 10u + (v(vdda) - v(iref)) / 1G
let dneg = (i(vsp) - i(vsn)) / iin - 4 / 3
set dneg = "$&dneg"
alterparam pv = 0
reset
op
let unit  = 6.6667e-6
let resid = 100 * (i(vsp) - i(vsn)) / unit
let ratio = 4 / 3 + (($dneg) - ($dpos)) / 2
let error = 37.5 * (($dneg) - ($dpos))
echo "pulse_ratio = $&ratio"
echo "pulse_error_pct = $&error"
echo "zero_residual_pct = $&resid"
print v(xdac1.dump) v(iref) v(vpd)
.endc
.end
