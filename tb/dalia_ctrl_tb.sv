// ---------------------------------------------------------------------------
// dalia_ctrl_tb.sv   self-checking bench of the controller and model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module dalia_ctrl_tb;

    // -----------------------------------------------------------------------
    // Frame and limits
    // -----------------------------------------------------------------------

    localparam longint PERIOD        = 500_000;         // ns, 2 kS/s
    localparam longint HALF          = PERIOD / 2;
    localparam int     SETTLE_FRAMES = 8;
    localparam real    GAIN_LOW      = 40.0;            // range 0
    localparam real    GAIN_HIGH     = 10.0;            // range 1
    localparam real    FULL_SCALE    = 0.36;            // V, differential output
    localparam real    TOLERANCE     = 0.02 * FULL_SCALE;
    localparam longint READ_DELAY    = 1_000;           // ns after the rise
    localparam int     POSITIONS     = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic range_req;
    logic range;
    logic valid;
    real  vin = 0.0;
    real  vout;

    int checks        = 0;
    int failures      = 0;
    int output_checks = 0;
    int outputs_high  = 0;
    int range_rises   = 0;
    int range_falls   = 0;

    dalia_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .range_req (range_req),
        .range     (range),
        .valid     (valid)
    );

    dalia_model amplifier (
        .clk   (clk),
        .range (range),
        .vin   (vin),
        .vout  (vout)
    );

    // -----------------------------------------------------------------------
    // CLK, rise n at HALF + n PERIOD
    // -----------------------------------------------------------------------

    initial begin
        #(HALF);
        forever begin
            clk = 1'b1;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end
    end

    function automatic longint rise_time(input int rise);
        return HALF + rise * PERIOD;
    endfunction

    // -----------------------------------------------------------------------
    // Input, a new signed level in each reset phase
    // -----------------------------------------------------------------------
    // Levels lie between 1 and 7 mV in magnitude and differ from the last by
    // at least 1 mV, so a wrong gain or a stale sample misses the tolerance
    // at either gain while range 0 stays inside full scale.

    integer input_seed = 20_481;

    always @(posedge clk) begin
        real level;

        #(HALF / 2);
        level = 1.0e-3 + 6.0e-3 * ($unsigned($random(input_seed)) % 1001) / 1000.0;
        if ($random(input_seed) % 2 != 0)
            level = -level;
        if ((level - vin) < 1.0e-3 && (vin - level) < 1.0e-3)
            level = -level;
        vin = level;
    end

    // -----------------------------------------------------------------------
    // Record of every rise, with +record=FILE
    // -----------------------------------------------------------------------
    // vout is the output of the frame that the rise ends; range and valid
    // are those of the frame that it starts.

    integer record_file = 0;
    string  record_name;

    initial begin
        if ($value$plusargs("record=%s", record_name)) begin
            record_file = $fopen(record_name, "w");
            if (record_file == 0)
                $fatal(1, "cannot write %s", record_name);
            $fdisplay(record_file, "time_us range_req range valid vin vout");
        end
    end

    always @(posedge clk) begin
        if (record_file != 0) begin
            #1;
            $fdisplay(record_file, "%.3f %0d %0d %0d %.6e %.6e",
                      $realtime / 1000.0, range_req, range, valid, vin, vout);
        end
    end

    // -----------------------------------------------------------------------
    // Failure reports
    // -----------------------------------------------------------------------

    int frame_number = 0;   // frame after reset that the last rise started

    task automatic fail(input string what);
        failures++;
        $display("FAIL %t, frame %0d after reset: %s", $realtime, frame_number, what);
    endtask

    task automatic check_bit(input string name, input logic seen, input logic wanted, input string rule);
        checks++;
        if (seen !== wanted)
            fail($sformatf("%s is %b, expected %b (%s)", name, seen, wanted, rule));
    endtask

    // -----------------------------------------------------------------------
    // Scoreboard
    // -----------------------------------------------------------------------
    // The expected range after rise n of a run is range_req as it stood at
    // rise n - 1, and 0 at the first rise. VALID of the frame that starts
    // at rise n is high from frame SETTLE_FRAMES + 1 on, unless the
    // expected range moves at that rise.

    logic   request_at_last_rise;
    logic   expected_range = 1'b0;
    logic   expected_valid = 1'b0;
    longint last_rise      = -1;

    logic   range_at_fall;
    real    input_at_fall;
    bit     fall_seen      = 1'b0;

    always @(negedge clk) begin
        range_at_fall = range;
        input_at_fall = vin;
        fall_seen     = 1'b1;
    end

    always @(negedge rst_n) begin
        frame_number   = 0;
        expected_range = 1'b0;
        expected_valid = 1'b0;
        #1;
        check_bit("range", range, 1'b0, "reset asserted");
        check_bit("valid", valid, 1'b0, "reset asserted");
    end

    always @(posedge clk) begin
        logic request;
        logic next_range;
        logic frame_valid;
        logic frame_range;
        real  frame_input;
        bit   frame_complete;
        real  wanted;

        // the frame that ends here, before the registers move
        last_rise      = $time;
        request        = range_req;
        frame_valid    = valid;
        frame_range    = range_at_fall;
        frame_input    = input_at_fall;
        frame_complete = fall_seen;
        fall_seen      = 1'b0;

        if (rst_n !== 1'b1) begin
            frame_number   = 0;
            expected_range = 1'b0;
            expected_valid = 1'b0;
        end else begin
            frame_number++;
            next_range     = (frame_number >= 2) ? request_at_last_rise : 1'b0;
            expected_valid = (frame_number > SETTLE_FRAMES) && (next_range === expected_range);
            expected_range = next_range;
        end
        request_at_last_rise = request;

        // range and VALID of the frame that starts here
        #1;
        check_bit("range", range, expected_range, "range_req two rises back");
        check_bit("valid", valid, expected_valid,
                  expected_valid                  ? "settled and no range change" :
                  (frame_number <= SETTLE_FRAMES) ? "settling after reset" : "range change at this rise");

        // output of the frame that ended here
        #(READ_DELAY - 1);
        if (frame_valid === 1'b1 && frame_complete) begin
            checks++;
            output_checks++;
            if (frame_range !== 1'b0 && frame_range !== 1'b1) begin
                fail($sformatf("range %b at the CLK fall of a valid frame", frame_range));
            end else begin
                wanted = (frame_range ? GAIN_HIGH : GAIN_LOW) * frame_input;
                if (frame_range)
                    outputs_high++;
                if (!(vout - wanted <= TOLERANCE && wanted - vout <= TOLERANCE))
                    fail($sformatf("output of the last frame %.5f V, expected %.5f V (gain %0.0f, input %.4f mV)",
                                   vout, wanted, frame_range ? GAIN_HIGH : GAIN_LOW, frame_input * 1.0e3));
            end
        end
    end

    // outputs move only at a CLK rise or when reset is asserted
    always @(range or valid) begin
        checks++;
        if (rst_n !== 1'b0 && $time != last_rise)
            fail($sformatf("range %b, valid %b changed between CLK rises", range, valid));
    end

    always @(posedge range) if (rst_n === 1'b1) range_rises++;
    always @(negedge range) if (rst_n === 1'b1) range_falls++;

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    // request positions, ns after the rise
    function automatic longint position(input int index);
        case (index)
            0:       return 1;
            1:       return 1_000;
            2:       return 10_000;
            3:       return 60_000;
            4:       return 125_000;
            5:       return 180_000;
            6:       return 200_000;
            7:       return 240_000;
            8:       return 249_000;
            9:       return 249_999;
            10:      return 250_001;
            11:      return 251_000;
            12:      return 260_000;
            13:      return 300_000;
            14:      return 375_000;
            15:      return 420_000;
            16:      return 450_000;
            17:      return 490_000;
            18:      return 499_000;
            default: return 499_999;
        endcase
    endfunction

    int frame;   // rise that the next step counts from

    task automatic wait_until(input int rise, input longint offset);
        longint target;

        target = rise_time(rise) + offset;
        if (target <= $time)
            fail($sformatf("bench step at rise %0d %+0d ns lies in the past", rise, offset));
        else
            #(target - longint'($time));
    endtask

    task automatic request(input int rise, input longint offset, input logic level);
        wait_until(rise, offset);
        range_req = level;
    endtask

    task automatic reset(input int rise, input longint offset, input logic level);
        wait_until(rise, offset);
        rst_n = level;
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        range_req = 1'b0;

        // power-up reset, released in an amplify phase
        #1_000;
        rst_n = 1'b0;
        request(0, 100_000, 1'b1);
        request(1, 100_000, 1'b0);
        reset(1, 400_000, 1'b1);
        frame = 2 + SETTLE_FRAMES + 2;

        // one request each way at every position of the frame
        for (int i = 0; i < POSITIONS; i++) begin
            request(frame,     position(i), 1'b1);
            request(frame + 3, position(i), 1'b0);
            frame += 6;
        end

        // back-to-back requests, one each frame
        request(frame,     300_000, 1'b1);
        request(frame + 1, 100_000, 1'b0);
        request(frame + 2, 499_999, 1'b1);
        request(frame + 3, 250_001, 1'b0);
        request(frame + 4, 1,       1'b1);
        request(frame + 5, 249_999, 1'b0);
        frame += 9;

        // pulses inside one frame never reach range, in both directions
        request(frame,     50_000,  1'b1);
        request(frame,     450_000, 1'b0);
        request(frame + 1, 249_000, 1'b1);
        request(frame + 1, 251_000, 1'b0);
        request(frame + 2, 1,       1'b1);
        request(frame + 2, 499_999, 1'b0);
        request(frame + 3, 10_000,  1'b1);
        request(frame + 6, 50_000,  1'b0);
        request(frame + 6, 450_000, 1'b1);
        request(frame + 7, 249_999, 1'b0);
        request(frame + 7, 250_001, 1'b1);
        request(frame + 8, 1,       1'b0);
        request(frame + 8, 499_999, 1'b1);
        request(frame + 9, 10_000,  1'b0);
        frame += 12;

        // a pulse across one rise gives range for one frame
        request(frame,     499_000, 1'b1);
        request(frame + 1, 1_000,   1'b0);
        request(frame + 4, 499_999, 1'b1);
        request(frame + 5, 1,       1'b0);
        frame += 8;

        // reset mid-run at range 1, asserted in a reset phase, with requests
        // while it is held and range 1 again from frame 2
        request(frame,     200_000, 1'b1);
        reset(frame + 5,   100_000, 1'b0);
        request(frame + 6, 300_000, 1'b0);
        request(frame + 7, 100_000, 1'b1);
        reset(frame + 7,   300_000, 1'b1);
        frame += 8 + 12;

        // reset asserted in an amplify phase and released in a reset phase,
        // range 1 from frame 2 and 0 from frame 9
        reset(frame,       400_000, 1'b0);
        reset(frame + 2,   50_000,  1'b1);
        request(frame + 9, 200_000, 1'b0);
        frame += 3 + 13;

        // reset asserted just after a rise and released just before one,
        // range 1 from frame 10
        reset(frame,       1_000,   1'b0);
        request(frame + 1, 200_000, 1'b1);
        request(frame + 2, 100_000, 1'b0);
        reset(frame + 3,   -1_000,  1'b1);
        request(frame + 10, 300_000, 1'b1);
        frame += 3 + 13;

        // short reset inside one amplify phase at range 1
        reset(frame, 260_000, 1'b0);
        reset(frame, 400_000, 1'b1);
        frame += 1 + 12;

        // reset held across one rise, 1 us each side, request moving 1 ns
        // before the release
        reset(frame,   -1_000,  1'b0);
        request(frame, 999,     1'b0);
        reset(frame,   1_000,   1'b1);
        frame += 1 + 12;

        // back to range 0 and settled
        request(frame, 125_000, 1'b1);
        request(frame + 3, 375_000, 1'b0);
        frame += 6;

        wait_until(frame, 100_000);

        // coverage
        if (output_checks - outputs_high == 0 || outputs_high == 0)
            fail($sformatf("outputs checked at range 0: %0d, at range 1: %0d", output_checks - outputs_high, outputs_high));
        if (range_rises == 0 || range_falls == 0)
            fail($sformatf("range rose %0d and fell %0d times", range_rises, range_falls));

        $display("frames = %0d", frame);
        $display("output_checks = %0d", output_checks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
