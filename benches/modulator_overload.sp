* modulator_overload: whole transistor deck, overload then half scale
* ---------------------------------------------------------------------------
* modulator_overload.sp   overload recovery of the whole modulator
* ---------------------------------------------------------------------------
* The input iover (I(INP) - I(INN)) is held for the first 64 periods, then
* steps in 1 ns to iin; 320 periods follow the step. Both come from the run's
* header (tools/loop_bench.py gives 15 uA and 5 uA, 1.5 and 0.5 of full scale).

.include $ROOT/benches/modulator_top.inc

.param tstep = {64 * tper}

iinp  0 inp pwl(0 {iover/2} {tstep} {iover/2} {tstep + 1n} {iin/2})
iinn  inn 0 pwl(0 {iover/2} {tstep} {iover/2} {tstep + 1n} {iin/2})

.control
set num_threads=1
save v(bs) v(cks) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn) v(xdut.strobe)
tran 1n 30u
rusage all
set wr_singlescale
set wr_vecnames
wrdata bitstream.txt v(bs) v(cks)
wrdata states.txt v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn) v(xdut.strobe)
.endc
.end
