// Phase lock detector

module himqo_lock (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        hold,
    input  logic [10:0] phase,
    output logic        stable
);

    localparam logic [10:0] STEP_PER_CYCLE = 11'd8;
    localparam logic [6:0]  WINDOW_LAST    = 7'd127;

    logic [10:0] expected;
    logic [10:0] deviation;
    logic        near;
    logic [6:0]  cycles;

    assign deviation = phase - expected;
    assign near      = (deviation == 11'd0) || (deviation == 11'd1) || (deviation == 11'h7ff);

    // Restart the window on a move of two counts or a vctrl at the edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected <= '0;
            cycles   <= '0;
            stable   <= 1'b0;
        end else if (!run || !near || hold) begin
            expected <= phase + STEP_PER_CYCLE;
            cycles   <= '0;
            stable   <= 1'b0;
        end else begin
            expected <= expected + STEP_PER_CYCLE;
            if (cycles == WINDOW_LAST) begin
                stable <= 1'b1;
            end else begin
                cycles <= cycles + 7'd1;
            end
        end
    end

endmodule
