// ------------------------------------------------------------------
// lock_detect.sv   dither window test and loss-of-lock monitor
// ------------------------------------------------------------------

module lock_detect #(
    parameter int RUN_LIMIT     = 16,
    parameter int CHECK_WINDOW  = 128,
    parameter int COUNT_ERROR   = 1,
    parameter int TEST_TIMEOUT  = 640,
    parameter int HOLDOFF       = 256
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

    localparam int RUN_BITS = $clog2(RUN_LIMIT + 1);

    logic [RUN_BITS-1:0] run_length;
    logic                last_early;
    logic                count_off;
    logic                trigger;

    assign count_off = (count > 10'(CHECK_WINDOW + COUNT_ERROR))
                    || (count < 10'(CHECK_WINDOW - COUNT_ERROR));

    // ==============================================================
    // Window test
    // ==============================================================

    localparam int TIMEOUT_BITS = $clog2(TEST_TIMEOUT + 1);

    logic                    busy;
    logic                    collect;
    logic                    retest;
    logic [TIMEOUT_BITS-1:0] timeout;

    // After a retest that passed, the run monitor rests for HOLDOFF cycles.
    // A loop whose lock point sits a fraction of a picosecond off the BBPD
    // threshold gives long runs in normal lock, and without the rest the
    // dither would be on for half the time.
    localparam int HOLDOFF_BITS = $clog2(HOLDOFF + 2);

    logic [HOLDOFF_BITS-1:0] holdoff;

    assign trigger = monitor && !busy
                  && ((run_length == RUN_BITS'(RUN_LIMIT - 1) && holdoff == '0)
                      || (count_done && count_off));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_request <= 2'd0;
            test_long    <= 1'b0;
            busy         <= 1'b0;
            collect      <= 1'b0;
            retest       <= 1'b0;
            timeout      <= '0;
            holdoff      <= '0;
            result_valid <= 1'b0;
            result_pass  <= 1'b0;
            loss         <= 1'b0;
        end else begin
            result_valid <= 1'b0;
            loss         <= 1'b0;
            if (holdoff != '0)
                holdoff <= holdoff - 1'b1;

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
                        loss    <= monitor && !(collect && pass_sync);
                        holdoff <= HOLDOFF_BITS'(HOLDOFF);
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

    // Same-sign run
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_length <= '0;
            last_early <= 1'b0;
        end else begin
            last_early <= early;
            if (!monitor || busy || early != last_early)
                run_length <= '0;
            else if (run_length != RUN_BITS'(RUN_LIMIT - 1))
                run_length <= run_length + 1'b1;
        end
    end

endmodule
