// ---------------------------------------------------------------------------
// dalia_ctrl_reset_tb.sv   controller outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module dalia_ctrl_reset_tb;

    // -----------------------------------------------------------------------
    // Timing
    // -----------------------------------------------------------------------

    localparam longint PERIOD       = 500_000;      // ns, 2 kS/s
    localparam longint HALF         = PERIOD / 2;
    localparam longint CLOCK_EARLY  = 100_000;      // clock joins before reset
    localparam longint ASSERT_HIGH  = 300_000;      // CLK high, reset phase
    localparam longint ASSERT_LOW   = 600_000;      // CLK low, amplify phase
    localparam longint RELEASE      = 1_700_000;
    localparam longint CLOCK_LATE   = RELEASE + 20_000;
    localparam longint REQUEST_FROM = RELEASE + 10_000;
    localparam longint STOP         = RELEASE + 12 * PERIOD;
    localparam int     CASES        = 108;
    localparam int     LISTED       = 20;

    logic clk_run = 1'b0;

    int samples         = 0;
    int unknown_outputs = 0;

    initial begin
        #(HALF);
        forever begin
            clk_run = 1'b1;
            #(HALF);
            clk_run = 1'b0;
            #(HALF);
        end
    end

    function automatic logic level(input int code);
        return (code == 0) ? 1'bx : (code == 1) ? 1'b0 : 1'b1;
    endfunction

    function automatic string level_name(input int code);
        return (code == 0) ? "x" : (code == 1) ? "0" : "1";
    endfunction

    function automatic string clock_name(input bit high);
        return high ? "CLK high" : "CLK low";
    endfunction

    // -----------------------------------------------------------------------
    // One controller for each start state
    // -----------------------------------------------------------------------
    // rst_n, CLK and range_req each start unknown, low or high. CLK either
    // runs before reset is asserted or stays at its start level until after
    // the release, and reset is asserted with CLK high or low.

    for (genvar c = 0; c < CASES; c++) begin : start

        localparam int     RESET_START   = c % 3;
        localparam int     CLOCK_START   = (c / 3) % 3;
        localparam int     REQUEST_START = (c / 9) % 3;
        localparam bit     CLOCK_RUNS    = (c / 27) % 2;
        localparam longint ASSERT        = ((c / 54) % 2) ? ASSERT_LOW : ASSERT_HIGH;
        localparam longint CLOCK_FROM    = CLOCK_RUNS ? CLOCK_EARLY : CLOCK_LATE;

        logic clk       = 1'bx;
        logic rst_n     = 1'bx;
        logic range_req = 1'bx;
        logic range;
        logic valid;
        bit   asserted  = 1'b0;

        dalia_ctrl dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .range_req (range_req),
            .range     (range),
            .valid     (valid)
        );

        // start levels
        initial begin
            #1;
            clk       = level(CLOCK_START);
            rst_n     = level(RESET_START);
            range_req = level(REQUEST_START);
        end

        // clock
        initial begin
            #(CLOCK_FROM);
            forever begin
                clk = clk_run;
                @(clk_run);
            end
        end

        // reset, then requests from a known level
        initial begin
            #(ASSERT);
            rst_n    = 1'b0;
            asserted = 1'b1;
            #(RELEASE - ASSERT);
            rst_n = 1'b1;
            #(REQUEST_FROM - RELEASE);
            range_req = c % 2;
            repeat (4) begin
                #(3 * PERIOD);
                range_req = ~range_req;
            end
        end

        task automatic sample(input string when);
            samples += 2;
            if ($isunknown(range) || $isunknown(valid)) begin
                unknown_outputs += $isunknown(range) + $isunknown(valid);
                if (unknown_outputs <= LISTED)
                    $display("UNKNOWN %t %s, start rst_n %s clk %s range_req %s, clock %s, asserted %s: range %b valid %b",
                             $realtime, when, level_name(RESET_START), level_name(CLOCK_START),
                             level_name(REQUEST_START), CLOCK_RUNS ? "running" : "stopped",
                             clock_name(ASSERT == ASSERT_HIGH), range, valid);
            end
        endtask

        // at every CLK rise and fall once reset is asserted
        always @(posedge clk) if (asserted) begin
            #1;
            sample("after a CLK rise");
        end

        always @(negedge clk) if (asserted) begin
            #1;
            sample("after a CLK fall");
        end

        // fixed points after the assertion and the release
        initial begin
            #(ASSERT + 1);
            sample("reset asserted");
            #(999);
            sample("1 us into reset");
            #((RELEASE - ASSERT) / 2 - 1_000);
            sample("reset held");
            #(RELEASE - 1 - longint'($time));
            sample("before the release");
            #2;
            sample("after the release");
            #(100_000 - 1);
            sample("100 us after the release");
            #(STOP - 1 - longint'($time));
            sample("end of run");
        end

    end

    // -----------------------------------------------------------------------
    // Result
    // -----------------------------------------------------------------------

    initial begin
        $timeformat(-6, 3, " us", 0);
        #(STOP);
        if (unknown_outputs > LISTED)
            $display("UNKNOWN %0d more not listed", unknown_outputs - LISTED);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
