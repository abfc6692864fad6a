// ==============================================================================
// cp_pump_model.sv -- timed real-number model of the charge pump
// ==============================================================================

`timescale 1ps/1fs

module cp_pump_model #(
    parameter      TABLES = "tests/cases/model",
    parameter int  SEED   = 0,
    parameter real STEP_S = 0.0
) (
    input  logic up,
    input  logic dn,
    input  real  vout,
    output logic up_on,
    output logic dn_on,
    output logic stepped,
    output real  dum_v,
    output real  q_filter_c
);

    import cp_model_pkg::*;

    // -------------------------------------------------------------------------
    // Table layout
    // -------------------------------------------------------------------------
    localparam int  MAX_SWEEP    = 64;
    localparam int  POINTS       = 3;
    localparam real POINT_FROM_V = 0.40;
    localparam real POINT_STEP_V = 0.15;
    localparam real WINDOW_LOW_V  = POINT_FROM_V;
    localparam real WINDOW_HIGH_V = POINT_FROM_V + (POINTS - 1) * POINT_STEP_V;
    localparam int  MAX_WIDTHS   = 8;
    localparam int  MAX_ROWS     = 64;

    localparam int IUP   = 0;
    localparam int IDN   = 1;
    localparam int ILEAK = 2;
    localparam int SIGMA = 3;
    localparam int TAU   = 0;
    localparam int CDUM  = 1;
    localparam int UP    = 0;
    localparam int DN    = 1;

    string directory;
    string rows [0:MAX_ROWS-1];
    int    row_count;
    bit    loaded;

    real sweep_v       [0:MAX_SWEEP-1];
    real sweep         [0:3][0:MAX_SWEEP-1];
    int  sweep_rows;
    real buffer        [0:1][0:POINTS-1];
    real lone_width_s  [0:1][0:POINTS-1][0:MAX_WIDTHS-1];
    real lone_charge_c [0:1][0:POINTS-1][0:MAX_WIDTHS-1];
    int  lone_count    [0:1][0:POINTS-1];

    real up_rise_s;
    real up_fall_s;
    real dn_rise_s;
    real dn_fall_s;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    int      seed;
    real     mismatch_z;
    int      outside_steps;
    bit      up_steered;
    bit      dn_steered;
    realtime last_time;
    real     up_width_s;
    real     dn_width_s;
    real     operating_v;
    real     up_a;
    real     dn_a;
    real     leak_a;
    real     tau_s;
    real     cdum_f;

    // -------------------------------------------------------------------------
    // Table reading
    // -------------------------------------------------------------------------
    function automatic bit near(input real value, input real target);
        return value > target - 1e-6 && value < target + 1e-6;
    endfunction

    // Icarus 12 reads lines only into a vector, so text is one. An expected
    // count of 0 or less takes any count from -expected up to MAX_ROWS.
    task automatic load(input string name, input int expected);
        reg    [8*1024-1:0] text;
        string path;
        string line;
        string first;
        int    file;

        path = {directory, "/", name};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%m: cannot open %s", path);
        row_count = 0;
        while ($fgets(text, file) > 0) begin
            line = string'(text);
            if ($sscanf(line, "%s", first) == 1 && first[0] != "#") begin
                if (row_count < MAX_ROWS)
                    rows[row_count] = line;
                row_count++;
            end
        end
        $fclose(file);
        if (expected > 0 && row_count != expected)
            $fatal(1, "%m: %s has %0d rows, expected %0d", path, row_count, expected);
        if (expected <= 0 && (row_count < -expected || row_count > MAX_ROWS))
            $fatal(1, "%m: %s has %0d rows, expected %0d to %0d", path, row_count,
                   -expected, MAX_ROWS);
    endtask

    function automatic string row_text(input int row);
        return rows[row];
    endfunction

    task automatic bad_row(input string name, input int row);
        $fatal(1, "%m: %s/%s row %0d cannot be read: %s", directory, name, row + 1, rows[row]);
    endtask

    // The sweep starts at 0 V and rises. Outside the window a source may
    // have no headroom left, so only the window needs positive currents.
    task automatic read_currents;
        real vout_v, iup_a, idn_a, ileak_a, sigma_a;
        string extra;
        bit    in_window;

        load("currents.tbl", -2);
        if (row_count > MAX_SWEEP)
            $fatal(1, "%m: %s/currents.tbl has %0d rows, at most %0d", directory, row_count,
                   MAX_SWEEP);
        sweep_rows = row_count;
        for (int row = 0; row < sweep_rows; row++) begin
            if ($sscanf(row_text(row), "%g %g %g %g %g %s",
                        vout_v, iup_a, idn_a, ileak_a, sigma_a, extra) != 5
                    || !finite(vout_v) || !finite(iup_a) || !finite(idn_a)
                    || !finite(ileak_a) || !finite(sigma_a) || sigma_a < 0.0
                    || (row == 0 && !near(vout_v, 0.0))
                    || (row > 0 && vout_v <= sweep_v[row-1] + 1e-6))
                bad_row("currents.tbl", row);
            in_window = vout_v > WINDOW_LOW_V - 1e-6 && vout_v < WINDOW_HIGH_V + 1e-6;
            if (in_window && (iup_a <= 0.0 || idn_a <= 0.0))
                bad_row("currents.tbl", row);
            sweep_v[row]      = vout_v;
            sweep[IUP][row]   = iup_a;
            sweep[IDN][row]   = idn_a;
            sweep[ILEAK][row] = ileak_a;
            sweep[SIGMA][row] = sigma_a;
        end
        if (sweep_v[sweep_rows-1] < WINDOW_HIGH_V - 1e-6)
            $fatal(1, "%m: %s/currents.tbl ends at %0.3f V, inside the window", directory,
                   sweep_v[sweep_rows-1]);
    endtask

    task automatic read_timing;
        string edge_name, extra;
        real   delay_s;
        bit    [3:0] seen;

        load("timing.tbl", 4);
        seen = 4'b0000;
        for (int row = 0; row < 4; row++) begin
            if ($sscanf(row_text(row), "%s %g %s", edge_name, delay_s, extra) != 2
                    || !finite(delay_s) || delay_s < 0.0)
                bad_row("timing.tbl", row);
            if (edge_name == "up_rise") begin
                up_rise_s = delay_s;
                seen[0]   = 1'b1;
            end else if (edge_name == "up_fall") begin
                up_fall_s = delay_s;
                seen[1]   = 1'b1;
            end else if (edge_name == "dn_rise") begin
                dn_rise_s = delay_s;
                seen[2]   = 1'b1;
            end else if (edge_name == "dn_fall") begin
                dn_fall_s = delay_s;
                seen[3]   = 1'b1;
            end else begin
                bad_row("timing.tbl", row);
            end
        end
        if (seen != 4'b1111)
            $fatal(1, "%m: %s/timing.tbl lacks an edge", directory);
    endtask

    task automatic read_charge;
        string side_name, extra;
        real   vout_v, width, charge;
        int    side, point, slot;

        // A pulse that the drivers swallow delivers nothing, and its
        // measured charge can sit a few aC below zero.
        load("charge.tbl", -4 * POINTS);
        for (int side_index = 0; side_index < 2; side_index++)
            for (int p = 0; p < POINTS; p++)
                lone_count[side_index][p] = 0;
        // A pulse that the drivers swallow may bring a few tenths of a fC of
        // the wrong sign through its half-swung gates (0.23 fC at ss_hot_bcs).
        for (int row = 0; row < row_count; row++) begin
            if ($sscanf(row_text(row), "%s %g %g %g %s",
                        side_name, vout_v, width, charge, extra) != 4
                    || !finite(vout_v) || !finite(width) || !finite(charge)
                    || width < 0.0 || charge < -0.5e-15)
                bad_row("charge.tbl", row);
            if (side_name == "up")
                side = UP;
            else if (side_name == "dn")
                side = DN;
            else
                bad_row("charge.tbl", row);
            point = -1;
            for (int p = 0; p < POINTS; p++)
                if (near(vout_v, POINT_FROM_V + p * POINT_STEP_V))
                    point = p;
            if (point < 0 || lone_count[side][point] == MAX_WIDTHS)
                bad_row("charge.tbl", row);

            // widths kept in rising order
            slot = lone_count[side][point];
            while (slot > 0 && lone_width_s[side][point][slot-1] > width) begin
                lone_width_s[side][point][slot]  = lone_width_s[side][point][slot-1];
                lone_charge_c[side][point][slot] = lone_charge_c[side][point][slot-1];
                slot--;
            end
            if (slot > 0 && lone_width_s[side][point][slot-1] == width)
                bad_row("charge.tbl", row);
            lone_width_s[side][point][slot]  = width;
            lone_charge_c[side][point][slot] = charge;
            lone_count[side][point]++;
        end

        // every side and point starts from no charge at width 0
        for (int side_index = 0; side_index < 2; side_index++)
            for (int p = 0; p < POINTS; p++)
                if (lone_count[side_index][p] < 2 || lone_width_s[side_index][p][0] != 0.0
                        || lone_charge_c[side_index][p][0] != 0.0)
                    $fatal(1, "%m: %s/charge.tbl has no width-0 row of charge 0 and one pulse for %s at %0.2f V",
                           directory, side_index == UP ? "up" : "dn",
                           POINT_FROM_V + p * POINT_STEP_V);
    endtask

    task automatic read_buffer;
        real   vout_v, tau, cdum;
        string extra;

        load("buffer.tbl", POINTS);
        for (int row = 0; row < POINTS; row++) begin
            if ($sscanf(row_text(row), "%g %g %g %s", vout_v, tau, cdum, extra) != 3
                    || !finite(vout_v) || !finite(tau) || !finite(cdum)
                    || !near(vout_v, POINT_FROM_V + row * POINT_STEP_V)
                    || tau <= 0.0 || cdum <= 0.0)
                bad_row("buffer.tbl", row);
            buffer[TAU][row]  = tau;
            buffer[CDUM][row] = cdum;
        end
    endtask

    // -------------------------------------------------------------------------
    // Interpolation
    // -------------------------------------------------------------------------
    // Outside the sweep the edge row holds. advance() counts every step
    // that ends there.
    function automatic real sweep_at(input int column, input real v);
        int row;

        if (v <= sweep_v[0])
            return sweep[column][0];
        if (v >= sweep_v[sweep_rows-1])
            return sweep[column][sweep_rows-1];
        row = 0;
        while (v > sweep_v[row+1])
            row++;
        return sweep[column][row]
               + (v - sweep_v[row]) * (sweep[column][row+1] - sweep[column][row])
                 / (sweep_v[row+1] - sweep_v[row]);
    endfunction

    function automatic bit outside(input real v);
        return v < sweep_v[0] || v > sweep_v[sweep_rows-1];
    endfunction

    // Buffer and charge tables are clamped to the window, 0.40 to 0.70 V
    function automatic real window_position(input real v);
        real position;

        position = (v - POINT_FROM_V) / POINT_STEP_V;
        if (position < 0.0)
            position = 0.0;
        if (position > POINTS - 1)
            position = POINTS - 1;
        return position;
    endfunction

    function automatic real buffer_at(input int column, input real v);
        real position;
        int  point;

        position = window_position(v);
        point    = position >= 1.0 ? 1 : 0;
        return buffer[column][point]
               + (position - point) * (buffer[column][point+1] - buffer[column][point]);
    endfunction

    // Change of the OUT current as a side turns on. The state with both
    // sides steered to DUM already carries the leakage.
    function automatic real side_current(input int side, input real v);
        if (side == UP)
            return sweep_at(IUP, v) - sweep_at(ILEAK, v);
        return sweep_at(IDN, v) + sweep_at(ILEAK, v);
    endfunction

    // Charge of a lone pulse at one window point. Beyond the widest pulse
    // the side current carries on from it.
    function automatic real point_charge(input int side, input int point, input real width);
        real current_a;
        int  k, last;

        last      = lone_count[side][point] - 1;
        current_a = side_current(side, POINT_FROM_V + point * POINT_STEP_V);
        if (width <= 0.0)
            return 0.0;
        if (width >= lone_width_s[side][point][last])
            return lone_charge_c[side][point][last]
                   + current_a * (width - lone_width_s[side][point][last]);
        k = 0;
        while (width > lone_width_s[side][point][k+1])
            k++;
        return lone_charge_c[side][point][k]
               + (width - lone_width_s[side][point][k])
                 * (lone_charge_c[side][point][k+1] - lone_charge_c[side][point][k])
                 / (lone_width_s[side][point][k+1] - lone_width_s[side][point][k]);
    endfunction

    function automatic real pulse_charge(input int side, input real width, input real v);
        real position;
        int  point;

        position = window_position(v);
        point    = position >= 1.0 ? 1 : 0;
        return point_charge(side, point, width)
               + (position - point)
                 * (point_charge(side, point + 1, width) - point_charge(side, point, width));
    endfunction

    // -------------------------------------------------------------------------
    // Mismatch draw
    // -------------------------------------------------------------------------
    // The first value after a small seed is poorly spread, so two are
    // thrown away before the Box-Muller pair.
    function automatic real normal_draw(input int seed);
        int  state;
        real u1, u2;

        state = seed;
        repeat (2)
            void'($random(state));
        u1 = ($unsigned($random(state)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(state)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // -------------------------------------------------------------------------
    // Exact step with constant steering
    // -------------------------------------------------------------------------
    // Currents and buffer at the VOUT of the last step
    task automatic operating_point;
        if (vout != operating_v) begin
            up_a        = side_current(UP, vout) + sweep_at(SIGMA, vout) * mismatch_z / 2.0;
            dn_a        = side_current(DN, vout) - sweep_at(SIGMA, vout) * mismatch_z / 2.0;
            leak_a      = sweep_at(ILEAK, vout);
            tau_s       = buffer_at(TAU, vout);
            cdum_f      = buffer_at(CDUM, vout);
            operating_v = vout;
        end
    endtask

    // Tabled IUP - IDN plus the draw at the VOUT of the last step, in
    // percent of the mean of IUP and IDN
    function automatic real mismatch_pct();
        real iup_a, idn_a;

        iup_a = sweep_at(IUP, operating_v);
        idn_a = sweep_at(IDN, operating_v);
        return 100.0 * (iup_a - idn_a + sweep_at(SIGMA, operating_v) * mismatch_z)
               / (0.5 * (iup_a + idn_a));
    endfunction

    task automatic advance;
        real dt_s, decay, steer_a, dum_next_v;

        if (!finite(vout))
            $fatal(1, "%m: VOUT is not a number at %0.3f ps", $realtime);
        if (outside(vout)) begin
            if (outside_steps == 0)
                $warning("%m: VOUT of %0.4f V at %0.3f ps is outside the currents table (%0.3f to %0.3f V), steps there are counted",
                         vout, $realtime, sweep_v[0], sweep_v[sweep_rows-1]);
            outside_steps++;
        end
        dt_s = ($realtime - last_time) * 1e-12;
        if (dt_s > 0.0) begin
            operating_point();
            steer_a    = (up_steered ? up_a : 0.0) - (dn_steered ? dn_a : 0.0);
            decay      = $exp(-dt_s / tau_s);
            dum_next_v = dum_v * decay - steer_a * tau_s / cdum_f * (1.0 - decay);
            q_filter_c = q_filter_c + steer_a * dt_s + cdum_f * (dum_next_v - dum_v)
                         + leak_a * dt_s;
            dum_v      = dum_next_v;
            last_time  = $realtime;
        end
        stepped <= ~stepped;
    endtask

    // Switching charge of the pulse that just ended, as an impulse into OUT
    // that lands on Cdum and reaches the filter through the buffer. It is
    // taken at VOUT within the window and at a width within the widest
    // tabled pulse, so a long held pulse outside the window adds the charge
    // of that widest pulse and not its width times a current difference.
    task automatic switch_off(input int side, input real width);
        real gate_width_s, packet_c, tabled_s, window_v;

        tabled_s = width;
        for (int p = 0; p < POINTS; p++)
            if (tabled_s > lone_width_s[side][p][lone_count[side][p]-1])
                tabled_s = lone_width_s[side][p][lone_count[side][p]-1];
        window_v = vout < WINDOW_LOW_V ? WINDOW_LOW_V : vout > WINDOW_HIGH_V ? WINDOW_HIGH_V : vout;
        if (side == UP)
            gate_width_s = tabled_s + up_fall_s - up_rise_s;
        else
            gate_width_s = tabled_s + dn_fall_s - dn_rise_s;
        packet_c = pulse_charge(side, tabled_s, window_v)
                   - side_current(side, window_v) * gate_width_s;
        if (side == DN)
            packet_c = -packet_c;
        dum_v = dum_v - packet_c / buffer_at(CDUM, vout);
    endtask

    // -------------------------------------------------------------------------
    // Time 0
    // -------------------------------------------------------------------------
    initial begin
        stepped     = 1'b0;
        dum_v       = 0.0;
        q_filter_c  = 0.0;
        up_steered  = 1'b0;
        dn_steered  = 1'b0;
        last_time   = 0.0;
        loaded      = 1'b0;
        operating_v = -1.0;
        outside_steps = 0;

        directory = TABLES;
        void'($value$plusargs("tables=%s", directory));
        read_currents();
        read_timing();
        read_charge();
        read_buffer();
        seed = SEED;
        void'($value$plusargs("seed=%d", seed));
        mismatch_z = seed != 0 ? normal_draw(seed) : 0.0;
        loaded     = 1'b1;
    end

    if (STEP_S > 0.0) begin : ticks
        always #(STEP_S * 1e12) advance();
    end

    // -------------------------------------------------------------------------
    // Steering gates
    // -------------------------------------------------------------------------
    cp_steer_timing up_side (
        .pin          (up),
        .rise_delay_s (up_rise_s),
        .fall_delay_s (up_fall_s),
        .gate         (up_on),
        .width_s      (up_width_s)
    );

    cp_steer_timing dn_side (
        .pin          (dn),
        .rise_delay_s (dn_rise_s),
        .fall_delay_s (dn_fall_s),
        .gate         (dn_on),
        .width_s      (dn_width_s)
    );

    always @(up_on)
        if (up_on !== up_steered) begin
            if (!loaded)
                $fatal(1, "%m: UP gate moved before the tables were read");
            advance();
            if (!up_on)
                switch_off(UP, up_width_s);
            up_steered = up_on;
        end

    always @(dn_on)
        if (dn_on !== dn_steered) begin
            if (!loaded)
                $fatal(1, "%m: DN gate moved before the tables were read");
            advance();
            if (!dn_on)
                switch_off(DN, dn_width_s);
            dn_steered = dn_on;
        end

endmodule
