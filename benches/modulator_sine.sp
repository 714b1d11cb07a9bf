* modulator_sine: whole transistor deck with a sine input
* ---------------------------------------------------------------------------
* modulator_sine.sp   whole modulator on transistors, sine input
* ---------------------------------------------------------------------------
* 64 periods at zero input to settle, then the sine of peak iamp
* (I(INP) - I(INN)) at fsig for 2048 periods. Both come from the run's header
* (tools/loop_bench.py gives -3 dBFS at 12.5 kHz, two whole cycles).

.include $ROOT/benches/modulator_top.inc

.param tsine = {64 * tper}

iinp  0 inp sin(0 {iamp/2} {fsig} {tsine})
iinn  inn 0 sin(0 {iamp/2} {fsig} {tsine})

.control
set num_threads=1
save v(bs) v(cks) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn) v(xdut.strobe)
tran 1n 165u
rusage all
set wr_singlescale
set wr_vecnames
wrdata bitstream.txt v(bs) v(cks)
wrdata states.txt v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn) v(xdut.strobe)
.endc
.end
