// ==============================================================================
// ripple_tb.sv -- VCTRL ripple of the joined model at its null offset
// ==============================================================================

`timescale 1ps/1fs

module ripple_tb;

    localparam real PERIOD_S  = 6.4e-9;
    localparam real STEP_S    = 10e-12;
    localparam real START_V   = 0.55;
    localparam real SPAN_S    = 500e-12;
    localparam int  BISECTION = 30;
    localparam int  CYCLES    = 200;
    localparam int  WINDOW    = 20;
    localparam int  PER_CYCLE = 640;
    localparam int  SAMPLES   = WINDOW * PER_CYCLE;

    real   held_v = START_V;
    logic  trial_up, trial_dn, trial_up_on, trial_dn_on, trial_stepped;
    real   trial_dum_v, trial_q_c;
    logic  up, dn, up_on, dn_on;
    real   dum_v, v1, vctrl;
    real   samples [0:SAMPLES-1];
    string tables;
    string path;

    // -------------------------------------------------------------------------
    // Pump alone at 0.55 V for the search, and the joined model
    // -------------------------------------------------------------------------
    cp_pulse_source trial_source (.up(trial_up), .dn(trial_dn));

    cp_pump_model trial (
        .up         (trial_up),
        .dn         (trial_dn),
        .vout       (held_v),
        .up_on      (trial_up_on),
        .dn_on      (trial_dn_on),
        .stepped    (trial_stepped),
        .dum_v      (trial_dum_v),
        .q_filter_c (trial_q_c)
    );

    cp_pulse_source source (.up(up), .dn(dn));

    cp_model #(.STEP_S(STEP_S), .V_START_V(START_V)) model (
        .up    (up),
        .dn    (dn),
        .up_on (up_on),
        .dn_on (dn_on),
        .dum_v (dum_v),
        .v1    (v1),
        .vctrl (vctrl)
    );

    // -------------------------------------------------------------------------
    // Net charge per cycle at one offset
    // -------------------------------------------------------------------------
    // Positive offsets start UP early, negative ones DN, and both pulses end
    // together at the 200 ps base width.
    task automatic run_offset(input int cycles, input real offset_s);
        if (offset_s >= 0.0)
            trial_source.run(cycles, offset_s, 0.0);
        else
            trial_source.run(cycles, 0.0, -offset_s);
    endtask

    task automatic net_charge(input real offset_s, output real q_c);
        real start_c;
        run_offset(8, offset_s);
        trial.advance();
        start_c = trial.q_filter_c;
        run_offset(6, offset_s);
        trial.advance();
        q_c = (trial.q_filter_c - start_c) / 6.0;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    real    low_s, high_s, offset_s, q_c, low_c, high_c;
    int     steps;
    int     file;
    real    mean_t, mean_v, slope, sxx, sxy, re, im, fit_v, peak_v, trough_v;
    real    ripple_pp_v, ripple_fref_v;
    integer k;

    initial begin
        if (!$value$plusargs("out=%s", path))
            path = "build/model/ripple.txt";
        if (!$value$plusargs("tables=%s", tables))
            tables = "tests/cases/model";

        // offset that nulls the net charge, by bisection
        low_s  = -SPAN_S;
        high_s = SPAN_S;
        net_charge(low_s, low_c);
        net_charge(high_s, high_c);
        if (!(low_c < 0.0 && high_c > 0.0))
            $fatal(1, "ripple_tb: no null within %g s (%g C, %g C)", SPAN_S, low_c, high_c);
        offset_s = 0.0;
        q_c      = 1.0;
        steps    = 0;
        while (steps < BISECTION && high_s - low_s > 2e-15 && q_c != 0.0) begin
            offset_s = (low_s + high_s) / 2.0;
            net_charge(offset_s, q_c);
            steps++;
            if (q_c < 0.0)
                low_s = offset_s;
            else
                high_s = offset_s;
        end

        // joined model from 0.55 V
        model.filter.preset(START_V);
        fork
            if (offset_s >= 0.0)
                source.run(CYCLES, offset_s, 0.0);
            else
                source.run(CYCLES, 0.0, -offset_s);
            begin
                // read half a step after each model step
                #((CYCLES - WINDOW) * PERIOD_S * 1e12 + STEP_S * 0.5e12);
                for (k = 0; k < SAMPLES; k++) begin
                    samples[k] = model.filter.v2;
                    #(STEP_S * 1e12);
                end
            end
        join

        // straight-line drift over the window
        mean_t = (SAMPLES - 1) / 2.0;
        mean_v = 0.0;
        for (k = 0; k < SAMPLES; k++)
            mean_v = mean_v + samples[k] / SAMPLES;
        sxx = 0.0;
        sxy = 0.0;
        for (k = 0; k < SAMPLES; k++) begin
            sxx = sxx + (k - mean_t) * (k - mean_t);
            sxy = sxy + (k - mean_t) * (samples[k] - mean_v);
        end
        slope = sxy / sxx;

        // 156.25 MHz bin and last-cycle peak to peak
        re = 0.0;
        im = 0.0;
        for (k = 0; k < SAMPLES; k++) begin
            fit_v = samples[k] - mean_v - slope * (k - mean_t);
            re    = re + fit_v * $cos(6.283185307179586 * k / PER_CYCLE);
            im    = im - fit_v * $sin(6.283185307179586 * k / PER_CYCLE);
        end
        peak_v   = samples[SAMPLES - PER_CYCLE];
        trough_v = peak_v;
        for (k = SAMPLES - PER_CYCLE; k < SAMPLES; k++) begin
            if (samples[k] > peak_v)
                peak_v = samples[k];
            if (samples[k] < trough_v)
                trough_v = samples[k];
        end

        ripple_pp_v   = peak_v - trough_v;
        ripple_fref_v = 2.0 / SAMPLES * $sqrt(re * re + im * im);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "ripple_tb: cannot write %s", path);
        $fdisplay(file, "# tables %s, %0d cycles from %.2f V, last %0d cycles read every %g s",
                  tables, CYCLES, START_V, WINDOW, STEP_S);
        $fdisplay(file, "offset_s = %.6g", offset_s);
        $fdisplay(file, "bisection_steps = %0d", steps);
        $fdisplay(file, "ripple_pp_v = %.6g", ripple_pp_v);
        $fdisplay(file, "ripple_fref_v = %.6g", ripple_fref_v);
        $fdisplay(file, "drift_per_cycle_v = %.6g", slope * PER_CYCLE);
        $fdisplay(file, "vctrl_mean_v = %.6g", mean_v);
        $fclose(file);

        $display("ripple_tb: offset %.6g s, %.6g V peak to peak, %.6g V at 156.25 MHz, in %s",
                 offset_s, ripple_pp_v, ripple_fref_v, path);
        $finish(0);
    end

endmodule
