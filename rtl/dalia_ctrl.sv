// ---------------------------------------------------------------------------
// dalia_ctrl.sv   range request synchroniser and output qualifier
// ---------------------------------------------------------------------------

module dalia_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    output logic range,
    output logic valid
);

    localparam int SETTLE_FRAMES = 8;

    logic       request_meta;
    logic       request_sync;
    logic [3:0] frames_since_reset;

    // RANGE_REQ synchroniser
    // range is the second flop itself, so it moves only at a CLK rise, at
    // the start of a reset phase, and the latch in the amplifier takes it
    // while P1D is high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            request_meta <= range_req;
            request_sync <= request_meta;
        end
    end

    assign range = request_sync;

    // frames since reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            frames_since_reset <= '0;
        else if (frames_since_reset != SETTLE_FRAMES[3:0])
            frames_since_reset <= frames_since_reset + 4'd1;
    end

    // VALID for the frame that starts at this CLK rise
    // Low for the first eight frames after reset and for the frame in
    // which range changes. The receiver samples it with the output at the
    // CLK rise that ends the frame. The first synchroniser flop feeds this
    // comparison too, which is safe here because it has a whole period
    // (500 us) to settle before any flop samples it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= (frames_since_reset == SETTLE_FRAMES[3:0])
                     && (request_meta == request_sync);
    end

endmodule
