* modulator_power: whole transistor deck, supply current of each block
* ---------------------------------------------------------------------------
* modulator_power.sp   supply current of each block of the whole modulator
* ---------------------------------------------------------------------------
* The half-scale DC run of modulator.sp for 160 periods, with every block on
* a supply of its own: tools/loop_bench.py (bench power) runs it on a copy of
* netlist/modulator.spice in which each block's VDDA and VDDD pins reach the
* top-level supplies through 0 V sources vsa_BLOCK and vsd_BLOCK, and fills in
* the list of those sources below. The currents are averaged over periods 77
* to 154 (6 to 12 us), after the loop's start.

.include $ROOT/benches/modulator_top.inc

iinp  0 inp {iin/2}
iinn  inn 0 {iin/2}

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd) SUPPLY_SOURCES
tran 1n 12.5u
rusage all
set wr_singlescale
set wr_vecnames
wrdata supplies.txt i(vdda) i(vddd) SUPPLY_SOURCES
.endc
.end
