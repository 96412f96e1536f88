// I/Q trim

module himqo_trim #(
    parameter int WIDTH = 7
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    apply,
    input  logic signed [7:0]       code,
    output logic signed [WIDTH-1:0] clamped,
    output logic [WIDTH-2:0]        ti,
    output logic [WIDTH-2:0]        tq
);

    // Refuse widths that the 8-bit trim register cannot hold
    if (WIDTH < 2 || WIDTH > 8) begin : width_check
        $fatal(1, "himqo_trim: WIDTH %0d is outside 2 to 8", WIDTH);
    end

    // Stop the negative end at -LIMIT, because -2**(WIDTH-1) needs one more bit on the Q bank
    localparam logic signed [7:0] LIMIT = 8'(2 ** (WIDTH - 1) - 1);

    logic signed [WIDTH-1:0] applied;

    // Clamp the code to the banks' largest magnitude
    always_comb begin
        if (code > LIMIT) begin
            clamped = WIDTH'(LIMIT);
        end else if (code < -LIMIT) begin
            clamped = WIDTH'(-LIMIT);
        end else begin
            clamped = WIDTH'(code);
        end
        applied = apply ? clamped : '0;
    end

    // Drive only the bank on the code's side, in signed magnitude
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ti <= '0;
            tq <= '0;
        end else begin
            ti <= applied > 0 ? (WIDTH-1)'(applied) : '0;
            tq <= applied < 0 ? (WIDTH-1)'(-applied) : '0;
        end
    end

endmodule
