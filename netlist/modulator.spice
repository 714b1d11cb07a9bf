* ---------------------------------------------------------------------------
* modulator.spice   RZ sigma-delta modulator, top level above the leaves
* ---------------------------------------------------------------------------
* Leaf cells are netlisted from cells/*.sch. The file holds the blocks alone,
* and the benches add the wire loads of netlist/wire_loads.spice.

.subckt modulator INP INN IREF CK4 BS CKS VDDA VDDD VSS

* bias and first integrator
xbias   vbp vcg VDDA VSS                                       bias_gm
xdac1   IREF INP INN u ub v vb vcg vpd VDDA VSS                 rz_dac1
xbref   vpd ib1 ib2 VDDA VSS                                    bias_ref
xint1   INP INN s2p s2n ib1 vcg cm1 cm1 VDDA VSS            integrator

* second integrator; the comparator takes its output pair current
xdac2   s2p s2n u ub v vb vcg vpd VDDA VSS                      rz_dac2
xint2   s2p s2n o2p o2n ib2 vcg cm2 cm2 VDDA VSS                integrator2

* decision: int2 ON carries the positive state, so it feeds the comparator's IP
xcmp    o2n o2p cksh comp VDDA VSS                              comparator

* clock path
xlvup   CK4 ckh VDDA VDDD VSS                                   level_up
xphase  ckh comp strobe u ub v vb qh qhb cksh ckshb VDDA VSS    clock_phases
xlvbs   qh qhb BS VDDD VSS                                      level_down
xlvcks  cksh ckshb CKS VDDD VSS                                 level_down


.ends modulator
