* bench_no_wire_loads.sp   a bench that joins two blocks without the wire loads
* Test input of tests/test_wire_loads.py.
xup ck4 ckh vdda vddd 0 level_up
xph ckh comp strobe u ub v vb qh qhb cksh ckshb vdda 0 clock_phases
cbs bs 0 3f
.end
