// ------------------------------------------------------------------
// port_order.sv   walking one on three d_cosim output ports
// ------------------------------------------------------------------

`timescale 1fs/1fs

// Bit i of a port of width W is high while RST_N is high and the count of
// REF rising edges modulo W is i.
module port_order (
    input  wire [5:0]  inputs,
    output wire [31:0] first,
    output wire [21:0] second,
    output wire [7:0]  third
);

    wire ref_clk = inputs[5];
    wire rst_n   = inputs[3];

    logic [7:0] count = 8'd0;

    always @(posedge ref_clk)
        count <= count + 8'd1;

    assign first  = rst_n ? 32'd1 << (count % 32) : 32'd0;
    assign second = rst_n ? 22'd1 << (count % 22) : 22'd0;
    assign third  = rst_n ? 8'd1 << (count % 8) : 8'd0;

endmodule
