// ==============================================================================
// linearity_tb.sv -- model charge per cycle against phase error
// ==============================================================================

`timescale 1ps/1fs

module linearity_tb;

    localparam int  POINTS   = 3;
    localparam int  PHASES   = 41;
    localparam real STEP_S   = 0.1e-9;
    localparam int  SETTLE   = 20;
    localparam int  MEASURE  = 10;

    real   vout_v     [0:POINTS-1];
    real   start_c    [0:POINTS-1];
    real   end_c      [0:POINTS-1];
    logic  up, dn;
    logic  up_on      [0:POINTS-1];
    logic  dn_on      [0:POINTS-1];
    logic  stepped    [0:POINTS-1];
    real   dum_v      [0:POINTS-1];
    real   q_filter_c [0:POINTS-1];
    string tables;
    string path;
    int    file;
    real   phase_s;

    initial begin
        vout_v[0] = 0.40;
        vout_v[1] = 0.55;
        vout_v[2] = 0.70;
    end

    // A 2 ns lead must fit ahead of the base pulse, so it starts 3 ns
    // into the cycle
    cp_pulse_source #(.START_S(3e-9)) source (.up(up), .dn(dn));

    for (genvar point = 0; point < POINTS; point++) begin : held
        cp_pump_model pump (
            .up         (up),
            .dn         (dn),
            .vout       (vout_v[point]),
            .up_on      (up_on[point]),
            .dn_on      (dn_on[point]),
            .stepped    (stepped[point]),
            .dum_v      (dum_v[point]),
            .q_filter_c (q_filter_c[point])
        );
    end

    // Brings every pump up to now and keeps its charge so far
    task automatic charge_all(output real low_c, output real mid_c, output real high_c);
        held[0].pump.advance();
        held[1].pump.advance();
        held[2].pump.advance();
        low_c  = held[0].pump.q_filter_c;
        mid_c  = held[1].pump.q_filter_c;
        high_c = held[2].pump.q_filter_c;
    endtask

    initial begin
        if (!$value$plusargs("out=%s", path))
            path = "build/model/linearity.txt";
        if (!$value$plusargs("tables=%s", tables))
            tables = "tests/cases/model";
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "linearity_tb: cannot write %s", path);
        $fdisplay(file, "# phase_s vout_v q_c");
        $fdisplay(file, "# tables %s, %0d settling cycles, mean of the next %0d",
                  tables, SETTLE, MEASURE);

        for (int k = 0; k < PHASES; k++) begin
            phase_s = (k - (PHASES - 1) / 2) * STEP_S;
            if (phase_s >= 0.0)
                source.run(SETTLE, phase_s, 0.0);
            else
                source.run(SETTLE, 0.0, -phase_s);
            charge_all(start_c[0], start_c[1], start_c[2]);
            if (phase_s >= 0.0)
                source.run(MEASURE, phase_s, 0.0);
            else
                source.run(MEASURE, 0.0, -phase_s);
            charge_all(end_c[0], end_c[1], end_c[2]);
            for (int point = 0; point < POINTS; point++)
                $fdisplay(file, "%.6e %.6e %.6e", phase_s, vout_v[point],
                          (end_c[point] - start_c[point]) / MEASURE);
        end
        $fclose(file);
        $display("linearity_tb: %0d phases at %0d points in %s", PHASES, POINTS, path);
        $finish(0);
    end

endmodule
