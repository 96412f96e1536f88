// Bank search

module himqo_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              start,
    input  logic [10:0]       phase,
    output logic [4:0]        band,
    output logic              checking,
    output logic              done,
    output logic              fail,
    output logic signed [11:0] error
);

    localparam int SETTLE_CYCLES = 5;
    localparam int SHORT_CYCLES  = 32;
    localparam int LONG_CYCLES   = 128;
    localparam logic [10:0] SHORT_TARGET = 11'd256;
    localparam logic [10:0] LONG_TARGET  = 11'd1024;

    // Steps 0 to 4 decide bits 4 to 0, steps 5 and 6 are the check
    localparam logic [2:0] LAST_BIT_STEP = 3'd4;
    localparam logic [2:0] FINAL_STEP    = 3'd5;
    localparam logic [2:0] NEIGHBOUR_STEP = 3'd6;

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING
    } mode_t;

    mode_t              mode;
    logic [2:0]         step;
    logic [6:0]         timer;
    logic [10:0]        start_phase;
    logic [10:0]        count;
    logic               long_window;
    logic               too_fast;
    logic [2:0]         bit_index;
    logic signed [11:0] count_error;
    logic [4:0]         final_code;
    logic signed [11:0] final_error;
    logic [4:0]         neighbour;
    logic [11:0]        final_distance;
    logic [11:0]        neighbour_distance;
    logic signed [12:0] difference;
    logic [12:0]        band_spacing;
    logic               keep_neighbour;

    assign count       = phase - start_phase;
    assign long_window = step >= 3'd3;
    assign too_fast    = count > (long_window ? LONG_TARGET : SHORT_TARGET);
    assign bit_index   = LAST_BIT_STEP - step;
    assign count_error = $signed({1'b0, count}) - $signed({1'b0, LONG_TARGET});
    assign checking    = (mode != IDLE) && (step >= FINAL_STEP);

    // Pick the neighbour on the side of the target
    always_comb begin
        if (band == 5'd0 || (count_error < 0 && band != 5'd31)) begin
            neighbour = band + 5'd1;
        end else begin
            neighbour = band - 5'd1;
        end
    end

    // Compare the two counts of the check
    always_comb begin
        final_distance     = final_error < 0 ? 12'(-final_error) : 12'(final_error);
        neighbour_distance = count_error < 0 ? 12'(-count_error) : 12'(count_error);
        keep_neighbour     = neighbour_distance < final_distance;
        difference         = 13'(final_error) - 13'(count_error);
        band_spacing       = difference < 0 ? 13'(-difference) : 13'(difference);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= IDLE;
            step        <= '0;
            timer       <= '0;
            start_phase <= '0;
            band        <= 5'd16;
            final_code  <= '0;
            final_error <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            error       <= '0;
        end else begin
            done <= 1'b0;

            if (clear) begin
                mode <= IDLE;
                band <= 5'd16;
            end else if (start) begin
                mode  <= SETTLING;
                step  <= '0;
                timer <= 7'(SETTLE_CYCLES - 1);
                band  <= 5'd16;
                fail  <= 1'b0;
            end else begin
                case (mode)
                    IDLE: ;

                    // Wait for the band to settle, then open the window
                    SETTLING: begin
                        if (timer == '0) begin
                            mode        <= COUNTING;
                            start_phase <= phase;
                            timer       <= long_window ? 7'(LONG_CYCLES - 1) : 7'(SHORT_CYCLES - 1);
                        end else begin
                            timer <= timer - 7'd1;
                        end
                    end

                    COUNTING: begin
                        if (timer != '0) begin
                            timer <= timer - 7'd1;
                        end else if (step <= LAST_BIT_STEP) begin
                            // Clear the trial bit if the band runs fast, then try the next
                            if (too_fast) begin
                                band[bit_index] <= 1'b0;
                            end
                            if (step != LAST_BIT_STEP) begin
                                band[bit_index - 3'd1] <= 1'b1;
                            end
                            step  <= step + 3'd1;
                            mode  <= SETTLING;
                            timer <= 7'(SETTLE_CYCLES - 1);
                        end else if (step == FINAL_STEP) begin
                            // Count the final code, then its nearer neighbour
                            final_code  <= band;
                            final_error <= count_error;
                            band        <= neighbour;
                            step        <= NEIGHBOUR_STEP;
                            mode        <= SETTLING;
                            timer       <= 7'(SETTLE_CYCLES - 1);
                        end else begin
                            // Keep the closer code and judge it against one band
                            if (keep_neighbour) begin
                                error <= count_error;
                                fail  <= {1'b0, neighbour_distance} > band_spacing;
                            end else begin
                                band  <= final_code;
                                error <= final_error;
                                fail  <= {1'b0, final_distance} > band_spacing;
                            end
                            mode <= IDLE;
                            done <= 1'b1;
                        end
                    end

                    default: mode <= IDLE;
                endcase
            end
        end
    end

endmodule
