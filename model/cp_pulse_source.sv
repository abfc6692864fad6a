// ==============================================================================
// cp_pulse_source.sv -- UP and DN pulse trains for the model benches
// ==============================================================================

`timescale 1ps/1fs

module cp_pulse_source #(
    parameter real PERIOD_S = 6.4e-9,
    parameter real WIDTH_S  = 200e-12,
    parameter real START_S  = 1e-9
) (
    output logic up,
    output logic dn
);

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    // Each pulse starts its lead early and both end together at
    // START_S + WIDTH_S into the cycle
    task automatic run(input int cycles, input real up_lead_s, input real dn_lead_s);
        if (up_lead_s > START_S || dn_lead_s > START_S
                || up_lead_s <= -WIDTH_S || dn_lead_s <= -WIDTH_S)
            $fatal(1, "%m: leads %g s and %g s do not fit the cycle", up_lead_s, dn_lead_s);
        repeat (cycles) begin
            up <= #((START_S - up_lead_s) * 1e12) 1'b1;
            dn <= #((START_S - dn_lead_s) * 1e12) 1'b1;
            up <= #((START_S + WIDTH_S) * 1e12) 1'b0;
            dn <= #((START_S + WIDTH_S) * 1e12) 1'b0;
            #(PERIOD_S * 1e12);
        end
    endtask

    // One pulse at START_S, with nothing on the other side
    task automatic single(input bit up_side, input real width);
        if (up_side) begin
            up <= #(START_S * 1e12) 1'b1;
            up <= #((START_S + width) * 1e12) 1'b0;
        end else begin
            dn <= #(START_S * 1e12) 1'b1;
            dn <= #((START_S + width) * 1e12) 1'b0;
        end
        #(PERIOD_S * 1e12);
    endtask

endmodule
