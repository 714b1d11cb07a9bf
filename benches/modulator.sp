* modulator: whole transistor deck at a DC input
* ---------------------------------------------------------------------------
* modulator.sp   whole modulator on transistors, DC input
* ---------------------------------------------------------------------------
* 448 periods: 64 to settle, 384 measured. The input iin is I(INP) - I(INN),
* half of it into INP and half out of INN; it comes from the run's header
* (tools/loop_bench.py gives 5 uA, half scale, unless the run sets iin). The
* bitstream figures are computed after the run by tools/modulator_figures.tcl,
* and the loop model starts from states.txt.

.include $ROOT/benches/modulator_top.inc

iinp  0 inp {iin/2}
iinn  inn 0 {iin/2}

.control
set num_threads=1
save v(bs) v(cks) v(iref) v(vdda) v(vddd) i(vdda) i(vddd) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn) v(xdut.u) v(xdut.v) v(xdut.strobe) v(inp) v(inn)
tran 1n 35u
rusage all
meas tran ia avg i(vdda) from=5u to=35u
meas tran id avg i(vddd) from=5u to=35u
meas tran vi avg v(iref) from=5u to=35u
meas tran va avg v(vdda) from=5u to=35u
meas tran vd avg v(vddd) from=5u to=35u
let pw = -(ia * va + id * vd) * 1000
echo "power_mw = $&pw"
echo "iref_pin_v = $&vi"
* bitstream.txt feeds the figures; states.txt keeps both integrator states and
* the steering drives for a look at the waveform
set wr_singlescale
set wr_vecnames
wrdata bitstream.txt v(bs) v(cks)
wrdata states.txt v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn) v(xdut.u) v(xdut.v) v(xdut.strobe)
.endc
.end
