// ------------------------------------------------------------------
// lock_detect.sv   dither window test and loss-of-lock monitor
// ------------------------------------------------------------------

module lock_detect #(
    parameter int LEAK_SHIFT    = 8,
    parameter int LEAK_LIMIT    = 144,
    parameter int CHECK_WINDOW  = 128,
    parameter int COUNT_ERROR   = 1,
    parameter int TEST_TIMEOUT  = 640
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       monitor,
    input  logic       start_test,
    input  logic       count_done,
    input  logic [9:0] count,
    input  logic [1:0] test_echo,
    input  logic       test_pass,
    output logic [1:0] test_request,
    output logic       test_long,
    output logic       result_valid,
    output logic       result_pass,
    output logic       loss
);

    // Crossings from DIV
    // Requests are numbered by a two-bit Gray count and the DIV side echoes
    // the number of the test it finished. A single toggle would alias when
    // a request is lost to a stopped DIV (a retest at the entry to standby)
    // and the next one finds the old echo and its old result. The echo and
    // the result change on one DIV edge, so the result is read one cycle
    // after the echo arrives in case its own synchroniser took longer.
    logic [1:0] echo_sync;
    logic       pass_sync;

    sync_bit echo_synchroniser0 (.clk(clk), .rst_n(rst_n), .d(test_echo[0]), .q(echo_sync[0]));
    sync_bit echo_synchroniser1 (.clk(clk), .rst_n(rst_n), .d(test_echo[1]), .q(echo_sync[1]));
    sync_bit pass_synchroniser (.clk(clk), .rst_n(rst_n), .d(test_pass), .q(pass_sync));

    // ==============================================================
    // Loss monitor
    // ==============================================================

    // Leaky up-down count of the BBPD decisions
    // balance(k+1) = balance(k) + 2^LEAK_SHIFT early_sign(k) - balance(k) / 2^LEAK_SHIFT
    // It is kept in units of 2^-LEAK_SHIFT of a decision, so the leak keeps
    // its resolution. A fraction p of EARLY held long enough settles at
    // (2p - 1) 2^LEAK_SHIFT decisions, so LEAK_LIMIT = 144 with a shift of 8
    // needs more than 78% of one sign for a few time constants, or a run
    // of 212 equal decisions from zero. Noise and the fraction's own error
    // pattern give runs well short of that.
    localparam int BALANCE_BITS = 2 * LEAK_SHIFT + 3;
    localparam int LIMIT_SCALED = LEAK_LIMIT << LEAK_SHIFT;

    logic signed [BALANCE_BITS-1:0] balance;
    logic signed [BALANCE_BITS-1:0] balance_next;
    logic                           count_off;
    logic                           imbalance;
    logic                           trigger;

    assign balance_next = balance + (early ? BALANCE_BITS'(1 << LEAK_SHIFT) : -BALANCE_BITS'(1 << LEAK_SHIFT))
                        - (balance >>> LEAK_SHIFT);
    assign imbalance    = balance > BALANCE_BITS'(LIMIT_SCALED) || balance < -BALANCE_BITS'(LIMIT_SCALED);
    assign count_off    = (count > 10'(CHECK_WINDOW + COUNT_ERROR))
                       || (count < 10'(CHECK_WINDOW - COUNT_ERROR));

    // ==============================================================
    // Window test
    // ==============================================================

    localparam int TIMEOUT_BITS = $clog2(TEST_TIMEOUT + 1);

    logic                    busy;
    logic                    collect;
    logic                    retest;
    logic [TIMEOUT_BITS-1:0] timeout;

    assign trigger = monitor && !busy && (imbalance || (count_done && count_off));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_request <= 2'd0;
            test_long    <= 1'b0;
            busy         <= 1'b0;
            collect      <= 1'b0;
            retest       <= 1'b0;
            timeout      <= '0;
            result_valid <= 1'b0;
            result_pass  <= 1'b0;
            loss         <= 1'b0;
        end else begin
            result_valid <= 1'b0;
            loss         <= 1'b0;

            // Request
            if (!busy && (start_test || trigger)) begin
                test_request <= {test_request[0], !test_request[1]};
                test_long    <= start_test;
                busy         <= 1'b1;
                collect      <= 1'b0;
                retest       <= trigger && !start_test;
                timeout      <= TIMEOUT_BITS'(TEST_TIMEOUT);

            // Result
            end else if (busy) begin
                if (collect || timeout == '0) begin
                    busy    <= 1'b0;
                    collect <= 1'b0;
                    if (retest) begin
                        loss <= monitor && !(collect && pass_sync);
                    end else begin
                        result_valid <= 1'b1;
                        result_pass  <= collect && pass_sync;
                    end
                end else begin
                    collect <= echo_sync == test_request;
                    timeout <= timeout - 1'b1;
                end
            end
        end
    end

    // Balance
    // The count starts again from zero after each test and outside lock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            balance <= '0;
        else if (!monitor || busy)
            balance <= '0;
        else
            balance <= balance_next;
    end

endmodule
