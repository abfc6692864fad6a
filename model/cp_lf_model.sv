// ==============================================================================
// cp_lf_model.sv -- exact update of the second-order loop filter
// ==============================================================================

`timescale 1ps/1fs

module cp_lf_model #(
    parameter      TABLES    = "tests/cases/model",
    parameter real V_START_V = 0.55
) (
    input  real  q_in_c,
    input  logic stepped,
    output real  v1,
    output real  v2
);

    import cp_model_pkg::*;

    string   directory;
    real     r1_ohm;
    real     c1_f;
    real     c2_f;
    real     charge_c;
    real     q_seen_c;
    realtime last_time;

    // -------------------------------------------------------------------------
    // Element values
    // -------------------------------------------------------------------------
    task automatic read_filter;
        reg    [8*1024-1:0] text;
        string path, line, first, extra;
        int    file, count;

        path  = {directory, "/filter.tbl"};
        file  = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%m: cannot open %s", path);
        count = 0;
        while ($fgets(text, file) > 0) begin
            line = string'(text);
            if ($sscanf(line, "%s", first) == 1 && first[0] != "#") begin
                count++;
                if ($sscanf(line, "%g %g %g %s", r1_ohm, c1_f, c2_f, extra) != 3
                        || !finite(r1_ohm) || !finite(c1_f) || !finite(c2_f)
                        || r1_ohm <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0)
                    $fatal(1, "%m: %s row %0d cannot be read: %s", path, count, line);
            end
        end
        $fclose(file);
        if (count != 1)
            $fatal(1, "%m: %s has %0d rows, expected 1", path, count);
    endtask

    // -------------------------------------------------------------------------
    // Exact step for a constant current
    // -------------------------------------------------------------------------
    // The charge since the last update is taken as a constant current over
    // the interval. Charge that arrives with no time between updates lands
    // on C2 alone.
    task automatic update;
        real dt_s, dq_c, current_a, tau_d_s, d_v, d_inf_v;

        if (!finite(q_in_c))
            $fatal(1, "%m: charge in is not a number at %0.3f ps", $realtime);
        dt_s = ($realtime - last_time) * 1e-12;
        dq_c = q_in_c - q_seen_c;
        d_v  = v2 - v1;
        if (dt_s > 0.0) begin
            current_a = dq_c / dt_s;
            tau_d_s   = r1_ohm * c1_f * c2_f / (c1_f + c2_f);
            d_inf_v   = current_a * tau_d_s / c2_f;
            d_v       = d_inf_v + (d_v - d_inf_v) * $exp(-dt_s / tau_d_s);
        end else begin
            d_v = d_v + dq_c / c2_f;
        end
        charge_c  = charge_c + dq_c;
        v1        = (charge_c - c2_f * d_v) / (c1_f + c2_f);
        v2        = v1 + d_v;
        q_seen_c  = q_in_c;
        last_time = $realtime;
    endtask

    // Both plates at v, with the charge delivered so far taken as the start
    task automatic preset(input real v);
        v1        = v;
        v2        = v;
        charge_c  = (c1_f + c2_f) * v;
        q_seen_c  = q_in_c;
        last_time = $realtime;
    endtask

    // -------------------------------------------------------------------------
    // Time 0
    // -------------------------------------------------------------------------
    initial begin
        directory = TABLES;
        void'($value$plusargs("tables=%s", directory));
        read_filter();
        v1        = V_START_V;
        v2        = V_START_V;
        charge_c  = (c1_f + c2_f) * V_START_V;
        q_seen_c  = 0.0;
        last_time = 0.0;
    end

    always @(stepped)
        update();

endmodule
