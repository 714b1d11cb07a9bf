* clock path from CK4 to the switch drives, BS and CKS
* ---------------------------------------------------------------------------
* clock_path.sp   clock path timing and decision check
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
.param period=78.125n
.csparam period='period'
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vck ck4_source 0 pulse(0 {vddd} 1n 200p 200p '0.125*period - 200p' '0.25*period')
rck ck4_source ck4 100

* ---------------------------------------------------------------------------
* Clock path
* ---------------------------------------------------------------------------
xup ck4 ckh vdda vddd 0 level_up
xph ckh comp strobe u ub v vb qh qhb cksh ckshb vdda 0 clock_phases
xbs qh qhb bs vddd 0 level_down
xcks cksh ckshb cks vddd 0 level_down

* wire loads of the top level
.include $ROOT/netlist/wire_loads.spice
xwire u ub v vb 0 0 0 0 0 0 0 0 ckh strobe comp qh qhb cksh ckshb 0  wire_loads

* ---------------------------------------------------------------------------
* Switch level
* ---------------------------------------------------------------------------
* A replica of the first summing node: the common-gate device on VCG carries
* the integrator's 15 uA and the DAC's continuous 6.67 uA. A diode-connected
* DAC switch on that node draws a tenth of the 6.67 uA source current, so its
* gate gives the level at which a switch turns at this corner. The replica has
* its own supply to keep it out of the VDDA current.
vreplica replica 0 {vdd}
xbias vbp vcg replica 0 bias_gm
isum replica sum 22.34u
xcg 0 vcg sum sum sg13_hv_pmos w=60u l=0.5u ng=1
xturn level level sum sum sg13_hv_pmos w=1u l=0.45u ng=1
iturn level 0 0.667u

* switch gates of both DACs, two in each on every drive line, their sources
* and wells on a copy of the replica's summing node
.subckt switch_gates line sum
xs1 sum line sum sum sg13_hv_pmos w=1u l=0.45u ng=1
xs2 sum line sum sum sg13_hv_pmos w=1u l=0.45u ng=1
xs3 sum line sum sum sg13_hv_pmos w=1u l=0.45u ng=1
xs4 sum line sum sum sg13_hv_pmos w=1u l=0.45u ng=1
.ends switch_gates
esum vsum 0 sum 0 1
xgu  u  vsum switch_gates
xgub ub vsum switch_gates
xgv  v  vsum switch_gates
xgvb vb vsum switch_gates

* the comparator's reset device
xreset 0 cksh 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1

* one standard-cell input each
cbs bs 0 3f
ccks cks 0 3f

* ---------------------------------------------------------------------------
* Comparator model
* ---------------------------------------------------------------------------
.include $ROOT/benches/decision_toggle.inc

.control
set num_threads=1
save v(vdda) v(vddd) v(ck4) v(ckh) v(strobe) v(u) v(ub) v(v) v(vb) v(qh) v(comp) v(bs) v(cks) i(vdda)
+ v(sum) v(level)
* thirteen periods in steps of at most 20 ps
tran 20p 1015.625n 0 20p

* ---------------------------------------------------------------------------
* Crossings
* ---------------------------------------------------------------------------
let quarter = period / 4
let high_level = mean(v(vdda)) / 2
let low_level = mean(v(vddd)) / 2
let points = length(time)
let before = time[0,points-2]
let after = time[1,points-1]
let step = after - before

foreach node u ub v vb strobe ckh qh comp
  let below = v($node)[0,points-2] - high_level
  let above = v($node)[1,points-1] - high_level
  let rise_$node = (below lt 0) * (above ge 0)
  let fall_$node = (below ge 0) * (above lt 0)
  let when_$node = before - below * step / (above - below + (above eq below))
end
foreach node ck4 cks bs
  let below = v($node)[0,points-2] - low_level
  let above = v($node)[1,points-1] - low_level
  let rise_$node = (below lt 0) * (above ge 0)
  let fall_$node = (below ge 0) * (above lt 0)
  let when_$node = before - below * step / (above - below + (above eq below))
end

* steering drives at the switch level, for the make-before-break margin
let switch_level = mean(v(level))
let summing_level = mean(v(sum))
foreach node u ub v vb
  let below = v($node)[0,points-2] - switch_level
  let above = v($node)[1,points-1] - switch_level
  let turn_rise_$node = (below lt 0) * (above ge 0)
  let turn_fall_$node = (below ge 0) * (above lt 0)
  let turn_when_$node = before - below * step / (above - below + (above eq below))
end

* each complement under its pair's name
let rise_bar_u = rise_ub
let fall_bar_u = fall_ub
let when_bar_u = when_ub
let rise_bar_v = rise_vb
let fall_bar_v = fall_vb
let when_bar_v = when_vb
let turn_rise_bar_u = turn_rise_ub
let turn_fall_bar_u = turn_fall_ub
let turn_when_bar_u = turn_when_ub
let turn_rise_bar_v = turn_rise_vb
let turn_fall_bar_v = turn_fall_vb
let turn_when_bar_v = turn_when_vb

* ---------------------------------------------------------------------------
* Period reference
* ---------------------------------------------------------------------------
* Counting starts at the first STROBE rise after two periods, which leaves the
* operating point's counter state well behind.
let failures = 0
let window = rise_strobe * (before ge 2 * period) * (before lt 3 * period)
let found = nint(mean(window) * length(window))
if found ne 1
  echo "Error: no single STROBE rise between two and three periods"
  let failures = failures + 1
end
let start = vecmax(window * when_strobe)

let steering_errors = 0
let q_errors = 0
let setups = 0
let worst_u = 0
let worst_v = 0
let skew = 0
let lead = period
let setup = period
let rise_delay = 0
let fall_delay = 0
let pulses_u = 0
let pulses_v = 0

* ---------------------------------------------------------------------------
* Ten whole periods
* ---------------------------------------------------------------------------
let index = 0
while index lt 10
  let origin = start + index * period
  let opens = (before ge origin + period / 8) * (before lt origin + 3 * period / 8)
  let closes = (before ge origin + 7 * period / 8) * (before lt origin + 9 * period / 8)
  let span = (before ge origin + period / 8) * (before lt origin + 9 * period / 8)

  * decision, q and BS in the middle of the window
  let probe = (time ge origin + 3 * period / 8) * (time lt origin + 3 * period / 8 + 1e-9)
  let expected = (mean(probe * v(comp)) / mean(probe)) gt high_level
  let latched = (mean(probe * v(qh)) / mean(probe)) gt high_level
  let output = (mean(probe * v(bs)) / mean(probe)) gt low_level
  if latched ne expected
    let q_errors = q_errors + 1
  else
    if output ne expected
      let q_errors = q_errors + 1
    end
  end

  * U pulses when q is 1, V when q is 0
  let active = expected
  foreach line u v
    let opened = nint(mean(opens * rise_$line) * length(opens))
    let opened_bar = nint(mean(opens * fall_bar_$line) * length(opens))
    let closed = nint(mean(closes * fall_$line) * length(closes))
    let closed_bar = nint(mean(closes * rise_bar_$line) * length(closes))
    let edges = nint(mean(span * (rise_$line + fall_$line + rise_bar_$line + fall_bar_$line)) * length(span))
    if active eq 0
      if edges ne 0
        let steering_errors = steering_errors + 1
      end
    else
      if (opened ne 1) or (opened_bar ne 1) or (closed ne 1) or (closed_bar ne 1) or (edges ne 4)
        let steering_errors = steering_errors + 1
      else
        let up = vecmax(opens * rise_$line * when_$line)
        let up_bar = vecmax(opens * fall_bar_$line * when_bar_$line)
        let down = vecmax(closes * fall_$line * when_$line)
        let down_bar = vecmax(closes * rise_bar_$line * when_bar_$line)
        let error = down - up - 0.75 * period
        let worst = worst_$line
        if abs(error) gt abs(worst)
          let worst_$line = error
        end
        let pulses_$line = pulses_$line + 1
        foreach gap up-up_bar down_bar-down
          let crossing = $gap
          if abs(crossing) gt skew
            let skew = abs(crossing)
          end
        end

        * a rising line must pass the switch level after its complement's fall
        let opened = nint(mean(opens * turn_rise_$line) * length(opens))
        let opened_bar = nint(mean(opens * turn_fall_bar_$line) * length(opens))
        let closed = nint(mean(closes * turn_fall_$line) * length(closes))
        let closed_bar = nint(mean(closes * turn_rise_bar_$line) * length(closes))
        if (opened ne 1) or (opened_bar ne 1) or (closed ne 1) or (closed_bar ne 1)
          echo "Error: a steering edge of $line without a single crossing of the switch level in period $&index"
          let failures = failures + 1
        else
          let up = vecmax(opens * turn_rise_$line * turn_when_$line)
          let up_bar = vecmax(opens * turn_fall_bar_$line * turn_when_bar_$line)
          let down = vecmax(closes * turn_fall_$line * turn_when_$line)
          let down_bar = vecmax(closes * turn_rise_bar_$line * turn_when_bar_$line)
          foreach gap up-up_bar down_bar-down
            let crossing = $gap
            if crossing lt lead
              let lead = crossing
            end
          end
        end
      end
    end
    let active = 1 - active
  end

  * BS settles before CKS rises
  let sample = rise_cks * (before ge origin + 3 * period / 8) * (before lt origin + 5 * period / 8)
  let found = nint(mean(sample) * length(sample))
  if found ne 1
    echo "Error: no single CKS rise in period $&index"
    let failures = failures + 1
  else
    let clock = vecmax(sample * when_cks)
    let changes = (rise_bs + fall_bs) * (before ge origin - period / 2) * (before lt clock)
    let found = nint(mean(changes) * length(changes))
    if found gt 0
      let margin = clock - vecmax(changes * when_bs)
      let setups = setups + 1
      if margin lt setup
        let setup = margin
      end
    end
  end

  * level_up, each rising and falling CK4 edge
  let quarter_index = 0
  while quarter_index lt 4
    let centre = origin + quarter_index * quarter
    let near = (before ge centre - quarter / 4) * (before lt centre + quarter / 4)
    let input = near * rise_ck4
    let clock = near * rise_ckh
    let found = nint(mean(input) * length(input)) * 10 + nint(mean(clock) * length(clock))
    if found ne 11
      echo "Error: a rising CK4 edge without a single rising CKH"
      let failures = failures + 1
    else
      let delay = vecmax(clock * when_ckh) - vecmax(input * when_ck4)
      if delay gt rise_delay
        let rise_delay = delay
      end
    end
    let near = (before ge centre + quarter / 4) * (before lt centre + 3 * quarter / 4)
    let input = near * fall_ck4
    let clock = near * fall_ckh
    let found = nint(mean(input) * length(input)) * 10 + nint(mean(clock) * length(clock))
    if found ne 11
      echo "Error: a falling CK4 edge without a single falling CKH"
      let failures = failures + 1
    else
      let delay = vecmax(clock * when_ckh) - vecmax(input * when_ck4)
      if delay gt fall_delay
        let fall_delay = delay
      end
    end
    let quarter_index = quarter_index + 1
  end

  let index = index + 1
end

* ---------------------------------------------------------------------------
* VDDA current over the same ten periods
* ---------------------------------------------------------------------------
let supply = -i(vdda)
let whole = (before ge start) * (after le start + 10 * period)
let charge = mean(whole * step * (supply[0,points-2] + supply[1,points-1]) / 2) * length(whole)
let current = charge / (10 * period)

if setups eq 0
  echo "Error: BS never changed before a CKS rise, no setup time"
  let failures = failures + 1
end
if pulses_u eq 0
  echo "Error: U never pulsed cleanly, no window time for U"
  let failures = failures + 1
end
if pulses_v eq 0
  echo "Error: V never pulsed cleanly, no window time for V"
  let failures = failures + 1
end
if (switch_level le 0) or (switch_level ge summing_level)
  echo "Error: switch level outside the range from VSS to the summing node"
  let failures = failures + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
if failures eq 0
  let value = worst_u * 1e9
  echo "u_window_error_ns = $&value"
  let value = worst_v * 1e9
  echo "v_window_error_ns = $&value"
  let value = skew * 1e9
  echo "crossing_skew_ns = $&value"
  echo "summing_node_v = $&summing_level"
  echo "switch_level_v = $&switch_level"
  let value = lead * 1e9
  echo "falling_lead_min_ns = $&value"
  let value = rise_delay * 1e9
  echo "level_up_delay_ns = $&value"
  let value = fall_delay * 1e9
  echo "level_up_fall_delay_ns = $&value"
  let value = setup * 1e9
  echo "bs_setup_ns = $&value"
  echo "q_errors = $&q_errors"
  echo "steering_errors = $&steering_errors"
  let value = current * 1e6
  echo "vdda_current_ua = $&value"
end
.endc
