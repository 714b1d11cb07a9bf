* ---------------------------------------------------------------------------
* modulator.spice   RZ sigma-delta modulator, top level above the leaves
* ---------------------------------------------------------------------------
* Leaf cells are netlisted from cells/*.sch. The capacitors named CW are
* estimated wire loads of the routes between blocks, not design elements. The
* routes are not drawn, so the nets that reach the drawn cells (rz_dac1,
* integrator) keep their estimate; the wiring inside those cells comes from
* their extraction.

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
xcmp    o2n o2p strobe comp VDDA VSS                            comparator

* clock path
xlvup   CK4 ckh VDDA VDDD VSS                                   level_up
xphase  ckh comp strobe u ub v vb qh qhb cksh ckshb VDDA VSS    clock_phases
xlvbs   qh qhb BS VDDD VSS                                      level_down
xlvcks  cksh ckshb CKS VDDD VSS                                 level_down

* estimated wire loads
CWu     u      VSS  25f
CWub    ub     VSS  25f
CWv     v      VSS  25f
CWvb    vb     VSS  25f
CWvcg   vcg    VSS  60f
CWvpd   vpd    VSS  40f
CWib1   ib1    VSS  40f
CWib2   ib2    VSS  40f
CWs2p   s2p    VSS  30f
CWs2n   s2n    VSS  30f
CWo2p   o2p    VSS  20f
CWo2n   o2n    VSS  20f
CWckh   ckh    VSS  15f
CWstr   strobe VSS  15f
CWcmp   comp   VSS  10f
CWqh    qh     VSS  10f
CWqhb   qhb    VSS  10f
CWcksh  cksh   VSS  10f
CWckshb ckshb  VSS  10f

.ends modulator
