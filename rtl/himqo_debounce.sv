// Input debounce

module himqo_debounce #(
    parameter int WIDTH  = 1,
    parameter int CYCLES = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    localparam int COUNT_WIDTH = $clog2(CYCLES);

    // Refuse a filter too short to need a counter
    if (CYCLES < 2) begin : cycles_check
        $fatal(1, "himqo_debounce: CYCLES %0d is below 2", CYCLES);
    end

    for (genvar index = 0; index < WIDTH; index++) begin : filter
        logic                   level;
        logic [COUNT_WIDTH-1:0] count;

        // Take a new level once it has held for CYCLES samples in a row
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                level <= 1'b0;
                count <= '0;
            end else if (d[index] == level) begin
                count <= '0;
            end else if (count == COUNT_WIDTH'(CYCLES - 1)) begin
                level <= d[index];
                count <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end

        assign q[index] = level;
    end

endmodule
