`timescale 1ps / 1fs

// Real-number model of the analog top: reference, lock-point trim, PFD and pump, loop filter,
// ring, divider, DTC, bang-bang sampler, ring-tap sampler and lock window, with the figures of
// one corner's fit. A single
// process runs the blocks as a list of timed events. Between events the filter follows the
// exact solution of its state equations and the ring phase is the exact integral of its
// frequency, so no fixed step is taken and the edge times carry no step error.
module nutiq_analog (
    output logic       ref_clk,
    output logic       fb_clk,
    output logic       bb_late,
    output logic       ring_late,
    output logic       in_window,
    input  logic [4:0] band,
    input  logic [4:0] div_ratio,
    input  logic [7:0] dtc_code,
    input  logic       dtc_range,
    input  logic       preset,
    input  logic       gear,
    input  logic       bias_start,
    input  logic [1:0] cp_trim,
    input  logic [7:0] lock_trim,
    input  logic       lock
);

    import nutiq_model_pkg::*;

    localparam real NEVER = 1.0e30;
    localparam real PI = 3.14159265358979323846;

    // Flop clock-to-output of the logic, the sampler and the window cell. The logic's RTL
    // has no delays, so its outputs are read this long after each of its clock edges.
    localparam real CLOCK_TO_OUT = 30.0e-12;
    // the divider output stays high for this many ring cycles
    localparam real FB_HIGH_CYCLES = 4.0;

    // scenario
    real ref_period, ref_start, step_s, pm_amp_s, pm_freq_hz, nf_step_scale;
    real ripple_amp_v, ripple_freq_hz, vctrl_start, start_error_s, hold_vctrl_v;
    int  step_edge, nf_step_edge, step_after_lock, nf_step_after_lock, start_band;
    bit  start_locked, placed, after_lock, hold_vctrl;

    // fitted blocks
    real vdd, vpreset, c1, c2, r_filter, g_preset, supply_sens;
    real ring_v [0:RING_POINTS-1];
    real ring_f [0:BANDS-1][0:RING_POINTS-1];
    real ring_m [0:BANDS-1][0:RING_POINTS-1];
    real pfd_ref_delay, pfd_fb_delay, pfd_reset, div_delay;
    real pfd_intrinsic, pfd_offset, pfd_offset_gear;
    real trim_shift [0:TRIM_CODES-1];
    real cp_up [0:3];
    real cp_dn [0:3];
    real gear_ratio, r_nominal, bbpd_offset, window_early, window_late;
    real dtc_offset [0:1];
    real dtc_lsb [0:1];
    real dtc_inl [0:2*DTC_CODES-1];
    real dtc_supply;
    int  bb_latency;

    // Filter and ring state at the start of the running segment. Inside it,
    // vctrl(x) = wa + wb x + wc1 exp(-ws1 x) + wc2 exp(-ws2 x) with x = t - seg_start,
    // and the C1 node likewise with ua, ub, uc1, uc2.
    real seg_start, v_ctrl, v_c1, theta;
    real wa, wb, wc1, ws1, wc2, ws2;
    real ua, ub, uc1, uc2;
    real p0, p1, p2;

    // blocks' own state
    real pump_current;
    bit  up, dn, preset_on, gear_on, bias_start_on;
    logic [1:0] trim_now;
    logic [7:0] lock_trim_now;
    logic [4:0] band_now;
    real count_target;
    int  ratio_now;
    int  ref_index, fb_index;
    bit  late_pipe [0:7];
    bit  tap_pipe [0:7];
    bit  window_a, window_b, window_a_next, window_b_next, late_next, tap_next;
    bit  vctrl_outside, vctrl_off_range;
    real now;

    // pending events
    real t_ref_rise, t_ref_fall, t_div, t_fb_rise, t_fb_fall;
    real t_pfd_ref, t_pfd_fb, t_pfd_reset, t_late;
    real t_window_a, t_window_b, t_window_a_out, t_window_b_out;
    real sample_queue [0:15];
    int  samples;

    // scenario plusargs

    function automatic real real_arg(input string name, input real default_value);
        real value;
        string format;
        format = {name, "=%f"};
        return $value$plusargs(format, value) ? value : default_value;
    endfunction

    function automatic int int_arg(input string name, input int default_value);
        int value;
        string format;
        format = {name, "=%d"};
        return $value$plusargs(format, value) ? value : default_value;
    endfunction

    // reference edge k, with phase step, emulated N.f step and phase modulation

    function automatic real ref_time(input int k);
        real base;
        base = (k <= nf_step_edge) ? k * ref_period
             : nf_step_edge * ref_period + (k - nf_step_edge) * ref_period * nf_step_scale;
        return ref_start + base + ((k >= step_edge) ? step_s : 0.0)
             + pm_amp_s * $sin(2.0 * PI * pm_freq_hz * base);
    endfunction

    function automatic bit ref_high_at(input real t);
        for (int k = ref_index - 3; k <= ref_index + 1; k++)
            if (k >= 0 && t >= ref_time(k) && t < ref_time(k) + ref_period / 2.0)
                return 1;
        return 0;
    endfunction

    function automatic real supply_at(input real t);
        return vdd + ripple_amp_v * $sin(2.0 * PI * ripple_freq_hz * t);
    endfunction

    // integrals over 0..x of exp(-s t) and t exp(-s t), with series for small s x

    function automatic real exp_integral(input real s, input real x);
        real y = s * x;
        if (y < 1.0e-3)
            return x * (1.0 - y / 2.0 + y * y / 6.0 - y * y * y / 24.0);
        return (1.0 - $exp(-y)) / s;
    endfunction

    function automatic real ramp_exp_integral(input real s, input real x);
        real y = s * x;
        if (y < 1.0e-2)
            return x * x * (0.5 - y / 3.0 + y * y / 8.0 - y * y * y / 30.0);
        return (1.0 - $exp(-y) * (1.0 + y)) / (s * s);
    endfunction

    // filter

    function automatic real vctrl_at(input real x);
        return wa + wb * x + wc1 * $exp(-ws1 * x) + wc2 * $exp(-ws2 * x);
    endfunction

    function automatic real c1_node_at(input real x);
        return ua + ub * x + uc1 * $exp(-ws1 * x) + uc2 * $exp(-ws2 * x);
    endfunction

    // Coefficients of the segment that starts from v_ctrl and v_c1 with the present pump
    // current, R and preset switch. Without the preset the charge ramps and the voltage
    // across R relaxes with R C1 C2 / (C1 + C2). With it the system has two real poles and
    // settles at vpreset plus the pump current times the preset resistance.
    task automatic plan_filter();
        real total, tau, across, across_final, charge;
        real m11, m12, m21, m22, mean, spread, lambda1, lambda2, w1, w2, final_v, k1, k2;
        if (!preset_on) begin
            total = c1 + c2;
            tau = r_filter * c1 * c2 / total;
            across = v_ctrl - v_c1;
            across_final = pump_current * tau / c2;
            charge = c1 * v_c1 + c2 * v_ctrl;
            wa = (charge + c1 * across_final) / total;
            ua = (charge - c2 * across_final) / total;
            wb = pump_current / total;
            ub = wb;
            wc1 = c1 * (across - across_final) / total;
            uc1 = -c2 * (across - across_final) / total;
            ws1 = 1.0 / tau;
            wc2 = 0.0;
            uc2 = 0.0;
            ws2 = 0.0;
        end else begin
            m11 = -(1.0 / r_filter + g_preset) / c2;
            m12 = 1.0 / (r_filter * c2);
            m21 = 1.0 / (r_filter * c1);
            m22 = -1.0 / (r_filter * c1);
            mean = (m11 + m22) / 2.0;
            spread = $sqrt(mean * mean - (m11 * m22 - m12 * m21));
            lambda1 = mean - spread;
            lambda2 = mean + spread;
            w1 = 1.0 / (1.0 + lambda1 * r_filter * c1);
            w2 = 1.0 / (1.0 + lambda2 * r_filter * c1);
            final_v = vpreset + pump_current / g_preset;
            k1 = ((v_c1 - final_v) - w2 * (v_ctrl - final_v)) / (w1 - w2);
            k2 = (v_ctrl - final_v) - k1;
            wa = final_v;
            ua = final_v;
            wb = 0.0;
            ub = 0.0;
            wc1 = k1;
            uc1 = k1 * w1;
            ws1 = -lambda1;
            wc2 = k2;
            uc2 = k2 * w2;
            ws2 = -lambda2;
        end
    endtask

    // ring

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // Not-a-knot cubic spline through the band's measured points, held as the second
    // derivative at each point.
    task automatic spline_moments(input int b);
        real a [0:RING_POINTS-1][0:RING_POINTS-1];
        real rhs [0:RING_POINTS-1];
        real h [0:RING_POINTS-2];
        real factor, swap;
        int n, pivot;
        n = RING_POINTS;
        for (int i = 0; i < n - 1; i++)
            h[i] = ring_v[i + 1] - ring_v[i];
        for (int i = 0; i < n; i++) begin
            for (int j = 0; j < n; j++)
                a[i][j] = 0.0;
            rhs[i] = 0.0;
        end
        a[0][0] = h[1];
        a[0][1] = -(h[0] + h[1]);
        a[0][2] = h[0];
        for (int i = 1; i < n - 1; i++) begin
            a[i][i - 1] = h[i - 1];
            a[i][i] = 2.0 * (h[i - 1] + h[i]);
            a[i][i + 1] = h[i];
            rhs[i] = 6.0 * ((ring_f[b][i + 1] - ring_f[b][i]) / h[i]
                          - (ring_f[b][i] - ring_f[b][i - 1]) / h[i - 1]);
        end
        a[n - 1][n - 3] = h[n - 2];
        a[n - 1][n - 2] = -(h[n - 3] + h[n - 2]);
        a[n - 1][n - 1] = h[n - 3];

        // elimination with partial pivoting
        for (int col = 0; col < n; col++) begin
            pivot = col;
            for (int i = col + 1; i < n; i++)
                if (magnitude(a[i][col]) > magnitude(a[pivot][col]))
                    pivot = i;
            for (int j = 0; j < n; j++) begin
                swap = a[col][j];
                a[col][j] = a[pivot][j];
                a[pivot][j] = swap;
            end
            swap = rhs[col];
            rhs[col] = rhs[pivot];
            rhs[pivot] = swap;
            if (a[col][col] == 0.0)
                $fatal(1, "fit: band %0d spline is singular", b);
            for (int i = col + 1; i < n; i++) begin
                factor = a[i][col] / a[col][col];
                for (int j = col; j < n; j++)
                    a[i][j] = a[i][j] - factor * a[col][j];
                rhs[i] = rhs[i] - factor * rhs[col];
            end
        end
        for (int i = n - 1; i >= 0; i--) begin
            swap = rhs[i];
            for (int j = i + 1; j < n; j++)
                swap = swap - a[i][j] * ring_m[b][j];
            ring_m[b][i] = swap / a[i][i];
        end
    endtask

    // Quadratic in vctrl that matches the band's spline in value, slope and curvature at v,
    // used until the next event. Outside the measured points it is the end point's quadratic.
    task automatic local_band(input int b, input real v);
        real x, h, left, right, mk, mn, yk, yn, value, slope, curve;
        int k;
        x = (v < ring_v[0]) ? ring_v[0] : (v > ring_v[RING_POINTS - 1]) ? ring_v[RING_POINTS - 1] : v;
        k = 0;
        while (k < RING_POINTS - 2 && x >= ring_v[k + 1])
            k++;
        h = ring_v[k + 1] - ring_v[k];
        left = ring_v[k + 1] - x;
        right = x - ring_v[k];
        mk = ring_m[b][k];
        mn = ring_m[b][k + 1];
        yk = ring_f[b][k] / h - mk * h / 6.0;
        yn = ring_f[b][k + 1] / h - mn * h / 6.0;
        value = (mk * left * left * left + mn * right * right * right) / (6.0 * h) + yk * left + yn * right;
        slope = (mn * right * right - mk * left * left) / (2.0 * h) - yk + yn;
        curve = (mk * left + mn * right) / h;
        p2 = curve / 2.0;
        p1 = slope - curve * x;
        p0 = value - p1 * x - p2 * x * x;
    endtask

    function automatic real band_frequency(input real v);
        return p0 + p1 * v + p2 * v * v;
    endfunction

    function automatic real ring_frequency(input real x);
        return band_frequency(vctrl_at(x))
             * (1.0 + supply_sens * (supply_at(seg_start + x) - vdd) / vdd);
    endfunction

    // Ring phase gained over 0..x, in cycles. The band polynomial is integrated exactly over
    // the filter's waveform. Supply ripple enters through the mean frequency of the interval,
    // which leaves an error of second order in the ripple and the frequency change.
    function automatic real phase_gain(input real x);
        real first, second, ripple, omega;
        first = wa * x + wb * x * x / 2.0 + wc1 * exp_integral(ws1, x) + wc2 * exp_integral(ws2, x);
        second = wa * wa * x + wa * wb * x * x + wb * wb * x * x * x / 3.0
               + 2.0 * wa * (wc1 * exp_integral(ws1, x) + wc2 * exp_integral(ws2, x))
               + 2.0 * wb * (wc1 * ramp_exp_integral(ws1, x) + wc2 * ramp_exp_integral(ws2, x))
               + wc1 * wc1 * exp_integral(2.0 * ws1, x) + wc2 * wc2 * exp_integral(2.0 * ws2, x)
               + 2.0 * wc1 * wc2 * exp_integral(ws1 + ws2, x);
        ripple = 0.0;
        if (ripple_amp_v != 0.0 && x > 0.0) begin
            omega = 2.0 * PI * ripple_freq_hz;
            ripple = supply_sens * ripple_amp_v / vdd * band_frequency(vctrl_at(x / 2.0))
                   * ($cos(omega * seg_start) - $cos(omega * (seg_start + x))) / omega;
        end
        return p0 * x + p1 * first + p2 * second + ripple;
    endfunction

    // time after seg_start at which the ring phase reaches the divider's count, by Newton
    function automatic real time_to_count();
        real gap, x, step_x;
        gap = count_target - theta;
        if (gap <= 0.0)
            return 0.0;
        x = gap / ring_frequency(0.0);
        for (int i = 0; i < 60; i++) begin
            step_x = (phase_gain(x) - gap) / ring_frequency(x);
            x = x - step_x;
            if (x < 0.0)
                x = 0.0;
            if (step_x < 1.0e-20 && step_x > -1.0e-20)
                return x;
        end
        $fatal(1, "ring: no convergence towards the divider count at %.6e s", seg_start);
        return 0.0;
    endfunction

    // Phase 2's dummy tap as the second sampler sees it, lead seconds before the present time.
    // theta counts cycles of the divider's tap behind phase 0's buffer, and phase 2's buffer
    // has the same delay, so the tap rises a quarter period after each whole count and stays
    // high for half a period. The quarter period, the equal buffer delays, the even duty and
    // the first sampler's offset standing for the second's are estimates, not fitted figures.
    function automatic bit tap2_high_at(input real lead);
        real phase;
        phase = theta - lead * ring_frequency(0.0) - 0.25;
        return (phase - $floor(phase)) < 0.5;
    endfunction

    // pump

    task automatic set_pump();
        real scale;
        scale = gear_on ? gear_ratio : 1.0;
        pump_current = (up ? cp_up[trim_now] * scale : 0.0)
                     - (dn ? cp_dn[trim_now] * scale : 0.0);
        if (hold_vctrl && !preset_on)
            pump_current = 0.0;
    endtask

    // DTC

    function automatic real dtc_delay(input int range_bit, input int code, input real t);
        return dtc_offset[range_bit] + code * dtc_lsb[range_bit]
             + dtc_inl[range_bit * DTC_CODES + code]
             + dtc_supply * (supply_at(t) - vdd);
    endfunction

    // bring the segment to time t and start a new one there

    task automatic advance(input real t);
        real x;
        x = t - seg_start;
        if (x > 0.0) begin
            theta = theta + phase_gain(x);
            v_ctrl = vctrl_at(x);
            v_c1 = c1_node_at(x);
        end
        seg_start = t;
        now = t;

        if (v_ctrl < 0.0 || v_ctrl > vdd) begin
            if (!vctrl_off_range)
                report_error(t, $sformatf("vctrl %.4f V outside 0 to vdd", v_ctrl));
            vctrl_off_range = 1;
        end else
            vctrl_off_range = 0;
        if (v_ctrl < 0.15 || v_ctrl > 0.55) begin
            if (!vctrl_outside)
                report_warning(t, $sformatf("vctrl %.4f V outside 0.15 to 0.55 V", v_ctrl));
            vctrl_outside = 1;
        end else
            vctrl_outside = 0;
    endtask

    task automatic replan();
        // A held vctrl stands for a loop stuck at a rail, so the preset alone can move it.
        if (hold_vctrl && !preset_on) begin
            v_ctrl = hold_vctrl_v;
            v_c1 = hold_vctrl_v;
        end
        set_pump();
        r_filter = r_nominal / (gear_on ? 2.0 : 1.0);
        local_band(band, v_ctrl);
        plan_filter();
        t_div = seg_start + time_to_count();
    endtask

    // The PFD and pump settle where the charge of the reset overlap balances, which the
    // nominal currents put at the intrinsic offset. The fb input is delayed (or the ref input,
    // when negative) by the rest, so that the whole offset is the fitted one for the gear's
    // state, moved by the trim cell's shift at the present code.
    task automatic set_pfd_skew();
        real skew;
        skew = pfd_intrinsic - (gear_on ? pfd_offset_gear : pfd_offset) - trim_shift[lock_trim_now];
        pfd_fb_delay = (skew > 0.0) ? skew : 0.0;
        pfd_ref_delay = (skew < 0.0) ? -skew : 0.0;
    endtask

    // PFD inputs, and its reset once both are up

    task automatic pfd_input(input bit is_ref);
        if (is_ref)
            up = 1;
        else
            dn = 1;
        if (up && dn && t_pfd_reset == NEVER)
            t_pfd_reset = now + pfd_reset;
    endtask

    task automatic queue_sample(input real t);
        if (samples == 16)
            $fatal(1, "model: logic sample queue overflow at %.6e s", t);
        sample_queue[samples] = t;
        samples++;
    endtask

    // logic outputs that move the analog state
    task automatic read_logic();
        if (((^{band, preset, gear, bias_start, cp_trim, lock_trim}) === 1'bx))
            report_error(now, $sformatf("unknown logic output: band %b preset %b gear %b bias_start %b cp_trim %b lock_trim %b",
                                        band, preset, gear, bias_start, cp_trim, lock_trim));
        if (preset && gear)
            report_error(now, "gear and preset both asserted");
        if (preset !== preset_on)
            $fdisplay(trace_fd, "preset %.9e %0d", now, preset);
        if (gear !== gear_on)
            $fdisplay(trace_fd, "gear %.9e %0d", now, gear);
        if (bias_start !== bias_start_on)
            $fdisplay(trace_fd, "bias_start %.9e %0d", now, bias_start);
        if (band !== band_now)
            $fdisplay(trace_fd, "band %.9e %0d", now, band);
        if (lock_trim !== lock_trim_now)
            $fdisplay(trace_fd, "trim %.9e %0d", now, lock_trim);
        band_now = band;
        if (start_locked && !placed && !preset && band == start_band && !fb_clk && t_fb_rise == NEVER)
            place_in_lock();
        preset_on = preset;
        gear_on = gear;
        bias_start_on = bias_start;
        trim_now = cp_trim;
        lock_trim_now = lock_trim;
        set_pfd_skew();

        // disturbances counted from the first reference edge after lock
        if (after_lock && lock === 1'b1) begin
            after_lock = 0;
            step_edge = step_after_lock + ref_index + 1;
            nf_step_edge = nf_step_after_lock + ref_index + 1;
            $fdisplay(trace_fd, "offset %.9e %0d", now, ref_index + 1);
        end
    endtask

    // Once the logic has released the preset and set the start band, the filter is charged
    // to the start vctrl, the PFD starts afresh, and the ring phase is placed so that the next
    // fb_clk edge lands on a reference edge plus the start error, at constant frequency. It
    // is done while fb_clk is low, so that the code for that edge is already in place.
    task automatic place_in_lock();
        real target, lead;
        placed = 1;
        v_ctrl = vctrl_start;
        v_c1 = vctrl_start;
        up = 0;
        dn = 0;
        t_pfd_ref = NEVER;
        t_pfd_fb = NEVER;
        t_pfd_reset = NEVER;
        local_band(band, vctrl_start);
        lead = div_delay + dtc_delay(dtc_range, dtc_code, now);
        target = t_ref_rise + start_error_s;
        while (target - lead < now + 0.2e-9)
            target = target + ref_period;
        theta = count_target - band_frequency(vctrl_start) * (target - lead - now);
        $fdisplay(trace_fd, "placed %.9e %.6f %.9f", now, v_ctrl, theta);
    endtask

    // fit into the model's own figures

    task automatic load_blocks();
        real up_current, dn_current;
        vdd = fit("vdd_v");
        vpreset = fit("vpreset_v");
        c1 = fit("filter_c1_f");
        c2 = fit("filter_c2_f");
        g_preset = 1.0 / fit("preset_r_ohm");
        supply_sens = fit("ring_supply_sens");
        r_nominal = fit("filter_r_ohm");
        gear_ratio = fit("cp_gear_ratio");
        pfd_reset = fit("pfd_reset_s");
        div_delay = fit("div_delay_s");
        bbpd_offset = fit("bbpd_offset_s");
        window_early = fit("window_early_s");
        window_late = fit("window_late_s");
        dtc_supply = fit("dtc_supply_s_per_v");
        for (int i = 0; i < 4; i++) begin
            cp_up[i] = fit("cp_up_a", i);
            cp_dn[i] = fit("cp_dn_a", i);
        end
        for (int r = 0; r < 2; r++) begin
            dtc_offset[r] = fit("dtc_offset_s", r);
            dtc_lsb[r] = fit("dtc_lsb_s", r);
        end
        for (int i = 0; i < 2 * DTC_CODES; i++)
            dtc_inl[i] = fit("dtc_inl_s", i);
        bb_latency = $rtoi(fit("bbpd_latency_cycles") + 0.5);
        if (bb_latency < 1 || bb_latency > 8)
            $fatal(1, "fit: bbpd_latency_cycles %0d outside 1 to 8", bb_latency);

        // five vctrl points of each band, the outer three with their inner two between
        for (int i = 0; i < 3; i++)
            ring_v[2 * i] = fit("ring_vctrl_v", i);
        for (int i = 0; i < 2; i++)
            ring_v[2 * i + 1] = fit("ring_vctrl_inner_v", i);
        for (int i = 0; i < RING_POINTS - 1; i++)
            if (!(ring_v[i] < ring_v[i + 1]))
                $fatal(1, "fit: ring_vctrl_v and ring_vctrl_inner_v points must interleave and rise");
        for (int b = 0; b < BANDS; b++) begin
            for (int i = 0; i < 3; i++)
                ring_f[b][2 * i] = fit("ring_f_hz", 3 * b + i);
            for (int i = 0; i < 2; i++)
                ring_f[b][2 * i + 1] = fit("ring_f_inner_hz", 2 * b + i);
            spline_moments(b);
        end

        up_current = fit("cp_up_a", 1);
        dn_current = fit("cp_dn_a", 1);
        pfd_intrinsic = fit("pfd_reset_s") * (dn_current - up_current) / up_current;
        pfd_offset = fit("pfd_offset_s");
        pfd_offset_gear = fit("pfd_offset_gear_s");
        for (int i = 0; i < TRIM_CODES; i++)
            trim_shift[i] = fit("trim_shift_s", i);
    endtask

    // the event loop

    initial begin : run
        string fit_path, trace_path;
        real t_next, sample_next;
        int sample_slot, latched;

        if (!$value$plusargs("fit=%s", fit_path))
            $fatal(1, "model: no +fit=PATH");
        load_fit(fit_path);
        if (!$value$plusargs("trace=%s", trace_path))
            $fatal(1, "model: no +trace=PATH");
        trace_fd = $fopen(trace_path, "w");
        if (trace_fd == 0)
            $fatal(1, "model: cannot write %s", trace_path);
        $fdisplay(trace_fd, "# nutiq model trace");
        $fdisplay(trace_fd, "fit %s %s", corner, fit_path);
        load_blocks();

        ref_period = real_arg("ref_period_s", 4.0e-9);
        ref_start = real_arg("ref_start_s", 1.0e-9);
        step_edge = int_arg("step_edge", 1 << 30);
        step_s = real_arg("step_s", 0.0);
        nf_step_edge = int_arg("nf_step_edge", 1 << 30);
        nf_step_scale = real_arg("nf_step_scale", 1.0);
        pm_amp_s = real_arg("pm_amp_s", 0.0);
        pm_freq_hz = real_arg("pm_freq_hz", 0.0);
        ripple_amp_v = real_arg("ripple_amp_v", 0.0);
        ripple_freq_hz = real_arg("ripple_freq_hz", 1.0e6);
        vctrl_start = real_arg("vctrl_start_v", vpreset);
        start_locked = $test$plusargs("start_locked");
        start_error_s = real_arg("start_error_s", 0.0);
        start_band = int_arg("start_band", -1);
        hold_vctrl = $value$plusargs("hold_vctrl_v=%f", hold_vctrl_v);
        placed = 0;

        // Counted from lock, the disturbances wait until lock rises.
        after_lock = $test$plusargs("after_lock");
        if (after_lock) begin
            step_after_lock = step_edge;
            nf_step_after_lock = nf_step_edge;
            step_edge = 1 << 30;
            nf_step_edge = 1 << 30;
        end

        ref_clk = 0;
        fb_clk = 0;
        bb_late = 0;
        ring_late = 0;
        in_window = 0;
        for (int i = 0; i < 8; i++) begin
            late_pipe[i] = 0;
            tap_pipe[i] = 0;
        end
        up = 0;
        dn = 0;
        samples = 0;
        ref_index = 0;
        fb_index = 0;
        window_a = 0;
        window_b = 0;
        vctrl_outside = 0;
        vctrl_off_range = 0;

        // logic outputs settle from reset before the analog state starts
        #1;
        now = 1.0e-12;
        seg_start = now;
        v_ctrl = vctrl_start;
        v_c1 = vctrl_start;
        theta = 0.0;
        preset_on = preset;
        gear_on = gear;
        bias_start_on = bias_start;
        trim_now = cp_trim;
        lock_trim_now = lock_trim;
        set_pfd_skew();
        band_now = band;
        ratio_now = div_ratio;
        count_target = ratio_now;
        replan();

        $fdisplay(trace_fd, "start %.9e %.6f %.9f", now, v_ctrl, theta);

        t_ref_rise = ref_time(0);
        t_ref_fall = NEVER;
        t_fb_rise = NEVER;
        t_fb_fall = NEVER;
        t_pfd_ref = NEVER;
        t_pfd_fb = NEVER;
        t_pfd_reset = NEVER;
        t_late = NEVER;
        t_window_a = NEVER;
        t_window_b = NEVER;
        t_window_a_out = NEVER;
        t_window_b_out = NEVER;

        forever begin
            // earliest event
            sample_next = NEVER;
            sample_slot = -1;
            for (int i = 0; i < samples; i++)
                if (sample_queue[i] < sample_next) begin
                    sample_next = sample_queue[i];
                    sample_slot = i;
                end
            t_next = t_ref_rise;
            t_next = (t_ref_fall < t_next) ? t_ref_fall : t_next;
            t_next = (t_div < t_next) ? t_div : t_next;
            t_next = (t_fb_rise < t_next) ? t_fb_rise : t_next;
            t_next = (t_fb_fall < t_next) ? t_fb_fall : t_next;
            t_next = (t_pfd_ref < t_next) ? t_pfd_ref : t_next;
            t_next = (t_pfd_fb < t_next) ? t_pfd_fb : t_next;
            t_next = (t_pfd_reset < t_next) ? t_pfd_reset : t_next;
            t_next = (t_late < t_next) ? t_late : t_next;
            t_next = (t_window_a < t_next) ? t_window_a : t_next;
            t_next = (t_window_b < t_next) ? t_window_b : t_next;
            t_next = (t_window_a_out < t_next) ? t_window_a_out : t_next;
            t_next = (t_window_b_out < t_next) ? t_window_b_out : t_next;
            t_next = (sample_next < t_next) ? sample_next : t_next;

            if (t_next * 1.0e12 > $realtime)
                #(t_next * 1.0e12 - $realtime);
            advance(t_next);

            if (t_next == t_ref_rise) begin
                ref_clk = 1;
                $fdisplay(trace_fd, "ref %0d %.12e %.9f %.6f", ref_index, now, theta, v_ctrl);
                ref_index++;
                t_ref_rise = ref_time(ref_index);
                t_ref_fall = now + ref_period / 2.0;
                t_pfd_ref = now + pfd_ref_delay;
                t_window_a = now + window_late;
                queue_sample(now + CLOCK_TO_OUT);
            end else if (t_next == t_ref_fall) begin
                ref_clk = 0;
                t_ref_fall = NEVER;
                queue_sample(now + CLOCK_TO_OUT);
            end else if (t_next == t_div) begin
                // the divider registers its modulus at its own output edge
                latched = div_ratio;
                if (((^div_ratio) === 1'bx) || latched < 8 || latched > 31)
                    report_error(now, $sformatf("modulus %0d outside 8 to 31", latched));
                if (((^{dtc_code, dtc_range}) === 1'bx))
                    report_error(now, "unknown DTC code or range");
                t_fb_rise = now + div_delay + dtc_delay(dtc_range, dtc_code, now);
                $fdisplay(trace_fd, "fb %0d %.12e %0d %0d %0d", fb_index, t_fb_rise, ratio_now,
                          dtc_code, dtc_range);
                ratio_now = latched;
                count_target = count_target + ratio_now;
            end else if (t_next == t_fb_rise) begin
                fb_clk = 1;
                fb_index++;
                t_fb_rise = NEVER;
                t_fb_fall = now + FB_HIGH_CYCLES / ring_frequency(0.0);
                t_pfd_fb = now + pfd_fb_delay;
                t_window_b = now + window_early;

                // sampler decision for this edge, shown after the fitted latency
                for (int i = 7; i > 0; i--) begin
                    late_pipe[i] = late_pipe[i - 1];
                    tap_pipe[i] = tap_pipe[i - 1];
                end
                late_pipe[0] = ref_high_at(now - bbpd_offset);
                tap_pipe[0] = tap2_high_at(bbpd_offset);
                late_next = late_pipe[bb_latency - 1];
                tap_next = tap_pipe[bb_latency - 1];
                t_late = now + CLOCK_TO_OUT;
                queue_sample(now + CLOCK_TO_OUT);
            end else if (t_next == t_fb_fall) begin
                fb_clk = 0;
                t_fb_fall = NEVER;
                queue_sample(now + CLOCK_TO_OUT);
            end else if (t_next == t_pfd_ref) begin
                t_pfd_ref = NEVER;
                pfd_input(1);
            end else if (t_next == t_pfd_fb) begin
                t_pfd_fb = NEVER;
                pfd_input(0);
            end else if (t_next == t_pfd_reset) begin
                t_pfd_reset = NEVER;
                up = 0;
                dn = 0;
            end else if (t_next == t_late) begin
                t_late = NEVER;
                bb_late = late_next;
                ring_late = tap_next;
            end else if (t_next == t_window_a) begin
                t_window_a = NEVER;
                window_a_next = fb_clk;
                t_window_a_out = now + CLOCK_TO_OUT;
            end else if (t_next == t_window_b) begin
                t_window_b = NEVER;
                window_b_next = ref_clk;
                t_window_b_out = now + CLOCK_TO_OUT;
            end else if (t_next == t_window_a_out) begin
                t_window_a_out = NEVER;
                window_a = window_a_next;
                in_window = window_a && window_b;
            end else if (t_next == t_window_b_out) begin
                t_window_b_out = NEVER;
                window_b = window_b_next;
                in_window = window_a && window_b;
            end else begin
                samples--;
                sample_queue[sample_slot] = sample_queue[samples];
                read_logic();
            end

            replan();
        end
    end

endmodule
