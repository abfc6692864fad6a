// ==============================================================================
// lf_tb.sv -- loop filter model alone, for its table faults
// ==============================================================================

`timescale 1ps/1fs

module lf_tb;

    real  q_in_c = 0.0;
    logic stepped = 1'b0;
    real  v1, v2;

    cp_lf_model #(.V_START_V(0.5)) filter (
        .q_in_c  (q_in_c),
        .stepped (stepped),
        .v1      (v1),
        .v2      (v2)
    );

    // 1 pC over 1 ns, then read C2
    initial begin
        #1000;
        q_in_c  = 1e-12;
        stepped = 1'b1;
        #1;
        $display("v2 = %.6f", v2);
        $finish(0);
    end

endmodule
