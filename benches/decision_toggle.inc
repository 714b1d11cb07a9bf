* ---------------------------------------------------------------------------
* decision_toggle.inc   bench stand-in for the comparator's decision
* ---------------------------------------------------------------------------
* The decision toggles at each falling STROBE, so it alternates from period to
* period whatever state the counter starts in. It drives the COMP input of
* clock_phases through 10 kOhm, 3 ns after STROBE rises.
astrobe [strobe] [strobe_logic] strobe_bridge
.model strobe_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
ainvert strobe_logic strobe_low inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
atoggle decision_low strobe_low null null decision decision_low toggle
.model toggle d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
agate [strobe_logic decision] comp_logic latency
.model latency d_and(rise_delay=3n fall_delay=0.5n)
acomp [comp_logic] [comp_source] comp_bridge
.model comp_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
rcomp comp_source comp 10k
