// Feedback phase sampler

module himqo_phase (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [3:0]  ph,
    output logic [10:0] phase
);

    logic       fb_n;
    logic [7:0] rise_gray;
    logic [7:0] fall_gray;
    logic [7:0] rise_sync;
    logic [7:0] fall_sync;
    logic [3:0] ph_sync;
    logic [2:0] step;
    logic [7:0] rises;
    logic [7:0] falls;
    logic [7:0] coarse;

    assign fb_n = ~fb;

    // Count feedback cycles on both edges
    himqo_gray_counter #(.WIDTH(8)) rise_counter (
        .clk  (fb),
        .rst_n(rst_n),
        .gray (rise_gray)
    );

    himqo_gray_counter #(.WIDTH(8)) fall_counter (
        .clk  (fb_n),
        .rst_n(rst_n),
        .gray (fall_gray)
    );

    // Bring phase and counts to the reference
    himqo_sync #(.WIDTH(20)) sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    ({ph, rise_gray, fall_gray}),
        .q    ({ph_sync, rise_sync, fall_sync})
    );

    // Assign the function names, because the flow's default reader refuses return
    function automatic logic [2:0] johnson_step(input logic [3:0] state);
        logic [2:0] ones;
        ones = {2'b00, state[0]} + {2'b00, state[1]} + {2'b00, state[2]};
        johnson_step = state[3] ? 3'd7 - ones : ones;
    endfunction

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        end
        gray_to_binary = binary;
    endfunction

    assign step  = johnson_step(ph_sync);
    assign rises = gray_to_binary(rise_sync);
    assign falls = gray_to_binary(fall_sync);

    // Take the coarse count from the counter that last moved at least two
    // steps away from the sampled phase. fb rises entering step 4 and falls
    // entering step 0, so the counter of that edge can be sampled on either
    // side of its change while the phase reads the step beside it.
    always_comb begin
        case (step)
            3'd2, 3'd3, 3'd4, 3'd5: coarse = falls;
            3'd6, 3'd7:             coarse = rises - 8'd1;
            default:                coarse = rises;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
        end else begin
            phase <= {coarse, step};
        end
    end

endmodule
