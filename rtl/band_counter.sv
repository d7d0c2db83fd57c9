// ------------------------------------------------------------------
// band_counter.sv   DIV cycles over a window of REF cycles
// ------------------------------------------------------------------

module band_counter (
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       start,
    input  logic [9:0] window_cycles,
    output logic       busy,
    output logic       done,
    output logic [9:0] count
);

    // ==============================================================
    // DIV domain
    // ==============================================================

    // Gray count
    // The Gray code is registered from the next binary value, so only one
    // bit changes at each DIV edge and the REF side can sample it freely.
    logic [9:0] div_binary;
    logic [9:0] div_binary_next;
    logic [9:0] div_gray;

    assign div_binary_next = div_binary + 10'd1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= 10'd0;
            div_gray   <= 10'd0;
        end else begin
            div_binary <= div_binary_next;
            div_gray   <= div_binary_next ^ (div_binary_next >> 1);
        end
    end

    // ==============================================================
    // REF domain
    // ==============================================================

    // Gray synchroniser
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [9:0] ref_binary;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= 10'd0;
            gray_sync <= 10'd0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : gray_to_binary
        assign ref_binary[bit_index] = ^(gray_sync >> bit_index);
    end

    // Window
    logic [9:0] start_value;
    logic [9:0] cycles_left;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            start_value <= 10'd0;
            cycles_left <= 10'd0;
            busy        <= 1'b0;
            done        <= 1'b0;
            count       <= 10'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                start_value <= ref_binary;
                cycles_left <= window_cycles;
                busy        <= 1'b1;
            end else if (busy) begin
                cycles_left <= cycles_left - 10'd1;
                if (cycles_left == 10'd1) begin
                    count <= ref_binary - start_value;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end
            end
        end
    end

endmodule
