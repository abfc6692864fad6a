// ==============================================================================
// qnet_tb.sv -- model net charge per cycle into a held OUT
// ==============================================================================

`timescale 1ps/1fs

module qnet_tb;

    real  vout_v;
    real  up_lead_s;
    real  dn_lead_s;
    real  start_c;
    logic up, dn, up_on, dn_on, stepped;
    real  dum_v, q_filter_c;

    cp_pulse_source source (.up(up), .dn(dn));

    cp_pump_model pump (
        .up         (up),
        .dn         (dn),
        .vout       (vout_v),
        .up_on      (up_on),
        .dn_on      (dn_on),
        .stepped    (stepped),
        .dum_v      (dum_v),
        .q_filter_c (q_filter_c)
    );

    function automatic real number_arg(input string name);
        string text, extra;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "qnet_tb: +%s= is missing", name);
        if ($sscanf(text, "%g %s", value, extra) != 1 || value != value)
            $fatal(1, "qnet_tb: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        vout_v    = number_arg("vout");
        up_lead_s = number_arg("uplead");
        dn_lead_s = number_arg("dnlead");

        // eight cycles settle, cycles 9 to 14 are measured
        source.run(8, up_lead_s, dn_lead_s);
        pump.advance();
        start_c = pump.q_filter_c;
        source.run(6, up_lead_s, dn_lead_s);
        pump.advance();

        $display("q_fc = %.6g", (pump.q_filter_c - start_c) / 6.0 * 1e15);
        $display("mismatch_pct = %.6g", pump.mismatch_pct());
        $display("outside_steps = %0d", pump.outside_steps);
        $finish(0);
    end

endmodule
