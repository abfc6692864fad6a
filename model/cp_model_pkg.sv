// ==============================================================================
// cp_model_pkg.sv -- shared helpers of the pump model
// ==============================================================================

`timescale 1ps/1fs

package cp_model_pkg;

    // NaN fails the first test and infinity one of the bounds
    function automatic bit finite(input real value);
        return value == value && value < 1e300 && value > -1e300;
    endfunction

endpackage
