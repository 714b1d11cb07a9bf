* ---------------------------------------------------------------------------
* wire_loads.spice   estimated loads of the wires between blocks
* ---------------------------------------------------------------------------
* Estimates of the routes between blocks, not design elements. Every bench
* that builds the top level or part of it instantiates this subcircuit on the
* nets it has and ties the others to VSS. The wiring inside the drawn cells
* (rz_dac1, integrator) comes from their extraction.

.subckt wire_loads u ub v vb vcg vpd ib1 ib2 s2p s2n o2p o2n ckh strobe comp qh qhb cksh ckshb VSS

* steering drives
CWu     u      VSS  25f
CWub    ub     VSS  25f
CWv     v      VSS  25f
CWvb    vb     VSS  25f

* bias lines
CWvcg   vcg    VSS  60f
CWvpd   vpd    VSS  40f
CWib1   ib1    VSS  40f
CWib2   ib2    VSS  40f

* second summing node and comparator inputs
CWs2p   s2p    VSS  30f
CWs2n   s2n    VSS  30f
CWo2p   o2p    VSS  20f
CWo2n   o2n    VSS  20f

* clock and decision
CWckh   ckh    VSS  15f
CWstr   strobe VSS  15f
CWcmp   comp   VSS  10f
CWqh    qh     VSS  10f
CWqhb   qhb    VSS  10f
CWcksh  cksh   VSS  10f
CWckshb ckshb  VSS  10f

.ends wire_loads
