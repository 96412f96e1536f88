// Start-up sequencer

module himqo_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_restart,
    input  logic       force_band,
    input  logic       q_lags,
    input  logic       vlo,
    input  logic       vhi,
    input  logic       stable,
    input  logic       search_checking,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       clear_loss,
    input  logic       clear_drift,
    output logic [2:0] state,
    output logic       en,
    output logic       vco_en,
    output logic       preset,
    output logic       div_rst_n,
    output logic       swap,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       drift,
    output logic       cal_fail,
    output logic       order_end,
    output logic       search_start,
    output logic       search_clear,
    output logic       lock_run
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] START   = 3'd2;
    localparam logic [2:0] ORDER   = 3'd3;
    localparam logic [2:0] SEARCH  = 3'd4;
    localparam logic [2:0] CHECK   = 3'd5;
    localparam logic [2:0] ACQUIRE = 3'd6;
    localparam logic [2:0] LOCK    = 3'd7;

    // Step lengths in reference cycles
    localparam logic [10:0] BIAS_LAST    = 11'd99;
    localparam logic [10:0] START_LAST   = 11'd19;
    localparam logic [10:0] RELEASE_AT   = 11'd9;
    localparam logic [10:0] ORDER_LAST   = 11'd9;
    localparam logic [10:0] ACQUIRE_LAST = 11'd1499;

    logic [2:0]  next;
    logic [10:0] timer;
    logic        timed;
    logic        q_expected;
    logic        lock_ok;
    logic        timed_out;
    logic        search_failed;

    assign order_end     = state == ORDER && timer == '0;
    assign lock_ok       = stable && q_lags == q_expected && !vlo && !vhi;
    assign timed_out     = state == ACQUIRE && timed && timer == '0 && !lock_ok;
    assign search_failed = state == CHECK && search_done && search_fail;

    // Next step
    always_comb begin
        next = state;
        case (state)
            IDLE:    if (enable && !cal_fail) next = BIAS;
            BIAS:    if (timer == '0) next = START;
            START:   if (timer == '0) next = ORDER;
            ORDER:   if (order_end) next = force_band ? ACQUIRE : SEARCH;
            SEARCH:  if (search_checking) next = CHECK;
            CHECK:   if (search_done) next = search_fail ? IDLE : ACQUIRE;
            ACQUIRE: begin
                if (lock_ok) next = LOCK;
                else if (timed_out) next = IDLE;
            end
            LOCK:    if (!lock_ok) next = auto_restart ? START : ACQUIRE;
            default: next = IDLE;
        endcase
        if (!enable) next = IDLE;
    end

    // Step timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            timed <= 1'b0;
        end else if (next != state) begin
            case (next)
                BIAS:    timer <= BIAS_LAST;
                START:   timer <= START_LAST;
                ORDER:   timer <= ORDER_LAST;
                ACQUIRE: timer <= ACQUIRE_LAST;
                default: timer <= '0;
            endcase
            // The 15 us limit runs from the release of preset, not from a relock
            if (next == ACQUIRE) timed <= state != LOCK;
        end else if (timer != '0) begin
            timer <= timer - 11'd1;
        end
    end

    // Step and analog controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            en           <= 1'b0;
            vco_en       <= 1'b0;
            preset       <= 1'b1;
            div_rst_n    <= 1'b0;
            lock         <= 1'b0;
            lock_run     <= 1'b0;
            search_start <= 1'b0;
            search_clear <= 1'b0;
        end else begin
            state        <= next;
            en           <= next != IDLE;
            vco_en       <= next != IDLE && next != BIAS;
            preset       <= next != ACQUIRE && next != LOCK;
            lock         <= next == LOCK;
            lock_run     <= next == ACQUIRE || next == LOCK;
            search_start <= state == ORDER && next == SEARCH;
            search_clear <= state != START && next == START;

            // Release the divider once the oscillator has run for 0.1 us
            if (next == IDLE || next == BIAS) begin
                div_rst_n <= 1'b0;
            end else if (state == START && timer == RELEASE_AT) begin
                div_rst_n <= 1'b1;
            end
        end
    end

    // Quadrature order, read at the end of the Order step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            swap       <= 1'b0;
            q_expected <= 1'b1;
        end else if (order_end) begin
            swap       <= !q_lags;
            q_expected <= q_lags;
        end
    end

    // Sticky flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_of_lock <= 1'b0;
            drift        <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            if (state == LOCK && !lock_ok) begin
                loss_of_lock <= 1'b1;
            end else if (clear_loss) begin
                loss_of_lock <= 1'b0;
            end

            if (state == LOCK && (vlo || vhi)) begin
                drift <= 1'b1;
            end else if (clear_drift) begin
                drift <= 1'b0;
            end

            if (search_failed || timed_out) begin
                cal_fail <= 1'b1;
            end else if (!enable) begin
                cal_fail <= 1'b0;
            end
        end
    end

endmodule
