// ==============================================================================
// cp_model_check.sv -- self-checking testbench of the pump model
// ==============================================================================

`timescale 1ps/1fs

module cp_model_check;

    import cp_model_pkg::*;

    localparam IDEAL  = "tests/cases/model";
    localparam SKEW   = "tests/cases/model/skew";
    localparam JOINED = "tests/cases/model/joined";

    // -------------------------------------------------------------------------
    // Values typed from the test tables
    // -------------------------------------------------------------------------
    localparam real R1_OHM       = 5.4e3;
    localparam real C1_F         = 110e-12;
    localparam real C2_F         = 8.5e-12;
    localparam real IDEAL_I_A    = 100e-6;
    localparam real IDEAL_TAU_S  = 1e-9;
    localparam real IDEAL_CDUM_F = 1e-12;
    localparam real SKEW_LEAK_A  = 100e-9;
    localparam real SKEW_SIGMA_A = 2e-6;
    localparam real START_S      = 1e-9;
    localparam real PERIOD_S     = 6.4e-9;

    // skewed tables: IUP = SKEW_IUP0_A + SKEW_SLOPE_S * VOUT
    localparam real SKEW_IUP0_A  = 88e-6;
    localparam real SKEW_SLOPE_S = 40e-6;
    localparam real JOINED_R1    = 1e3;

    int passed;
    int failed;
    int samples;
    bit flagged [0:39];

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input string name, input real value, input real expected,
                         input real tolerance, input string unit);
        if (finite(value) && magnitude(value - expected) <= tolerance) begin
            passed++;
            $display("PASS  %-46s %14.6f %-3s (expected %.6f +- %g)",
                     name, value, unit, expected, tolerance);
        end else begin
            failed++;
            $display("FAIL  %-46s %14.6f %-3s (expected %.6f +- %g)",
                     name, value, unit, expected, tolerance);
        end
    endtask

    // -------------------------------------------------------------------------
    // Ideal tables, OUT held at 0.55 V
    // -------------------------------------------------------------------------
    real  vout_mid_v = 0.55;
    logic ideal_up, ideal_dn, ideal_up_on, ideal_dn_on, ideal_stepped;
    real  ideal_dum_v, ideal_q_c;

    cp_pulse_source ideal_source (.up(ideal_up), .dn(ideal_dn));

    cp_pump_model #(.TABLES(IDEAL)) ideal (
        .up         (ideal_up),
        .dn         (ideal_dn),
        .vout       (vout_mid_v),
        .up_on      (ideal_up_on),
        .dn_on      (ideal_dn_on),
        .stepped    (ideal_stepped),
        .dum_v      (ideal_dum_v),
        .q_filter_c (ideal_q_c)
    );

    // -------------------------------------------------------------------------
    // Skewed tables at 0.55 V, without and with a mismatch draw
    // -------------------------------------------------------------------------
    logic skew_up, skew_dn, skew_up_on, skew_dn_on, skew_stepped;
    logic seeded_up_on, seeded_dn_on, seeded_stepped;
    real  skew_dum_v, skew_q_c, seeded_dum_v, seeded_q_c;

    cp_pulse_source skew_source (.up(skew_up), .dn(skew_dn));

    cp_pump_model #(.TABLES(SKEW)) skew (
        .up         (skew_up),
        .dn         (skew_dn),
        .vout       (vout_mid_v),
        .up_on      (skew_up_on),
        .dn_on      (skew_dn_on),
        .stepped    (skew_stepped),
        .dum_v      (skew_dum_v),
        .q_filter_c (skew_q_c)
    );

    cp_pump_model #(.TABLES(SKEW), .SEED(7)) seeded (
        .up         (skew_up),
        .dn         (skew_dn),
        .vout       (vout_mid_v),
        .up_on      (seeded_up_on),
        .dn_on      (seeded_dn_on),
        .stepped    (seeded_stepped),
        .dum_v      (seeded_dum_v),
        .q_filter_c (seeded_q_c)
    );

    // last gate edges, for the delay checks
    realtime up_on_time  = -1.0;
    realtime up_off_time = -1.0;
    realtime dn_on_time  = -1.0;
    realtime dn_off_time = -1.0;

    always @(posedge skew_up_on) up_on_time  = $realtime;
    always @(negedge skew_up_on) up_off_time = $realtime;
    always @(posedge skew_dn_on) dn_on_time  = $realtime;
    always @(negedge skew_dn_on) dn_off_time = $realtime;

    // -------------------------------------------------------------------------
    // Skewed tables at 0.475 V, between two window points
    // -------------------------------------------------------------------------
    real  vout_low_v = 0.475;
    logic low_up, low_dn, low_up_on, low_dn_on, low_stepped;
    real  low_dum_v, low_q_c;

    cp_pulse_source low_source (.up(low_up), .dn(low_dn));

    cp_pump_model #(.TABLES(SKEW)) low (
        .up         (low_up),
        .dn         (low_dn),
        .vout       (vout_low_v),
        .up_on      (low_up_on),
        .dn_on      (low_dn_on),
        .stepped    (low_stepped),
        .dum_v      (low_dum_v),
        .q_filter_c (low_q_c)
    );

    // -------------------------------------------------------------------------
    // Pump and filter joined
    // -------------------------------------------------------------------------
    logic whole_up, whole_dn, whole_up_on, whole_dn_on;
    real  whole_dum_v, whole_v1, whole_vctrl;

    cp_pulse_source whole_source (.up(whole_up), .dn(whole_dn));

    cp_model #(.TABLES(IDEAL)) whole (
        .up    (whole_up),
        .dn    (whole_dn),
        .up_on (whole_up_on),
        .dn_on (whole_dn_on),
        .dum_v (whole_dum_v),
        .v1    (whole_v1),
        .vctrl (whole_vctrl)
    );

    // UP held from 1 ns on the ideal tables, which end at 1.2 V
    logic held_up, held_dn, held_up_on, held_dn_on;
    real  held_dum_v, held_v1, held_vctrl;

    cp_model #(.TABLES(IDEAL)) held (
        .up    (held_up),
        .dn    (held_dn),
        .up_on (held_up_on),
        .dn_on (held_dn_on),
        .dum_v (held_dum_v),
        .v1    (held_v1),
        .vctrl (held_vctrl)
    );

    // UP held from 1 ns on the skewed tables, with a filter whose C1 holds V1
    logic joined_up, joined_dn, joined_up_on, joined_dn_on;
    real  joined_dum_v, joined_v1, joined_vctrl;

    cp_model #(.TABLES(JOINED)) joined (
        .up    (joined_up),
        .dn    (joined_dn),
        .up_on (joined_up_on),
        .dn_on (joined_dn_on),
        .dum_v (joined_dum_v),
        .v1    (joined_v1),
        .vctrl (joined_vctrl)
    );

    // -------------------------------------------------------------------------
    // Filters alone, fed by the bench
    // -------------------------------------------------------------------------
    real  packet_q_c, fine_q_c, coarse_q_c;
    logic packet_step, fine_step, coarse_step;
    real  packet_v1, packet_v2, fine_v1, fine_v2, coarse_v1, coarse_v2;

    cp_lf_model #(.TABLES(IDEAL), .V_START_V(0.5)) packet_filter (
        .q_in_c (packet_q_c), .stepped (packet_step), .v1 (packet_v1), .v2 (packet_v2));
    cp_lf_model #(.TABLES(IDEAL), .V_START_V(0.5)) fine_filter (
        .q_in_c (fine_q_c), .stepped (fine_step), .v1 (fine_v1), .v2 (fine_v2));
    cp_lf_model #(.TABLES(IDEAL), .V_START_V(0.5)) coarse_filter (
        .q_in_c (coarse_q_c), .stepped (coarse_step), .v1 (coarse_v1), .v2 (coarse_v2));

    // -------------------------------------------------------------------------
    // Net charge per cycle over cycles 9 to 14
    // -------------------------------------------------------------------------
    task automatic qnet_ideal(input real up_lead_s, input real dn_lead_s, output real q_fc);
        real start_c;
        ideal_source.run(8, up_lead_s, dn_lead_s);
        ideal.advance();
        start_c = ideal.q_filter_c;
        ideal_source.run(6, up_lead_s, dn_lead_s);
        ideal.advance();
        q_fc = (ideal.q_filter_c - start_c) / 6.0 * 1e15;
    endtask

    task automatic qnet_skew(input real up_lead_s, input real dn_lead_s,
                             output real skew_fc, output real seeded_fc);
        real skew_start_c, seeded_start_c;
        skew_source.run(8, up_lead_s, dn_lead_s);
        skew.advance();
        seeded.advance();
        skew_start_c   = skew.q_filter_c;
        seeded_start_c = seeded.q_filter_c;
        skew_source.run(6, up_lead_s, dn_lead_s);
        skew.advance();
        seeded.advance();
        skew_fc   = (skew.q_filter_c - skew_start_c) / 6.0 * 1e15;
        seeded_fc = (seeded.q_filter_c - seeded_start_c) / 6.0 * 1e15;
    endtask

    // -------------------------------------------------------------------------
    // Ideal tables
    // -------------------------------------------------------------------------
    task automatic ideal_sequence;
        real start_c, off_c, off_dum_v, q_fc, expected_c;

        // lone UP, 200 ps
        ideal.advance();
        start_c = ideal.q_filter_c;
        fork
            ideal_source.single(1'b1, 200e-12);
            begin
                #((START_S + 200e-12) * 1e12);
                ideal.advance();
                off_c     = ideal.q_filter_c - start_c;
                off_dum_v = ideal.dum_v;
            end
        join
        expected_c = IDEAL_I_A * (200e-12 - IDEAL_TAU_S * (1.0 - $exp(-200e-12 / IDEAL_TAU_S)));
        check("ideal lone UP, charge at turn-off", off_c * 1e15, expected_c * 1e15, 1e-4, "fC");
        check("ideal lone UP, DUM - OUT at turn-off", off_dum_v * 1e3,
              -IDEAL_I_A * IDEAL_TAU_S / IDEAL_CDUM_F * (1.0 - $exp(-200e-12 / IDEAL_TAU_S)) * 1e3,
              1e-4, "mV");
        #30000;
        ideal.advance();
        check("ideal lone UP, whole charge", (ideal.q_filter_c - start_c) * 1e15, 20.0, 1e-3, "fC");

        // lone DN, 200 ps
        start_c = ideal.q_filter_c;
        ideal_source.single(1'b0, 200e-12);
        #30000;
        ideal.advance();
        check("ideal lone DN, whole charge", (ideal.q_filter_c - start_c) * 1e15,
              -20.0, 1e-3, "fC");

        // equal pulses and 40 ps leads
        qnet_ideal(0.0, 0.0, q_fc);
        check("ideal equal pulses", q_fc, 0.0, 1e-3, "fC");
        qnet_ideal(40e-12, 0.0, q_fc);
        check("ideal UP lead 40 ps", q_fc, 4.0, 1e-3, "fC");
        qnet_ideal(0.0, 40e-12, q_fc);
        check("ideal DN lead 40 ps", q_fc, -4.0, 1e-3, "fC");
    endtask

    // -------------------------------------------------------------------------
    // Skewed tables
    // -------------------------------------------------------------------------
    task automatic skew_sequence;
        real     start_c, skew_fc, seeded_fc;
        realtime pin_time;

        // lone UP, 800 ps, beyond the widest tabled width
        skew.advance();
        start_c  = skew.q_filter_c;
        pin_time = $realtime + START_S * 1e12;
        skew_source.single(1'b1, 800e-12);
        check("skew UP gate on after the pin", up_on_time - pin_time, 60.0, 1e-3, "ps");
        check("skew UP gate off after the pin", up_off_time - pin_time, 890.0, 1e-3, "ps");
        #30000;
        skew.advance();
        check("skew lone UP 800 ps, charge less leakage",
              (skew.q_filter_c - start_c - SKEW_LEAK_A * (PERIOD_S + 30e-9)) * 1e15,
              95.78, 1e-3, "fC");

        // lone DN, 80 ps, between width 0 and the narrowest
        start_c  = skew.q_filter_c;
        pin_time = $realtime + START_S * 1e12;
        skew_source.single(1'b0, 80e-12);
        check("skew DN gate on after the pin", dn_on_time - pin_time, 50.0, 1e-3, "ps");
        check("skew DN gate off after the pin", dn_off_time - pin_time, 150.0, 1e-3, "ps");
        #30000;
        skew.advance();
        check("skew lone DN 80 ps, charge less leakage",
              (skew.q_filter_c - start_c - SKEW_LEAK_A * (PERIOD_S + 30e-9)) * 1e15,
              -9.84, 1e-3, "fC");

        // equal pulses and 40 ps leads
        qnet_skew(0.0, 0.0, skew_fc, seeded_fc);
        check("skew equal pulses", skew_fc, 7.473333, 1e-3, "fC");
        check("skew no seed draws nothing", skew.mismatch_z, 0.0, 0.0, "");
        check("seeded draw is not zero", magnitude(seeded.mismatch_z) > 1e-3, 1.0, 0.0, "");
        check("seeded equal pulses, mismatch share", seeded_fc - skew_fc,
              SKEW_SIGMA_A * seeded.mismatch_z / 2.0 * 450e-12 * 1e15, 1e-4, "fC");
        qnet_skew(40e-12, 0.0, skew_fc, seeded_fc);
        check("skew UP lead 40 ps", skew_fc, 12.14, 1e-3, "fC");
        qnet_skew(0.0, 40e-12, skew_fc, seeded_fc);
        check("skew DN lead 40 ps", skew_fc, 3.873333, 1e-3, "fC");
    endtask

    // The buffer table differs across the window, so DUM - OUT at 0.475 V
    // follows the tau and Cdum interpolated there (0.9 ns, 1.1 pF). The
    // gate is on for 230 ps and the switching charge of the pulse lands on
    // Cdum at turn-off.
    task automatic low_sequence;
        real start_c, tau_s, cdum_f, current_a, gate_s, packet_c, off_v;
        realtime off_time;

        tau_s     = 0.9e-9;
        cdum_f    = 1.1e-12;
        current_a = SKEW_IUP0_A + SKEW_SLOPE_S * vout_low_v - SKEW_LEAK_A;
        gate_s    = 230e-12;
        packet_c  = (2.0 + 1.0 / 3.0 + 0.25) * 1e-15 + SKEW_LEAK_A * gate_s;
        off_v     = -current_a * tau_s / cdum_f * (1.0 - $exp(-gate_s / tau_s))
                    - packet_c / cdum_f;
        fork
            low_source.single(1'b1, 200e-12);
            begin
                @(negedge low_up_on);
                off_time = $realtime;
                #1;
                low.advance();
                check("skew DUM - OUT at 0.475 V, 1 ps after turn-off", low.dum_v * 1e3,
                      off_v * $exp(-1e-12 / tau_s) * 1e3, 1e-4, "mV");
                #(1000.0 - 1.0);
                low.advance();
                check("skew DUM - OUT at 0.475 V, 1 ns after turn-off", low.dum_v * 1e3,
                      off_v * $exp(-1e-9 / tau_s) * 1e3, 1e-4, "mV");
            end
        join
        #30000;

        low_source.run(8, 0.0, 0.0);
        low.advance();
        start_c = low.q_filter_c;
        low_source.run(6, 0.0, 0.0);
        low.advance();
        check("skew equal pulses at 0.475 V", (low.q_filter_c - start_c) / 6.0 * 1e15,
              5.873333, 1e-3, "fC");
    endtask

    // -------------------------------------------------------------------------
    // Pump and filter joined
    // -------------------------------------------------------------------------
    task automatic whole_sequence;
        real stored_c, delivered_c;

        whole_source.run(20, 40e-12, 0.0);
        whole.pump.advance();
        #1;
        delivered_c = whole.pump.q_filter_c;
        stored_c    = C1_F * whole.filter.v1 + C2_F * whole.filter.v2 - (C1_F + C2_F) * 0.55;
        check("joined model, filter charge less delivered", (stored_c - delivered_c) * 1e15,
              0.0, 1e-5, "fC");
        check("joined model, pumped charge in 20 cycles",
              (delivered_c - IDEAL_CDUM_F * whole.pump.dum_v) * 1e15, 80.0, 1e-4, "fC");
    endtask

    // VCTRL passes the top of the ideal tables about 130 ns into the hold
    task automatic held_sequence;
        #1000;
        held_up = 1'b1;
        #49000;
        held.pump.advance();
        check("held UP, steps outside the tables by 50 ns", held.pump.outside_steps, 0.0, 0.0, "");
        #270000;
        held.pump.advance();
        check("held UP, VCTRL above 1.2 V at 320 ns", held_vctrl > 1.2, 1.0, 0.0, "");
        check("held UP, steps outside the tables are counted", held.pump.outside_steps > 1000,
              1.0, 0.0, "");
        held_up = 1'b0;
    endtask

    // With V1 held by C1, the held UP settles where the current through R1
    // equals IUP at VCTRL: VCTRL = (V1 + R1 IUP0) / (1 - R1 slope). A pump
    // that reads V1, or that keeps the current of an earlier VCTRL, settles
    // about 4.6 mV lower. V1 still rises by 0.11 mV/us, and VCTRL follows
    // that ramp about 1 uV behind, hence the tolerance.
    task automatic joined_sequence;
        real expected_v;

        #1000;
        joined_up = 1'b1;
        #299000;
        joined.pump.advance();
        #1;
        expected_v = (joined_v1 + JOINED_R1 * SKEW_IUP0_A) / (1.0 - JOINED_R1 * SKEW_SLOPE_S);
        check("joined skew, held UP, VCTRL against R1 IUP(VCTRL)", joined_vctrl * 1e3,
              expected_v * 1e3, 5e-3, "mV");
        check("joined skew, held UP, VCTRL - V1", (joined_vctrl - joined_v1) * 1e3,
              (expected_v - joined_v1) * 1e3, 5e-3, "mV");
        joined_up = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Filters alone
    // -------------------------------------------------------------------------
    task automatic packet_sequence;
        real tau_d_s, total_v, jump_v;

        tau_d_s = R1_OHM * C1_F * C2_F / (C1_F + C2_F);
        total_v = 0.5 + 1e-12 / (C1_F + C2_F);
        jump_v  = 1e-12 / C2_F;

        // 1 pC within 1 fs
        #100;
        packet_step = ~packet_step;
        #0.001;
        packet_q_c  = 1e-12;
        packet_step = ~packet_step;
        #1;
        check("filter packet, v2 jumps by q/C2", packet_v2 * 1e3, (0.5 + jump_v) * 1e3, 1e-3, "mV");
        check("filter packet, v1 stays", packet_v1 * 1e3, 500.0, 1e-3, "mV");

        #(tau_d_s * 1e12 - 1.0);
        packet_step = ~packet_step;
        #1;
        check("filter packet, v2 after one tau_d", packet_v2 * 1e3,
              (total_v + jump_v * $exp(-1.0) * C1_F / (C1_F + C2_F)) * 1e3, 1e-3, "mV");

        #1000000;
        packet_step = ~packet_step;
        #1;
        check("filter packet, v1 settles to q/(C1 + C2)", packet_v1 * 1e3, total_v * 1e3,
              1e-3, "mV");
        check("filter packet, v2 settles to q/(C1 + C2)", packet_v2 * 1e3, total_v * 1e3,
              1e-3, "mV");
    endtask

    task automatic ramp_sequence;
        real tau_d_s, split_v, expected_v2;

        // 10 uA for 200 ns, in 20 steps and in one
        fork
            for (int k = 1; k <= 20; k++) begin
                #10000;
                fine_q_c  = 10e-6 * k * 10e-9;
                fine_step = ~fine_step;
            end
            begin
                #200000;
                coarse_q_c  = 10e-6 * 200e-9;
                coarse_step = ~coarse_step;
            end
        join
        #1;
        tau_d_s     = R1_OHM * C1_F * C2_F / (C1_F + C2_F);
        split_v     = 10e-6 * R1_OHM * C1_F / (C1_F + C2_F) * (1.0 - $exp(-200e-9 / tau_d_s));
        expected_v2 = 0.5 + 2e-12 / (C1_F + C2_F) + split_v * C1_F / (C1_F + C2_F);
        check("filter ramp, v2 with 10 ns steps", fine_v2 * 1e3, expected_v2 * 1e3, 1e-6, "mV");
        check("filter ramp, v2 with one step", coarse_v2 * 1e3, expected_v2 * 1e3, 1e-6, "mV");
        check("filter ramp, v2 - v1 with one step", (coarse_v2 - coarse_v1) * 1e3, split_v * 1e3,
              1e-6, "mV");
    endtask

    // -------------------------------------------------------------------------
    // Mismatch draws
    // -------------------------------------------------------------------------
    task automatic draw_sequence;
        real z, sum, squares, mean;
        sum     = 0.0;
        squares = 0.0;
        for (int seed = 1; seed <= 400; seed++) begin
            z       = skew.normal_draw(seed);
            sum     = sum + z;
            squares = squares + z * z;
        end
        mean = sum / 400.0;
        check("draws over 400 seeds, mean", mean, 0.0, 0.15, "");
        check("draws over 400 seeds, sigma", $sqrt(squares / 400.0 - mean * mean), 1.0, 0.1, "");
    endtask

    // -------------------------------------------------------------------------
    // X, Z and NaN watch
    // -------------------------------------------------------------------------
    task automatic watch_logic(input int id, input string name, input logic value);
        if ($isunknown(value) && !flagged[id]) begin
            flagged[id] = 1'b1;
            failed++;
            $display("FAIL  %s is %b at %0.3f ps", name, value, $realtime);
        end
    endtask

    task automatic watch_real(input int id, input string name, input real value);
        if (!finite(value) && !flagged[id]) begin
            flagged[id] = 1'b1;
            failed++;
            $display("FAIL  %s is %g at %0.3f ps", name, value, $realtime);
        end
    endtask

    task automatic watch;
        samples++;
        watch_logic(0,  "ideal.up_on",    ideal_up_on);
        watch_logic(1,  "ideal.dn_on",    ideal_dn_on);
        watch_logic(2,  "ideal.stepped",  ideal_stepped);
        watch_logic(3,  "skew.up_on",     skew_up_on);
        watch_logic(4,  "skew.dn_on",     skew_dn_on);
        watch_logic(5,  "skew.stepped",   skew_stepped);
        watch_logic(6,  "seeded.up_on",   seeded_up_on);
        watch_logic(7,  "seeded.dn_on",   seeded_dn_on);
        watch_logic(8,  "seeded.stepped", seeded_stepped);
        watch_logic(9,  "low.up_on",      low_up_on);
        watch_logic(10, "low.dn_on",      low_dn_on);
        watch_logic(11, "low.stepped",    low_stepped);
        watch_logic(12, "whole.up_on",    whole_up_on);
        watch_logic(13, "whole.dn_on",    whole_dn_on);
        watch_real(14, "ideal.dum_v",     ideal_dum_v);
        watch_real(15, "ideal.q_filter_c", ideal_q_c);
        watch_real(16, "skew.dum_v",      skew_dum_v);
        watch_real(17, "skew.q_filter_c", skew_q_c);
        watch_real(18, "seeded.dum_v",    seeded_dum_v);
        watch_real(19, "seeded.q_filter_c", seeded_q_c);
        watch_real(20, "low.dum_v",       low_dum_v);
        watch_real(21, "low.q_filter_c",  low_q_c);
        watch_real(22, "whole.dum_v",     whole_dum_v);
        watch_real(23, "whole.v1",        whole_v1);
        watch_real(24, "whole.vctrl",     whole_vctrl);
        watch_real(25, "packet_filter.v1", packet_v1);
        watch_real(26, "packet_filter.v2", packet_v2);
        watch_real(27, "fine_filter.v2",  fine_v2);
        watch_real(28, "coarse_filter.v2", coarse_v2);
        watch_logic(29, "held.up_on",     held_up_on);
        watch_logic(30, "joined.up_on",   joined_up_on);
        watch_real(31, "held.vctrl",      held_vctrl);
        watch_real(32, "joined.vctrl",    joined_vctrl);
        watch_real(33, "joined.v1",       joined_v1);
    endtask

    // A sequence that waits for an edge which never comes must still end the run
    initial begin
        #5000000;
        $display("FAIL  the checks did not finish within 5 us");
        $fatal(1, "cp_model_check timed out");
    end

    initial begin
        #25;
        forever begin
            watch();
            #100;
        end
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        // Every instance names its own tables, and +tables would override them all
        if ($test$plusargs("tables") || $test$plusargs("seed"))
            $fatal(1, "cp_model_check takes no +tables and no +seed");

        passed      = 0;
        failed      = 0;
        samples     = 0;
        packet_q_c  = 0.0;
        fine_q_c    = 0.0;
        coarse_q_c  = 0.0;
        packet_step = 1'b0;
        fine_step   = 1'b0;
        coarse_step = 1'b0;
        held_up     = 1'b0;
        held_dn     = 1'b0;
        joined_up   = 1'b0;
        joined_dn   = 1'b0;

        fork
            ideal_sequence();
            skew_sequence();
            low_sequence();
            whole_sequence();
            held_sequence();
            joined_sequence();
            packet_sequence();
            ramp_sequence();
        join
        draw_sequence();
        watch();

        if (failed == 0) begin
            passed++;
            $display("PASS  no X or Z on 16 logic outputs, no NaN on 18 real outputs, %0d samples",
                     samples);
        end
        if (failed > 0)
            $fatal(1, "%0d of %0d checks failed", failed, passed + failed);
        $display("PASS  all %0d checks", passed);
        $finish(0);
    end

endmodule
