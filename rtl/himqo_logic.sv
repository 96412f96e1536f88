// HIMQO control logic

module himqo_logic #(
    parameter int TRIM_WIDTH = 7
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       fb,
    input  logic [3:0] ph,
    input  logic       q_lags,
    input  logic       vlo,
    input  logic       vhi,

    input  logic [3:0] reg_address,
    input  logic [7:0] reg_write_data,
    input  logic       reg_write,
    output logic [7:0] reg_read_data,

    output logic       en,
    output logic       vco_en,
    output logic       preset,
    output logic       div_rst_n,
    output logic [4:0] band,
    output logic [TRIM_WIDTH-2:0] ti,
    output logic [TRIM_WIDTH-2:0] tq,
    output logic [2:0] icp,
    output logic       swap,
    output logic       lock,
    output logic       cal_fail
);

    logic              enable;
    logic              auto_restart;
    logic              force_band;
    logic              force_trim;
    logic [4:0]        forced_band;
    logic signed [7:0] trim_code;
    logic signed [TRIM_WIDTH-1:0] trim_clamped;
    logic              clear_loss;
    logic              clear_drift;

    logic              q_lags_sync;
    logic              vlo_sync;
    logic              vhi_sync;
    logic              q_lags_steady;
    logic              vlo_steady;
    logic              vhi_steady;
    logic [10:0]       phase;

    logic [2:0]        state;
    logic              loss_of_lock;
    logic              drift;
    logic              stable;
    logic              lock_run;
    logic              order_end;
    logic              band_forced;
    logic [4:0]        held_band;
    logic              search_start;
    logic              search_clear;
    logic              search_checking;
    logic              search_done;
    logic              search_fail;
    logic [4:0]        search_band;
    logic signed [11:0] search_error;
    logic signed [7:0] last_count;

    // Comparator and order inputs
    himqo_sync #(.WIDTH(3)) analog_sync (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    ({q_lags, vlo, vhi}),
        .q    ({q_lags_sync, vlo_sync, vhi_sync})
    );

    // Ignore pulses shorter than four reference cycles, so that a glitch does not restart the sequence
    himqo_debounce #(.WIDTH(3), .CYCLES(4)) analog_debounce (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    ({q_lags_sync, vlo_sync, vhi_sync}),
        .q    ({q_lags_steady, vlo_steady, vhi_steady})
    );

    himqo_phase phase_sampler (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .fb   (fb),
        .ph   (ph),
        .phase(phase)
    );

    himqo_sequencer sequencer (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .enable         (enable),
        .auto_restart   (auto_restart),
        .force_band     (force_band),
        .q_lags         (q_lags_steady),
        .vlo            (vlo_steady),
        .vhi            (vhi_steady),
        .stable         (stable),
        .search_checking(search_checking),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .clear_loss     (clear_loss),
        .clear_drift    (clear_drift),
        .state          (state),
        .en             (en),
        .vco_en         (vco_en),
        .preset         (preset),
        .div_rst_n      (div_rst_n),
        .swap           (swap),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock),
        .drift          (drift),
        .cal_fail       (cal_fail),
        .order_end      (order_end),
        .search_start   (search_start),
        .search_clear   (search_clear),
        .lock_run       (lock_run)
    );

    himqo_search search (
        .clk     (ref_clk),
        .rst_n   (rst_n),
        .clear   (search_clear),
        .start   (search_start),
        .phase   (phase),
        .band    (search_band),
        .checking(search_checking),
        .done    (search_done),
        .fail    (search_fail),
        .error   (search_error)
    );

    himqo_lock lock_detector (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .run   (lock_run),
        .hold  (vlo_steady || vhi_steady),
        .phase (phase),
        .stable(stable)
    );

    himqo_trim #(.WIDTH(TRIM_WIDTH)) trim (
        .clk    (ref_clk),
        .rst_n  (rst_n),
        .apply  (force_trim),
        .code   (trim_code),
        .clamped(trim_clamped),
        .ti     (ti),
        .tq     (tq)
    );

    himqo_registers #(.TRIM_WIDTH(TRIM_WIDTH)) registers (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .address     (reg_address),
        .write_data  (reg_write_data),
        .write       (reg_write),
        .read_data   (reg_read_data),
        .enable      (enable),
        .auto_restart(auto_restart),
        .force_band  (force_band),
        .force_trim  (force_trim),
        .icp         (icp),
        .forced_band (forced_band),
        .trim_code   (trim_code),
        .clear_loss  (clear_loss),
        .clear_drift (clear_drift),
        .band        (band),
        .trim_clamped(trim_clamped),
        .lock        (lock),
        .loss_of_lock(loss_of_lock),
        .drift       (drift),
        .cal_fail    (cal_fail),
        .swap        (swap),
        .state       (state),
        .last_count  (last_count)
    );

    // Saturate the kept count's error to the register
    always_comb begin
        if (search_error > 12'sd127) begin
            last_count = 8'sd127;
        end else if (search_error < -12'sd128) begin
            last_count = -8'sd128;
        end else begin
            last_count = 8'(search_error);
        end
    end

    // Hold forced band and its code from one Order step to the next, so that a
    // register write cannot move the bank under a search or a lock
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band_forced <= 1'b0;
            held_band   <= 5'd16;
        end else if (order_end) begin
            band_forced <= force_band;
            held_band   <= forced_band;
        end
    end

    // Register the band so that the bank sees no glitch
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= 5'd16;
        end else begin
            band <= band_forced ? held_band : search_band;
        end
    end

endmodule
