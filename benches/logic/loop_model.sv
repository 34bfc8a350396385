// Phase-domain loop at the reference rate, with real fb_half edges, for the logic testbench.
`timescale 1ps/1fs
module loop_model (
    input  logic       en,
    input  logic       vco_en,
    input  logic       preset,
    input  logic       cp_en,
    input  logic       chop,
    input  logic [3:0] bank,
    input  logic [4:0] trim,
    output logic       ref_half,
    output logic       fb_half,
    output logic       vi_hi,
    output logic       vi_lo,
    output logic       duty_hi
);

    localparam int MAX_ORDER = 8;

    // PARAMETERS OF ONE FITTED TEMPERATURE
    real    fref_hz, ratio, vdd, vi_centre_v, vi_low_v, vi_high_v;
    integer vi_codes, vi_terms;
    real    vi_code [16];
    real    vi_poly [16][MAX_ORDER];
    real    bank_hz [16];
    real    kp_hz_per_v, kp_reference_hz, v_rest_v;
    real    ip_up_a, ip_dn_a, ii_up_a, ii_dn_a, q_p_offset_c, q_i_offset_c;
    real    reset_s, r_ohm, cp_f, cint_f, leak_a, vi_preset_v;
    real    trip_high_v, trip_low_v, release_high_v, release_low_v;
    real    start_phase_s;
    real    duty_untrimmed_pct, duty_step_pct, comparator_offset_pct, detector_tau_s;
    real    dead_hz;                   // fixed divider frequency of a stopped tank, 0 when alive
    real    fb_half_start;             // 1 starts the fb divider in its other phase
    real    vosc_enable_s;             // en to vosc within 2.5 mV of its final value
    real    vosc_step_s;               // vco_en to vosc back within 2.5 mV after the tail's step

    // STIMULUS SET BY THE TESTBENCH
    real    hold_offset_hz = 0.0;      // with hold set the pumps are dead and the oscillator
    bit     hold = 1'b0;               // runs N fref plus this
    real    drift_hz_per_s = 0.0;
    integer slips_pending = 0;
    integer slip_direction = 1;        // +1 drops an fb edge, -1 adds one

    // STATE
    real    period_s, e_s, vi_v, vp_v, duty_filtered_pct, drift_hz, last_edge_ps;
    integer cycle = 0;
    integer slips = 0;                 // extra edges minus lost edges, as the model counts them
    bit     high = 1'b0;
    bit     low = 1'b0;
    bit     fb_state = 1'b0;
    bit     running = 1'b0;

    // PARAMETER FILE
    // One "name value" pair a line, written by benches/logic.py from a parameter set.
    task automatic read_parameters(input string path);
        integer handle, items, index, term;
        string  name;
        real    value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "loop_model: cannot open %s", path);
        while (!$feof(handle)) begin
            items = $fscanf(handle, "%s %f\n", name, value);
            if (items != 2) $fatal(1, "loop_model: unreadable line in %s", path);
            if ($sscanf(name, "bank_hz_%d", index) == 1) bank_hz[index] = value;
            else if ($sscanf(name, "vi_code_%d", index) == 1) vi_code[index] = value;
            else if ($sscanf(name, "vi_poly_%d:%d", index, term) == 2) vi_poly[index][term] = value;
            else if (name == "fref_hz") fref_hz = value;
            else if (name == "ratio") ratio = value;
            else if (name == "vdd") vdd = value;
            else if (name == "vi_centre_v") vi_centre_v = value;
            else if (name == "vi_low_v") vi_low_v = value;
            else if (name == "vi_high_v") vi_high_v = value;
            else if (name == "vi_codes") vi_codes = $rtoi(value);
            else if (name == "vi_terms") vi_terms = $rtoi(value);
            else if (name == "kp_hz_per_v") kp_hz_per_v = value;
            else if (name == "kp_reference_hz") kp_reference_hz = value;
            else if (name == "v_rest_v") v_rest_v = value;
            else if (name == "ip_up_a") ip_up_a = value;
            else if (name == "ip_dn_a") ip_dn_a = value;
            else if (name == "ii_up_a") ii_up_a = value;
            else if (name == "ii_dn_a") ii_dn_a = value;
            else if (name == "q_p_offset_c") q_p_offset_c = value;
            else if (name == "q_i_offset_c") q_i_offset_c = value;
            else if (name == "reset_s") reset_s = value;
            else if (name == "r_ohm") r_ohm = value;
            else if (name == "cp_f") cp_f = value;
            else if (name == "cint_f") cint_f = value;
            else if (name == "leak_a") leak_a = value;
            else if (name == "vi_preset_v") vi_preset_v = value;
            else if (name == "trip_high_v") trip_high_v = value;
            else if (name == "trip_low_v") trip_low_v = value;
            else if (name == "release_high_v") release_high_v = value;
            else if (name == "release_low_v") release_low_v = value;
            else if (name == "start_phase_s") start_phase_s = value;
            else if (name == "duty_untrimmed_pct") duty_untrimmed_pct = value;
            else if (name == "duty_step_pct") duty_step_pct = value;
            else if (name == "comparator_offset_pct") comparator_offset_pct = value;
            else if (name == "detector_tau_s") detector_tau_s = value;
            else if (name == "dead_hz") dead_hz = value;
            else if (name == "fb_half_start") fb_half_start = value;
            else if (name == "vosc_enable_s") vosc_enable_s = value;
            else if (name == "vosc_step_s") vosc_step_s = value;
            else if (name == "hold_offset_hz") hold_offset_hz = value;
            else $fatal(1, "loop_model: unknown parameter %s", name);
        end
        $fclose(handle);
        if (vi_terms < 1 || vi_terms > MAX_ORDER || vi_codes < 1 || vi_codes > 16)
            $fatal(1, "loop_model: vi polynomial shape out of range");
    endtask

    // OSCILLATOR
    // 1/f^2 is the code's own term plus a polynomial in vi about the centre,
    // interpolated linearly in code between the fitted codes. vi is held inside
    // the fitted span, and the slope is zero outside it.
    task automatic tank(input integer code, input real vi, output real f, output real ki);
        real x, share, u, du, a, b, da, db;
        integer upper, lower, k;
        x = ((vi < vi_low_v) ? vi_low_v : (vi > vi_high_v) ? vi_high_v : vi) - vi_centre_v;
        upper = 0;
        while (upper < vi_codes - 1 && vi_code[upper] < code) upper += 1;
        lower = (upper > 0) ? upper - 1 : 0;
        if (vi_codes == 1 || code <= vi_code[0]) begin
            lower = 0;
            upper = 0;
        end else if (code >= vi_code[vi_codes - 1]) begin
            lower = vi_codes - 1;
            upper = vi_codes - 1;
        end
        share = (upper != lower) ? (code - vi_code[lower]) / (vi_code[upper] - vi_code[lower]) : 0.0;
        a = 0.0;
        b = 0.0;
        da = 0.0;
        db = 0.0;
        for (k = 0; k < vi_terms; k++) begin
            a = a * x + vi_poly[lower][k];
            b = b * x + vi_poly[upper][k];
        end
        for (k = 0; k < vi_terms - 1; k++) begin
            da = da * x + (vi_terms - 1 - k) * vi_poly[lower][k];
            db = db * x + (vi_terms - 1 - k) * vi_poly[upper][k];
        end
        u = 1.0 / (bank_hz[code] * bank_hz[code]) + a * (1.0 - share) + b * share;
        du = (da * (1.0 - share) + db * share) * ((vi_low_v < vi && vi < vi_high_v) ? 1.0 : 0.0);
        f = 1.0 / $sqrt(u);
        ki = -0.5 * f * f * f * du;
    endtask

    // LOOP FILTER SEGMENTS
    task automatic rc_segment(inout real v, input real current, input real span, output real area);
        real tau, settled, decay;
        area = 0.0;
        if (span <= 0.0) return;
        tau = r_ohm * cp_f;
        settled = v_rest_v + current * r_ohm;
        decay = $exp(-span / tau);
        area = (settled - v_rest_v) * span + (v - settled) * tau * (1.0 - decay);
        v = settled + (v - settled) * decay;
    endtask

    task automatic c_segment(inout real v, input real start, input real current, input real span,
                             output real area);
        real next;
        area = 0.0;
        if (span <= 0.0) return;
        next = v + current * span / cint_f;
        area = (v - start) * span + 0.5 * current / cint_f * span * span;
        v = (next > vdd) ? vdd : (next < 0.0) ? 0.0 : next;
    endtask

    // REFERENCE CYCLE
    task automatic step();
        real lead, overlap, rest, ip_lead, ii_lead, ip_overlap, ii_overlap, start;
        real a1, a2, a3, b1, b2, b3, area_i, area_p, f, ki, kp, cycles, next_s;
        real delay_ps, extra_ps;
        integer edges;

        if (preset) vi_v = vi_preset_v;

        // PFD pulses and pump currents
        lead = (e_s < 0.0) ? -e_s : e_s;
        overlap = reset_s;
        rest = period_s - lead - overlap;
        if (rest < 0.0) rest = 0.0;
        ip_lead = 0.0;
        ii_lead = 0.0;
        ip_overlap = 0.0;
        ii_overlap = 0.0;
        if (cp_en && en && !hold) begin
            ip_lead = (e_s >= 0.0) ? ip_up_a : -ip_dn_a;
            ii_lead = (e_s >= 0.0) ? ii_up_a : -ii_dn_a;
            ip_overlap = ip_up_a - ip_dn_a + q_p_offset_c / overlap;
            ii_overlap = ii_up_a - ii_dn_a + q_i_offset_c / overlap;
        end

        // vi on Cint, vp on R parallel Cp
        start = vi_v;
        area_i = 0.0;
        if (!preset) begin
            c_segment(vi_v, start, ii_lead - leak_a, lead, a1);
            c_segment(vi_v, start, ii_overlap - leak_a, overlap, a2);
            c_segment(vi_v, start, -leak_a, rest, a3);
            area_i = a1 + a2 + a3;
        end
        rc_segment(vp_v, ip_lead, lead, b1);
        rc_segment(vp_v, ip_overlap, overlap, b2);
        rc_segment(vp_v, 0.0, rest, b3);
        area_p = b1 + b2 + b3;

        // Oscillator cycles over the period
        tank(bank, start, f, ki);
        kp = kp_hz_per_v * (f / kp_reference_hz) ** 3;
        cycles = (f + drift_hz) * period_s + ki * area_i + kp * area_p;
        if (dead_hz > 0.0) cycles = dead_hz * period_s;
        else if (hold) cycles = (ratio * fref_hz + hold_offset_hz) * period_s;
        drift_hz += drift_hz_per_s * period_s;

        // Divider and slips
        edges = 1;
        next_s = e_s + (ratio - cycles) / (ratio * fref_hz);
        if (next_s >= period_s || next_s <= -period_s) begin
            edges = (next_s > 0.0) ? 0 : 2;
            slips += (next_s > 0.0) ? -1 : 1;
            next_s -= (next_s > 0.0) ? period_s : -period_s;
        end
        e_s = next_s;
        if (slips_pending > 0) begin
            if (slip_direction > 0) edges = (edges > 0) ? edges - 1 : 0;
            else edges += 1;
            slips_pending -= 1;
        end

        // Monitor flags with their release levels
        if (!high && vi_v >= trip_high_v) high = 1'b1;
        else if (high && vi_v < release_high_v) high = 1'b0;
        else if (!low && vi_v <= trip_low_v) low = 1'b1;
        else if (low && vi_v > release_low_v) low = 1'b0;

        // FB_HALF EDGES OF THE NEXT CYCLE
        // The next fb edge lies after the present ref edge because e stays
        // inside one period. An extra edge goes half way from the last one.
        delay_ps = (period_s + e_s) * 1e12;
        if (edges == 2) begin
            extra_ps = 0.5 * (last_edge_ps - $realtime + delay_ps);
            if (extra_ps < 1.0) extra_ps = 1.0;
            fb_state = !fb_state;
            fb_half <= #(extra_ps) fb_state;
        end
        if (edges >= 1) begin
            fb_state = !fb_state;
            fb_half <= #(delay_ps) fb_state;
            last_edge_ps = $realtime + delay_ps;
        end
    endtask

    // DUTY DETECTOR
    // The comparator's offset is referred to duty and flips sign with chop,
    // and duty_hi means duty above 50 % in both chop states.
    task automatic detector();
        real duty_pct, offset_pct;
        duty_pct = duty_untrimmed_pct + duty_step_pct * (real'(trim) - 16.0);
        duty_filtered_pct += (duty_pct - duty_filtered_pct) * (1.0 - $exp(-period_s / detector_tau_s));
        offset_pct = chop ? -comparator_offset_pct : comparator_offset_pct;
        duty_hi = (duty_filtered_pct - 50.0 + offset_pct) > 0.0;
    endtask

    // REFERENCE
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "loop_model: no +params file");
        dead_hz = 0.0;
        fb_half_start = 0.0;
        vi_codes = 0;
        vi_terms = 0;
        read_parameters(path);
        period_s = 1.0 / fref_hz;
        e_s = start_phase_s;
        vi_v = vi_preset_v;
        vp_v = v_rest_v;
        drift_hz = 0.0;
        last_edge_ps = 0.0;
        duty_filtered_pct = duty_untrimmed_pct;
        fb_state = fb_half_start > 0.5;
        ref_half = 1'b0;
        fb_half = fb_state;
        vi_hi = 1'b0;
        vi_lo = 1'b0;
        duty_hi = 1'b0;
        forever begin
            #(0.5 * period_s * 1e12);
            if (en && vco_en) begin
                if (!running) begin
                    running = 1'b1;
                    e_s = start_phase_s;
                end
                step();
            end else begin
                running = 1'b0;
                vp_v = v_rest_v;
                if (preset) vi_v = vi_preset_v;
            end
            vi_hi = en && high;
            vi_lo = en && low;
            detector();
            ref_half = !ref_half;
            cycle += 1;
            #(0.5 * period_s * 1e12);
        end
    end

endmodule
