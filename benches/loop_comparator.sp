* loop_comparator: input offset of the latched current comparator
* ---------------------------------------------------------------------------
* loop_comparator.sp   comparator offset from a slow input ramp
* ---------------------------------------------------------------------------
* The difference I_P - I_N of the currents pulled from the comparator inputs
* ramps from -16 uA to +16 uA over 128 periods at 40 uA common mode, as the
* second integrator's output pair draws them. tools/loop_bench.py takes the
* offset from the first period whose decision is 1, so the step is 0.25 uA.
* The comparator's offset is divided by the gain of both integrators ahead of
* it, so this step is fine enough for the loop.

.param tper = 78.125n

vdda     vdda    0  {vdd}
vstrobe  strobe  0  pulse(0 {vdd} 20n 200p 200p {tper/2-200p} {tper})
ereset   reset   0  vdda strobe 1

xdut     ip in reset comp vdda 0  comparator

* next stage gate and the wire loads
xgate    0 comp 0 0  sg13_hv_nmos w=1u l=1u ng=1
.include $ROOT/netlist/wire_loads.spice
xwire    0 0 0 0 0 0 0 0 0 0 in ip 0 0 comp 0 0 reset 0 0  wire_loads

* ramp, held over each period from the middle of its reset phase
bpull_p  ip  0  i = 40u + 8u * (floor((time - 60n) / tper) / 64 - 1)
bpull_n  in  0  i = 40u - 8u * (floor((time - 60n) / tper) / 64 - 1)

* drains of the integrator output pair
cdrain_p ip  0  20f
cdrain_n in  0  20f

.control
set num_threads=1
save v(strobe) v(comp)
tran 0.1n 10.15625u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(strobe) v(comp)
.endc
.end
