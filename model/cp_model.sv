// ==============================================================================
// cp_model.sv -- charge pump and loop filter joined
// ==============================================================================

`timescale 1ps/1fs

// TABLES is left untyped in every model file, because Icarus cannot bind a
// parameter declared as string when it is passed on to an instance.
module cp_model #(
    parameter      TABLES    = "tests/cases/model",
    parameter int  SEED      = 0,
    parameter real STEP_S    = 10e-12,
    parameter real V_START_V = 0.55
) (
    input  logic up,
    input  logic dn,
    output logic up_on,
    output logic dn_on,
    output real  dum_v,
    output real  v1,
    output real  vctrl
);

    logic stepped;
    real  q_filter_c;

    // The pump reads VOUT at the start of each step, so STEP_S sets how
    // closely the currents follow VCTRL between edges.
    cp_pump_model #(
        .TABLES (TABLES),
        .SEED   (SEED),
        .STEP_S (STEP_S)
    ) pump (
        .up         (up),
        .dn         (dn),
        .vout       (vctrl),
        .up_on      (up_on),
        .dn_on      (dn_on),
        .stepped    (stepped),
        .dum_v      (dum_v),
        .q_filter_c (q_filter_c)
    );

    cp_lf_model #(
        .TABLES    (TABLES),
        .V_START_V (V_START_V)
    ) filter (
        .q_in_c  (q_filter_c),
        .stepped (stepped),
        .v1      (v1),
        .v2      (vctrl)
    );

endmodule
