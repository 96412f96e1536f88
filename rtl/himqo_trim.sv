// I/Q trim

module himqo_trim (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              apply,
    input  logic signed [7:0] code,
    output logic signed [4:0] clamped,
    output logic [4:0]        trim_i,
    output logic [4:0]        trim_q
);

    localparam logic signed [7:0] LIMIT = 8'sd15;

    logic signed [4:0] applied;

    // Clamp the code to +-15 so that 16 +- t fits five bits
    always_comb begin
        if (code > LIMIT) begin
            clamped = 5'(LIMIT);
        end else if (code < -LIMIT) begin
            clamped = 5'(-LIMIT);
        end else begin
            clamped = 5'(code);
        end
        applied = apply ? clamped : 5'sd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_i <= 5'd16;
            trim_q <= 5'd16;
        end else begin
            trim_i <= 5'd16 + 5'(applied);
            trim_q <= 5'd16 - 5'(applied);
        end
    end

endmodule
