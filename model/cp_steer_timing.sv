// ==============================================================================
// cp_steer_timing.sv -- pin to steering gate timing, one side
// ==============================================================================

`timescale 1ps/1fs

module cp_steer_timing (
    input  logic pin,
    input  real  rise_delay_s,
    input  real  fall_delay_s,
    output logic gate,
    output real  width_s
);
    logic    level;
    realtime rise_time;
    realtime on_time;
    realtime off_time;

    initial begin
        gate      = 1'b0;
        width_s   = 0.0;
        level     = 1'b0;
        rise_time = 0.0;
        on_time   = 0.0;
        off_time  = -1.0;
    end

    always @(pin) begin
        if (pin !== 1'b0 && pin !== 1'b1)
            $fatal(1, "%m: pin is %b at %0.3f ps", pin, $realtime);

        if (pin && !level) begin
            rise_time = $realtime;
            on_time   = rise_time + rise_delay_s * 1e12;
            // The gate holds one pending edge at a time, so a pulse that
            // starts before the last one has turned off cannot be modelled.
            if (on_time <= off_time)
                $fatal(1, "%m: pulse at %0.3f ps starts before the last gate turns off",
                       rise_time);
            gate <= #(rise_delay_s * 1e12) 1'b1;
        end else if (!pin && level) begin
            width_s  = ($realtime - rise_time) * 1e-12;
            off_time = $realtime + fall_delay_s * 1e12;
            if (off_time <= on_time)
                $fatal(1, "%m: %0.3f ps pulse ends before its gate turns on",
                       width_s * 1e12);
            gate <= #(fall_delay_s * 1e12) 1'b0;
        end
        level = pin;
    end
endmodule
