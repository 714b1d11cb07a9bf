* bench_fixed_wire_load.sp   a bench that puts fixed loads on nets between blocks
* Test input of tests/test_wire_loads.py: cu and cstrobe must be found; cbs on
* the standard-cell output and the wire_loads instance are allowed.
.include $ROOT/netlist/wire_loads.spice
xup ck4 ckh vdda vddd 0 level_up
xph ckh comp strobe u ub v vb qh qhb cksh ckshb vdda 0 clock_phases
xwire u ub v vb 0 0 0 0 0 0 0 0 ckh strobe comp qh qhb cksh ckshb 0  wire_loads
cu u 0 32f
cstrobe xdut.strobe 0
+ 20f
cbs bs 0 3f
.end
