// ------------------------------------------------------------------
// dtc.sv   digital-to-time converter on the DIV edge
// ------------------------------------------------------------------

`timescale 1ns/1fs

module dtc (
    input  logic       div,
    input  logic [7:0] code,
    input  logic       en,
    output wire        ddiv
);

    import model_params::*;

    // Both edges of DIV are delayed by the table at the present code, so DDIV
    // keeps the stretched high time. EN gates the output, and an edge still
    // in the DTC when EN falls is dropped.
    real  rise_time;
    logic in_flight;
    logic delayed;

    initial begin
        delayed   = 1'b0;
        in_flight = 1'b0;
    end

    assign ddiv = delayed & (en === 1'b1);

    always @(posedge div) begin
        rise_time = $realtime;
        in_flight = 1'b1;
        delayed <= #(dtc_delay_of(int'(code)) * 1e9) 1'b1;
    end

    always @(negedge div)
        delayed <= #(dtc_delay_of(int'(code)) * 1e9) 1'b0;

    always @(posedge delayed)
        in_flight = 1'b0;

    always @(negedge en)
        in_flight = 1'b0;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    // The code must not move while an edge is inside the DTC. A change on the
    // REF edge that also disables the DTC (entry to standby) is let through,
    // so the check waits 1 ps for EN.
    task automatic check_code_change(input logic [7:0] new_code);
        #0.001;
        if (in_flight && en === 1'b1)
            $error("dtc: code changed to %0d while the DIV edge of %0.3f ns was in the DTC",
                   new_code, rise_time);
    endtask

    always @(code) begin
        if ($time > 0 && (^code) === 1'bx)
            $error("dtc: code unknown");
        if (in_flight && en === 1'b1)
            fork
                check_code_change(code);
            join_none
    end

endmodule
