* comparator transient bench
* ---------------------------------------------------------------------------
* comparator_tran.sp   latched current comparator decisions and supply
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, strobe and load
* ---------------------------------------------------------------------------
vdda     vdda    0  {vdd}
vstrobe  strobe  0  pulse(0 {vdd} 20n 200p 200p 38.8625n 78.125n)
ereset   reset   0  vdda strobe 1

xdut     ip in reset comp vdda 0  comparator

* Next stage gate and the wire loads
xgate    0 comp 0 0  sg13_hv_nmos w=1u l=1u ng=1
.include $ROOT/netlist/wire_loads.spice
xwire    0 0 0 0 0 0 0 0 0 0 in ip 0 0 comp 0 0 reset 0 0  wire_loads

* ---------------------------------------------------------------------------
* Input currents
* ---------------------------------------------------------------------------
* Currents step in the middle of the reset phase, one pair a period.
*   period     0     1     2     3     4     5     6     7     8     9    10    11    12
*   I_P uA  40.1  39.9  42.5  37.5  40.1  10.1   9.9  70.1  69.9    75  39.9     5  40.1
*   I_N uA  39.9  40.1  37.5  42.5  39.9   9.9  10.1  69.9  70.1     5  40.1    75  39.9
ipull_p  ip  0  pwl(0          40.1u
+                   78.0938n   40.1u   79.0938n   39.9u
+                   156.2188n  39.9u   157.2188n  42.5u
+                   234.3438n  42.5u   235.3438n  37.5u
+                   312.4688n  37.5u   313.4688n  40.1u
+                   390.5938n  40.1u   391.5938n  10.1u
+                   468.7188n  10.1u   469.7188n  9.9u
+                   546.8438n  9.9u    547.8438n  70.1u
+                   624.9688n  70.1u   625.9688n  69.9u
+                   703.0938n  69.9u   704.0938n  75u
+                   781.2188n  75u     782.2188n  39.9u
+                   859.3438n  39.9u   860.3438n  5u
+                   937.4688n  5u      938.4688n  40.1u)
ipull_n  in  0  pwl(0          39.9u
+                   78.0938n   39.9u   79.0938n   40.1u
+                   156.2188n  40.1u   157.2188n  37.5u
+                   234.3438n  37.5u   235.3438n  42.5u
+                   312.4688n  42.5u   313.4688n  39.9u
+                   390.5938n  39.9u   391.5938n  9.9u
+                   468.7188n  9.9u    469.7188n  10.1u
+                   546.8438n  10.1u   547.8438n  69.9u
+                   624.9688n  69.9u   625.9688n  70.1u
+                   703.0938n  70.1u   704.0938n  5u
+                   781.2188n  5u      782.2188n  40.1u
+                   859.3438n  40.1u   860.3438n  75u
+                   937.4688n  75u     938.4688n  39.9u)

* Drains of the integrator output pair
cdrain_p ip  0  20f
cdrain_n in  0  20f

.control
set num_threads=1
save v(vdda) v(strobe) v(comp) v(ip) v(in) v(xdut.sense_n) i(vdda)
tran 20p 1035.8n 0 50p

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
* Every meas writes to /dev/null, because signoff reads each "name = number"
* line of the log as a figure.
compose expected values 1 0 1 0 1 1 0 1 0 1 0 0 1
compose small    values 1 1 0 0 1 1 1 1 1 0 1 0 1
let periods = length(expected)
let period  = 78.125n
let half    = v(vdda)[0] / 2
let high    = 0.8 * v(vdda)[0]
let low     = 0.2 * v(vdda)[0]

let strobe_times  = vector(periods)
let wrong         = 0
let reset_high    = 0
let slowest       = 0
let failed_sample = 0
let failed_edge   = 0
let p = 0
while p < periods
  let k = p + 1
  let strobe_time = -1
  meas tran strobe_time when v(strobe)=$&half rise=$&k > /dev/null
  if strobe_time < 0
    let failed_sample = failed_sample + 1
  end
  let strobe_times[p] = strobe_time

* sample at T/8
  let sample_time = strobe_time + period / 8
  let level = -1
  meas tran level find v(comp) at=$&sample_time > /dev/null
  if level < -0.5
    let failed_sample = failed_sample + 1
  end
  if expected[p] = 1
    if level < high
      let wrong = wrong + 1
    end
  else
    if level > low
      let wrong = wrong + 1
    end
  end

* COMP while STROBE is low
  let idle_time = strobe_time - period / 8
  let level = -1
  meas tran level find v(comp) at=$&idle_time > /dev/null
  if level < -0.5
    let failed_sample = failed_sample + 1
  end
  if level > low
    let reset_high = reset_high + 1
  end

* A 0 decision leaves COMP low, so its latch time is read at SENSE_N,
* the mirror of SENSE_P one inverter ahead of COMP.
  if small[p] = 1
    let edge = -1
    if expected[p] = 1
      meas tran edge when v(comp)=$&half rise=1 td=$&strobe_time > /dev/null
    else
      meas tran edge when v(xdut.sense_n)=$&half fall=1 td=$&strobe_time > /dev/null
    end
    if edge < 0
      let failed_edge = failed_edge + 1
    end
    if edge - strobe_time > slowest
      let slowest = edge - strobe_time
    end
  end
  let p = p + 1
end

* ---------------------------------------------------------------------------
* Input nodes with 75 uA pulled
* ---------------------------------------------------------------------------
let failed_floor = 0
let window_a = strobe_times[9]  - period / 4 + 1n
let window_b = strobe_times[10] - period / 4 - 1n
let floor_p  = -1
meas tran floor_p min v(ip) from=$&window_a to=$&window_b > /dev/null
let window_a = strobe_times[11] - period / 4 + 1n
let window_b = strobe_times[12] - period / 4 - 1n
let floor_n  = -1
meas tran floor_n min v(in) from=$&window_a to=$&window_b > /dev/null
if floor_p < 0
  let failed_floor = 1
end
if floor_n < 0
  let failed_floor = 1
end
let lowest = floor_p
if floor_n < floor_p
  let lowest = floor_n
end

* ---------------------------------------------------------------------------
* Kickback in the 0.2 uA periods at 40 uA
* ---------------------------------------------------------------------------
let kick     = abs(v(ip) - v(in))
let window_a = strobe_times[0]
let window_b = strobe_times[2] - period / 4 - 1n
let kick_max = -1
meas tran kick_max max kick from=$&window_a to=$&window_b > /dev/null

* ---------------------------------------------------------------------------
* Supply current over periods 1 to 4
* ---------------------------------------------------------------------------
* The window spans four whole periods between current steps, where the inputs
* draw exactly 80 uA from VDDA through the diodes. That part is subtracted.
let window_a = strobe_times[1] - period / 4 - 1n
let window_b = strobe_times[5] - period / 4 - 1n
let supply   = 1
meas tran supply avg i(vdda) from=$&window_a to=$&window_b > /dev/null

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The windows above hang on the strobe times, so a missed strobe voids them all.
if failed_sample = 0
  echo "wrong_decisions = $&wrong"
  echo "comp_high_in_reset = $&reset_high"
end
if failed_sample + failed_edge = 0
  let decision_ns = slowest * 1e9
  echo "decision_time_ns = $&decision_ns"
end
if failed_sample + failed_floor = 0
  echo "input_min_v = $&lowest"
end
if failed_sample = 0 & supply < 0
  let supply_ua = -supply * 1e6 - 80
  echo "supply_current_ua = $&supply_ua"
end
if failed_sample = 0 & kick_max >= 0
  let kickback_mv = kick_max * 1e3
  echo "kickback_mv = $&kickback_mv"
end
.endc
.end
