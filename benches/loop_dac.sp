* loop_dac: charge per period of both DACs with the real clock path
* ---------------------------------------------------------------------------
* loop_dac.sp   DAC pulse charge, window and zero residual
* ---------------------------------------------------------------------------
* Both DACs work into the real integrators as in the modulator, switched by
* the real clock path from CK4. The decision alternates from period to period
* (a toggle at each falling STROBE stands in for the comparator), and a
* proportional servo in the bench holds each integrator near zero output; at
* a gain of 1 it settles within a few periods and leaves the DAC currents, which
* see only the summing nodes, as they are in the loop.
* Zero-volt probes between each DAC and its summing nodes give the DAC
* currents; tools/loop_bench.py takes their charge per period from dac.txt.

.param tper = 78.125n
.param gp   = 1

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}

* reference, a cascoded source of 1 GOhm and 2 pF
iref  vref iref 10u
rref  vref iref 1G
cref  iref 0 2p

* CK4 at four times fs, 200 ps edges through 100 Ohm
vck   ck4s 0 pulse(0 {vddd} 0 200p 200p {tper/8-200p} {tper/4})
rck   ck4s ck4 100

* ---------------------------------------------------------------------------
* Loop blocks, wired as in the top level
* ---------------------------------------------------------------------------
xbias   vbp vcg vdda 0                                  bias_gm
xdac1   iref d1p d1n u ub v vb vcg vpd vdda 0           rz_dac1
xbref   vpd ib1 ib2 vdda 0                              bias_ref
vd1p    d1p s1p 0
vd1n    d1n s1n 0
xint1   s1p s1n o1p o1n ib1 vcg cm1 cm1 vdda 0          integrator
vm1p    o1p s2p 0
vm1n    o1n s2n 0
xdac2   d2p d2n u ub v vb vcg vpd vdda 0                rz_dac2
vd2p    d2p s2p 0
vd2n    d2n s2n 0
xint2   s2p s2n o2p o2n ib2 vcg cm2 cm2 vdda 0          integrator2
vm2p    o2p c2p 0
vm2n    o2n c2n 0
xcmp    c2n c2p cksh cmp vdda 0                         comparator
xlvup   ck4 ckh vdda vddd 0                             level_up
xphase  ckh comp strobe u ub v vb qh qhb cksh ckshb vdda 0  clock_phases
xlvbs   qh qhb bs vddd 0                                level_down
xlvcks  cksh ckshb cks vddd 0                           level_down

* wire loads of the top level, and one standard-cell input on each output
.include $ROOT/netlist/wire_loads.spice
xwire   u ub v vb vcg vpd ib1 ib2 s2p s2n c2p c2n ckh strobe cmp qh qhb cksh ckshb 0  wire_loads
cbs     bs     0  3f
ccks    cks    0  3f

* input source impedance, 10 MOhm and 2 pF per pin
rsp   s1p 0 10meg
rsn   s1n 0 10meg
csp   s1p 0 2p
csn   s1n 0 2p

* An input current iin1 (positive into INP, a parameter of each run) through
* the first summing node, handed back at the integrating node so that it is
* not integrated, as the summing-node sources of loop_integrators.sp do; the
* DAC1 pulse is then taken with the summing node where the input puts it.
ixp   s1p xint1.xp dc {-iin1 / 2}
ixn   xint1.xn s1n dc {-iin1 / 2}

* ---------------------------------------------------------------------------
* Decision pattern
* ---------------------------------------------------------------------------
.include $ROOT/benches/decision_toggle.inc

* ---------------------------------------------------------------------------
* Servos, half their current into each pin
* ---------------------------------------------------------------------------
bs1p  0 s1p i = -0.5 * gp * (i(vm1p) - i(vm1n))
bs1n  s1n 0 i = -0.5 * gp * (i(vm1p) - i(vm1n))
bs2p  0 s2p i = -0.5 * gp * (i(vm2p) - i(vm2n))
bs2n  s2n 0 i = -0.5 * gp * (i(vm2p) - i(vm2n))

* The charge run takes reltol = 1e-3, as the whole-loop run does: against 1e-4
* both DAC levels move by less than 1e-4 of their value, the window by less
* than 4 ps and the zero current by less than 60 pA (6e-6 of full scale) at
* the three corners, in about 55% of the time.
.options reltol=1e-3

.control
set num_threads=1
save v(strobe) i(vd1p) i(vd1n) i(vd2p) i(vd2n) i(vm1p) i(vm1n) i(vm2p) i(vm2n)
* 12 periods, four whole ones from the seventh on measured, in steps of at most
* 0.25 ns; the charge per period is within 1e-5 of its end value after six
tran 0.25n 0.9375u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(strobe) i(vd1p) i(vd1n) i(vd2p) i(vd2n) i(vm1p) i(vm1n) i(vm2p) i(vm2n)
.endc
.end
