// ------------------------------------------------------------------
// bias.sv   bias start-up model
// ------------------------------------------------------------------

`timescale 1ns/1fs

module bias (
    input  logic en,
    output logic ready
);

    import model_params::*;

    // Start-up delay
    // A second rising edge of EN restarts the count, and EN low drops the
    // reference current at once.
    int starts = 0;

    initial ready = 1'b0;

    task automatic start_up(input int this_start);
        #(bias_start_s * 1e9);
        if (starts == this_start && en === 1'b1)
            ready = 1'b1;
    endtask

    always @(en) begin
        starts++;
        ready = 1'b0;
        if (en === 1'b1)
            fork
                start_up(starts);
            join_none
    end

    // Checks
    always @(en)
        if ($time > 0 && (^en) === 1'bx)
            $error("bias: EN unknown");

endmodule
