* ---------------------------------------------------------------------------
* modulator_top.inc   whole modulator with its bench sources and loads
* ---------------------------------------------------------------------------
* Shared by the whole-modulator decks, which add the input current sources
* (iinp into INP, iinn out of INN) and the analysis. IREF comes from its own
* bench supply, so the power figure holds VDDA and VDDD alone.

.include $ROOT/netlist/modulator.spice
.include $ROOT/netlist/wire_loads.spice

.param tper = 78.125n

* The whole-loop runs take reltol = 1e-3: at 1e-4 the DC run needs 274,000
* accepted timepoints at typical, over its budget of 250,000, with the same
* mean.
.options reltol=1e-3

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vref  vref 0 {vdd}

xdut  inp inn iref ck4 bs cks vdda vddd 0  modulator

* The counter latches, the decision register, the steering pairs and the
* comparator each have more than one DC solution, and from a poor guess the
* operating point fails, so it starts from one consistent state: the counter
* in Q2, the comparator in reset and q = 0.
.nodeset v(xdut.xphase.s1x)=0 v(xdut.xphase.a)={vdd} v(xdut.ckshb)=0 v(xdut.cksh)={vdd}
+        v(xdut.strobe)=0 v(xdut.xphase.m1x)=0 v(xdut.xphase.m1y)={vdd}
+        v(xdut.xphase.m2x)={vdd} v(xdut.xphase.m2y)=0 v(xdut.qh)=0 v(xdut.qhb)={vdd}
+        v(xdut.xphase.wb)=0 v(xdut.xphase.w)={vdd} v(xdut.u)=0 v(xdut.ub)={vdd}
+        v(xdut.v)={vdd} v(xdut.vb)=0

* wire loads between the blocks
xwire xdut.u xdut.ub xdut.v xdut.vb xdut.vcg xdut.vpd xdut.ib1 xdut.ib2 xdut.s2p xdut.s2n
+     xdut.o2p xdut.o2n xdut.ckh xdut.strobe xdut.comp xdut.qh xdut.qhb xdut.cksh xdut.ckshb 0
+     wire_loads

* input source impedance, 10 MOhm and 2 pF per pin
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
