* modulator: whole transistor deck at +5 uA differential input
* ---------------------------------------------------------------------------
* modulator.sp   whole modulator on transistors, half-scale DC input
* ---------------------------------------------------------------------------
* 448 periods: 64 to settle, 384 measured. The input is I(INP) - I(INN), so
* +2.5 uA flows into INP and 2.5 uA out of INN. IREF comes from its own bench
* supply, so the power figure holds VDDA and VDDD alone. The bitstream figures
* are computed after the run by tools/modulator_figures.tcl, and the loop model
* starts from states.txt (tools/loop_bench.py).

.include $ROOT/netlist/modulator.spice

* The whole-loop run takes reltol = 1e-3: at 1e-4 it needs 274,000 accepted
* timepoints at typical, over its budget of 250,000, with the same mean.
.options reltol=1e-3

.param tper = 78.125n
.param iin  = 5u

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}

xdut  inp inn iref ck4 bs cks vdda vddd 0  modulator

* input source, 10 MOhm and 2 pF per pin
iinp  0 inp {iin/2}
iinn  inn 0 {iin/2}
rsp   inp 0 10meg
rsn   inn 0 10meg
csp   inp 0 2p
csn   inn 0 2p

* reference, a cascoded source of 1 GOhm and 2 pF
iref  vref iref 10u
rref  vref iref 1G
cref  iref 0 2p

* CK4 at four times fs, 200 ps edges through 100 Ohm
vck   ck4s 0 pulse(0 {vddd} 0 200p 200p {tper/8-200p} {tper/4})
rck   ck4s ck4 100

* one standard-cell input on each output (1.5 fF) and its wire
cbs   bs  0 3f
ccks  cks 0 3f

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
