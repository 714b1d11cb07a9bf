// ---------------------------------------------------------------------------
// loop_model.sv   real-number second-order RZ loop
// ---------------------------------------------------------------------------

module loop_model;

    // -----------------------------------------------------------------------
    // Block figures
    // -----------------------------------------------------------------------

    real tper;
    real ugf1_hz;
    real ugf2_hz;
    real leak1;
    real leak2;
    real range1_a;
    real range2_a;
    real offset1_a;
    real offset2_a;
    real cmp_offset_a;
    real dac1_high_a;
    real dac1_low_a;
    real dac1_zero_a;
    real dac2_high_a;
    real dac2_low_a;
    real dac2_zero_a;
    real out1_k2_per_a;
    real out1_k3_per_a2;
    real loss1_k1;
    real loss1_k2_per_a;
    real loss1_k3_per_a2;
    real loss1_span_a;
    real loss2_k1;
    real loss2_k2_per_a;
    real loss2_k3_per_a2;
    real loss2_span_a;
    real dac1_k1_per_a;
    real dac1_k2_per_a2;
    real dac1_follow;
    real window_start_s;
    real window_width_s;
    real input_dc_a;
    real input_amp_a;
    real input_freq_hz;
    real jitter_rms_s;
    longint unsigned jitter_seed;

    localparam int  STEPS        = 16;
    localparam int  SERIES_TERMS = 14;
    localparam real PI           = 3.14159265358979323846;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    real x1, x2, noise_a;
    int  period;

    // Pulse of the current decision and the tail of the previous one, in
    // time from the start of the current period
    real pulse_rise, pulse_fall, pulse_level1, pulse_level2;
    real tail_rise, tail_fall, tail_level1, tail_level2;

    real step_s, w1, w2, rate1, rate2;
    longint unsigned jitter_state;

    // -----------------------------------------------------------------------
    // Set-up
    // -----------------------------------------------------------------------

    task automatic configure;
        step_s = tper / STEPS;
        w1     = 2.0 * PI * ugf1_hz;
        w2     = 2.0 * PI * ugf2_hz;
        rate1  = w1 * leak1;
        rate2  = w2 * leak2;
        jitter_state = jitter_seed;

        pulse_rise   = 0.0;
        pulse_fall   = 0.0;
        pulse_level1 = 0.0;
        pulse_level2 = 0.0;
        noise_a      = 0.0;
        period       = 0;
    endtask

    // -----------------------------------------------------------------------
    // Jitter source
    // -----------------------------------------------------------------------

    // splitmix64, so that a seed gives the same edges under any simulator
    function automatic longint unsigned next_random;
        longint unsigned z;
        jitter_state = jitter_state + 64'h9E3779B97F4A7C15;
        z = jitter_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform;
        return (real'(next_random() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian;
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    function automatic real edge_jitter;
        if (jitter_rms_s > 0.0)
            return jitter_rms_s * gaussian();
        return 0.0;
    endfunction

    // -----------------------------------------------------------------------
    // Input source
    // -----------------------------------------------------------------------

    // Mean of the input over [start, stop), exact for the sine
    function automatic real input_mean(real start, real stop);
        real omega, half;
        if (input_amp_a == 0.0 || input_freq_hz == 0.0)
            return input_dc_a;
        omega = 2.0 * PI * input_freq_hz;
        half  = 0.5 * omega * (stop - start);
        return input_dc_a + input_amp_a * $sin(0.5 * omega * (start + stop)) * $sin(half) / half;
    endfunction

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------

    function automatic bit compare;
        return x2 + cmp_offset_a > 0.0;
    endfunction

    // -----------------------------------------------------------------------
    // DACs
    // -----------------------------------------------------------------------

    function automatic real dac1_level(bit decision);
        return decision ? dac1_high_a : dac1_low_a;
    endfunction

    // DAC1's pulse over its zero-state current while the input current u also
    // runs through its summing node: it scales by 1 + k1 u + k2 u^2, and a
    // current that follows the input, the same for both decisions, adds to
    // it. The zero-state current's own change with u is in loss1.
    function automatic real dac1_pulse(real pulse, real source_a);
        return pulse * (1.0 + dac1_k1_per_a * source_a + dac1_k2_per_a2 * source_a * source_a)
             + dac1_follow * source_a;
    endfunction

    function automatic real dac2_level(bit decision);
        return decision ? dac2_high_a : dac2_low_a;
    endfunction

    // -----------------------------------------------------------------------
    // Window
    // -----------------------------------------------------------------------

    // Edges that land within a hair of a step boundary are put on it, because
    // decimal figures such as T/4 would otherwise leave femtosecond slivers.
    function automatic real snapped(real moment);
        real boundary;
        boundary = $floor(moment / step_s + 0.5) * step_s;
        if (moment - boundary < 1.0e-6 * step_s && boundary - moment < 1.0e-6 * step_s)
            return boundary;
        return moment;
    endfunction

    // An edge that would come before its own decision is held at the
    // decision, and a pulse is cut where the period after it ends.
    task automatic open_window(bit decision);
        real rise, fall;
        tail_rise   = snapped(pulse_rise - tper);
        tail_fall   = snapped(pulse_fall - tper);
        tail_level1 = pulse_level1;
        tail_level2 = pulse_level2;

        rise = window_start_s + edge_jitter();
        fall = window_start_s + window_width_s + edge_jitter();
        rise = snapped(rise < 0.0 ? 0.0 : rise);
        fall = snapped(fall < rise ? rise : fall);
        if (fall > 2.0 * tper)
            fall = 2.0 * tper;

        pulse_rise   = rise;
        pulse_fall   = fall;
        pulse_level1 = dac1_level(decision);
        pulse_level2 = dac2_level(decision);
    endtask

    // -----------------------------------------------------------------------
    // Integrators
    // -----------------------------------------------------------------------

    // phi(z) = (1 - exp(-z)) / z
    function automatic real phi(real z);
        real sum;
        sum = 1.0;
        for (int n = SERIES_TERMS; n >= 1; n--)
            sum = 1.0 - z * sum / (n + 1);
        return sum;
    endfunction

    // psi(alpha, beta) = sum over n of h_n(-alpha, -beta) / (n + 2)!, the
    // double integral of exp(-beta (1 - s)) exp(-alpha r) over 0 <= r <= s <= 1
    function automatic real psi(real alpha, real beta);
        real sum, term, power, factorial;
        sum       = 0.5;
        term      = 1.0;
        power     = 1.0;
        factorial = 2.0;
        for (int n = 1; n <= SERIES_TERMS; n++) begin
            power     = -beta * power;
            term      = -alpha * term + power;
            factorial = factorial * (n + 2);
            sum       = sum + term / factorial;
        end
        return sum;
    endfunction

    function automatic real clip(real value, real limit);
        if (value > limit)
            return limit;
        if (value < -limit)
            return -limit;
        return value;
    endfunction

    // Output current of the first integrator against its state
    function automatic real output1(real state);
        return state + out1_k2_per_a * state * state + out1_k3_per_a2 * state * state * state;
    endfunction

    // Current that a summing node loses to its source and DAC conductances
    // against the current through it. The fit holds only over its span, so
    // the current is clipped there.
    function automatic real loss(real current, real k1, real k2, real k3, real span);
        real held;
        held = clip(current, span);
        return k1 * held + k2 * held * held + k3 * held * held * held;
    endfunction

    // Both integrators over a span with constant summing-node currents,
    // offsets included, exact with leak when the transfer is linear:
    //   dx1/dt = w1 (sum1 - loss1(sum1) - leak1 x1)
    //   dx2/dt = w2 (y1 + sum2 - loss2(y1 + sum2) - leak2 x2)
    //   y1     = x1 + k2 x1^2 + k3 x1^3
    // The bend of y1 and the second loss are taken at the middle of the span
    // and held over it.
    task automatic integrate(real span, real sum1, real sum2);
        real into1, into2, slope1, next1, middle1, current1, next2;
        into1  = sum1 - loss(sum1, loss1_k1, loss1_k2_per_a, loss1_k3_per_a2, loss1_span_a);
        slope1 = w1 * into1 - rate1 * x1;
        if (rate1 == 0.0)
            next1 = x1 + slope1 * span;
        else
            next1 = x1 + slope1 * span * phi(rate1 * span);

        middle1  = 0.5 * (x1 + next1);
        current1 = output1(middle1);
        into2    = current1 - middle1 + sum2
                 - loss(current1 + sum2, loss2_k1, loss2_k2_per_a, loss2_k3_per_a2, loss2_span_a);

        if (rate1 == 0.0 && rate2 == 0.0)
            next2 = x2 + w2 * (x1 + into2) * span + 0.5 * w2 * slope1 * span * span;
        else
            next2 = x2 + (w2 * (x1 + into2) - rate2 * x2) * span * phi(rate2 * span)
                  + w2 * slope1 * span * span * psi(rate1 * span, rate2 * span);
        x1 = clip(next1, range1_a);
        x2 = clip(next2, range2_a);
    endtask

    // -----------------------------------------------------------------------
    // One period
    // -----------------------------------------------------------------------

    function automatic bit covers(real time_s, real rise, real fall);
        return time_s >= rise && time_s < fall;
    endfunction

    task automatic integrate_span(real start, real stop);
        real middle, origin, into1, into2, source_a;
        middle = 0.5 * (start + stop);
        origin = period * tper;
        into1  = dac1_zero_a;
        into2  = dac2_zero_a;

        // Pulses that overlap add, which only a full-period window with
        // jitter can give
        source_a = input_mean(origin + start, origin + stop);
        if (covers(middle, tail_rise, tail_fall)) begin
            into1 += dac1_pulse(tail_level1 - dac1_zero_a, source_a);
            into2 += tail_level2 - dac2_zero_a;
        end
        if (covers(middle, pulse_rise, pulse_fall)) begin
            into1 += dac1_pulse(pulse_level1 - dac1_zero_a, source_a);
            into2 += pulse_level2 - dac2_zero_a;
        end
        into1 += source_a + noise_a + offset1_a;
        into2 += offset2_a;
        integrate(stop - start, into1, into2);
    endtask

    // Runs from the decision at the start of the period to the next one.
    // A step is cut at every pulse edge that falls inside it.
    task automatic run_period(bit decision);
        real edges [4];
        real here, boundary, swap;
        int  next;

        open_window(decision);
        edges[0] = tail_rise;
        edges[1] = tail_fall;
        edges[2] = pulse_rise;
        edges[3] = pulse_fall;
        for (int i = 1; i < 4; i++)
            for (int j = i; j > 0 && edges[j] < edges[j - 1]; j--) begin
                swap         = edges[j];
                edges[j]     = edges[j - 1];
                edges[j - 1] = swap;
            end

        here = 0.0;
        next = 0;
        for (int step = 1; step <= STEPS; step++) begin
            boundary = step * step_s;
            while (next < 4 && edges[next] < boundary) begin
                if (edges[next] > here) begin
                    integrate_span(here, edges[next]);
                    here = edges[next];
                end
                next++;
            end
            integrate_span(here, boundary);
            here = boundary;
        end
        period++;
    endtask

endmodule
