// Control logic testbench

`timescale 1ns / 1ps

module himqo_tb;

    localparam real VMID          = 0.9;
    localparam real TARGET_GHZ    = 3.2;
    localparam real NEAR_VMID     = 0.005;
    localparam real VHI_LEVEL     = 1.30;
    localparam real BUDGET_US     = 13.0;
    localparam int  STATE_START   = 2;
    localparam int  STATE_ORDER   = 3;
    localparam int  STATE_SEARCH  = 4;
    localparam int  STATE_CHECK   = 5;
    localparam int  STATE_LOCK    = 7;
    localparam int  TRIM_WIDTH    = 7;
    localparam int  LOCK_CYCLES   = 129;
    localparam int  PHASE_PATH    = 4;
    localparam int  DROP_LIMIT    = 12;
    localparam int  TRIM_LIMIT    = 2 ** (TRIM_WIDTH - 1) - 1;
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] BAND    = 4'h1;
    localparam logic [3:0] TRIM    = 4'h2;
    localparam logic [3:0] STATUS  = 4'h3;
    localparam logic [3:0] COUNT   = 4'h4;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_address = '0;
    logic [7:0] reg_write_data = '0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_read_data;
    logic       fb;
    logic [3:0] ph;
    logic       q_lags;
    logic       vlo;
    logic       vhi;
    logic       en;
    logic       vco_en;
    logic       preset;
    logic       div_rst_n;
    logic [4:0] band;
    logic [TRIM_WIDTH-2:0] ti;
    logic [TRIM_WIDTH-2:0] tq;
    logic [2:0] icp;
    logic       swap;
    logic       lock;
    logic       cal_fail;

    himqo_logic #(.TRIM_WIDTH(TRIM_WIDTH)) dut (.*);

    himqo_plant plant (
        .ref_clk  (ref_clk),
        .en       (en),
        .vco_en   (vco_en),
        .preset   (preset),
        .div_rst_n(div_rst_n),
        .band     (band),
        .icp      (icp),
        .fb       (fb),
        .ph       (ph),
        .q_lags   (q_lags),
        .vlo      (vlo),
        .vhi      (vhi)
    );

    // 100 MHz reference
    always #5 ref_clk = ~ref_clk;

    int    checks;
    int    failures;
    int    cases;
    int    case_failures;
    string case_name;
    real   enable_time;

    // Case monitors
    bit    lock_seen;
    real   first_lock_time;
    int    zero_run;
    int    zero_counted;
    int    restarts;
    int    searches;
    real   search_vctrl [0:7];
    int    search_band [0:7];
    int    previous_state;
    int    both_tanks;
    int    reset_trim;
    int    cycle_count;
    int    release_cycle;
    int    lock_cycle;
    int    preset_gaps;

    always @(posedge ref_clk) begin
        if (lock && !lock_seen) begin
            lock_seen       = 1'b1;
            first_lock_time = $realtime;
        end
        if (dut.state == STATE_CHECK && band == 5'd0) begin
            zero_run++;
            if (zero_run > zero_counted) zero_counted = zero_run;
        end else begin
            zero_run = 0;
        end
        if (dut.state == STATE_START && previous_state == STATE_LOCK) restarts++;
        if (dut.state == STATE_SEARCH && previous_state == STATE_ORDER) begin
            if (searches < 8) begin
                search_vctrl[searches] = plant.vctrl;
                search_band[searches]  = band;
            end
            searches++;
        end
        if (ti != '0 && tq != '0) both_tanks++;
        if (preset === 1'b0 && release_cycle < 0) release_cycle = cycle_count;
        if (lock && lock_cycle < 0) lock_cycle = cycle_count;
        if (dut.state >= STATE_START && dut.state <= STATE_CHECK && preset !== 1'b1) preset_gaps++;
        previous_state = dut.state;
        cycle_count++;
    end

    // Sample the trim 1 ns after the edge, clear of the reset's own edges
    always @(posedge ref_clk) begin
        #1;
        if (!rst_n && (ti != '0 || tq != '0)) reset_trim++;
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (condition) begin
            $display("  ok   %s", what);
        end else begin
            failures++;
            case_failures++;
            $display("  FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge ref_clk);
        reg_write      = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_address = address;
        @(negedge ref_clk);
        data = reg_read_data;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Reset the logic and the plant, then enable the sequence
    task automatic begin_case(input string name, input real scale, input bit auto_restart);
        case_name     = name;
        case_failures = 0;
        cases++;
        $display("case %s: running (frequency scale %0.5f)", name, scale);
        reset_trim    = 0;
        rst_n = 1'b0;
        plant.restart(scale);
        wait_cycles(5);
        @(negedge ref_clk);
        rst_n           = 1'b1;
        lock_seen       = 1'b0;
        first_lock_time = 0.0;
        zero_run        = 0;
        zero_counted    = 0;
        restarts        = 0;
        searches        = 0;
        both_tanks      = 0;
        release_cycle   = -1;
        lock_cycle      = -1;
        preset_gaps     = 0;
        write_register(CONTROL, {1'b0, 3'd3, 2'b00, auto_restart, 1'b1});

        // Time enable from the rising edge that took the write, half a cycle back
        enable_time = $realtime - 5.0;
    endtask

    task automatic end_case();
        $display("case %s: %s", case_name, case_failures == 0 ? "PASS" : "FAIL");
    endtask

    // Wait for lock, bounded in reference cycles
    task automatic wait_lock(input int limit);
        for (int cycle = 0; cycle < limit && !lock; cycle++) @(posedge ref_clk);
    endtask

    // Wait for a step of the sequence, bounded in reference cycles
    task automatic wait_state(input int state, input int limit);
        for (int cycle = 0; cycle < limit && dut.state != state; cycle++) @(posedge ref_clk);
    endtask

    // Wait for the release of preset, bounded in reference cycles
    task automatic wait_release(input int limit);
        for (int cycle = 0; cycle < limit && preset; cycle++) @(posedge ref_clk);
    endtask

    function automatic real table_ghz(input int code);
        return plant.table_frequency(code, VMID);
    endfunction

    function automatic real band_spacing_ghz(input int code);
        return code == 31 ? table_ghz(31) - table_ghz(30) : table_ghz(code + 1) - table_ghz(code);
    endfunction

    function automatic int magnitude(input logic [7:0] value);
        int signed_value;
        signed_value = $signed(value);
        return signed_value < 0 ? -signed_value : signed_value;
    endfunction

    // One band in counts of a 128-cycle window (3.125 MHz a count)
    function automatic int band_counts(input real scale, input int code);
        return int'(scale * band_spacing_ghz(code) * 320.0 + 0.5);
    endfunction

    function automatic int nearest_band(input real scale);
        int best;
        best = 0;
        for (int code = 1; code < 32; code++) begin
            if ($abs(scale * table_ghz(code) - TARGET_GHZ) < $abs(scale * table_ghz(best) - TARGET_GHZ)) best = code;
        end
        return best;
    endfunction

    // Count feedback edges over a number of reference cycles
    task automatic count_feedback(input int cycles, output int edges);
        int first;
        @(posedge ref_clk);
        first = plant.fb_edges;
        wait_cycles(cycles);
        edges = plant.fb_edges - first;
    endtask

    // Lock to a target placed on one band
    task automatic run_band_case(input string name, input int code);
        real  scale;
        logic [7:0] value;
        scale = TARGET_GHZ / table_ghz(code);
        begin_case(name, scale, 1'b0);
        wait_lock(2500);
        check(lock, $sformatf("lock within 25 us (band %0d, cal_fail %0d)", band, cal_fail));
        check(band == 5'(code), $sformatf("band %0d kept, expected %0d", band, code));
        check(!cal_fail, "cal_fail clear");
        read_register(BAND, value);
        check(value == {3'b000, 5'(code)}, $sformatf("band register reads %0d", value));
        end_case();
    endtask

    // Normal lock at 3.2 GHz from the table as delivered
    task automatic case_normal();
        logic [7:0] status;
        logic [7:0] count;
        int   edges;
        int   expected;
        real  lock_us;
        begin_case("normal_3g2", 1.0, 1'b0);
        expected = nearest_band(1.0);
        wait_lock(2500);
        check(lock, "lock asserted");
        if (lock_seen) begin
            lock_us = (first_lock_time - enable_time) / 1000.0;
            $display("  enable to lock: %0.2f us", lock_us);
            check(lock_us <= BUDGET_US, $sformatf("enable to lock %0.2f us, at most %0.1f us", lock_us, BUDGET_US));
        end else begin
            $display("  enable to lock: never");
            check(1'b0, "enable to lock time measured");
        end
        check(band == 5'(expected) || band == 5'(expected - 1) || band == 5'(expected + 1),
              $sformatf("band %0d within one of the nearest band %0d", band, expected));
        check(!cal_fail, "cal_fail clear");
        count_feedback(200, edges);
        check(edges >= 199 && edges <= 201, $sformatf("%0d feedback edges in 200 reference cycles", edges));
        check(lock && !vlo && !vhi, $sformatf("still locked, vctrl %0.3f V inside the window", plant.vctrl));
        read_register(STATUS, status);
        check(status[0] && !status[1] && !status[2] && !status[3] && status[7:5] == 3'd7,
              $sformatf("status reads lock in step Lock with no flag (%08b)", status));
        read_register(COUNT, count);
        check(magnitude(count) <= band_counts(1.0, band), $sformatf("last count error %0d within one band (%0d counts)", $signed(count), band_counts(1.0, band)));
        end_case();
    endtask

    // Target between bands 13 and 14
    task automatic case_between();
        real scale;
        logic [7:0] count;
        scale = TARGET_GHZ / ((table_ghz(13) + table_ghz(14)) / 2.0);
        begin_case("between_13_14", scale, 1'b0);
        wait_lock(2500);
        check(lock, "lock asserted");
        check(band == 5'd13 || band == 5'd14, $sformatf("band %0d is 13 or 14", band));
        check(!cal_fail, "cal_fail clear");
        read_register(COUNT, count);
        check(magnitude(count) <= band_counts(scale, 13), $sformatf("last count error %0d within one band (%0d counts)", $signed(count), band_counts(scale, 13)));
        end_case();
    endtask

    // Target three bands above band 31
    task automatic case_out_of_range();
        real scale;
        bit  ever_locked;
        scale = TARGET_GHZ / (table_ghz(31) + 3.0 * band_spacing_ghz(31));
        begin_case("out_of_range", scale, 1'b1);
        ever_locked = 1'b0;
        for (int cycle = 0; cycle < 2500; cycle++) begin
            @(posedge ref_clk);
            ever_locked |= lock;
        end
        check(cal_fail, "cal_fail set");
        check(release_cycle < 0, "cal_fail set by the Check step, with preset never released");
        check(!ever_locked, "lock never asserted in 25 us");
        check(band == 5'd31, $sformatf("band %0d is the nearest, 31", band));
        check(!en && !vco_en, "bias and oscillator turned off");
        end_case();
    endtask

    // Loop that slips a fraction of a count every 32-cycle window after release
    task automatic case_slip(input string name, input real counts);
        bit  ever_locked;
        int  cycles;
        int  failed_at;
        begin_case(name, 1.0, 1'b0);
        plant.forced_ghz = TARGET_GHZ * (1.0 + counts / 256.0);

        // Keep the pump off so that vctrl stays at vmid and only the phase test can refuse lock
        plant.pump_on    = 1'b0;
        ever_locked = 1'b0;
        cycles = 0;
        while (preset && cycles < 1500) begin
            @(posedge ref_clk);
            cycles++;
        end
        check(!preset, "preset released");
        failed_at = 0;
        for (int cycle = 1; cycle <= 1600; cycle++) begin
            @(posedge ref_clk);
            ever_locked |= lock;
            if (cal_fail && failed_at == 0) failed_at = cycle;
        end
        check(!ever_locked, "lock never asserted in 16 us after release");
        check(failed_at >= 1495 && failed_at <= 1505, $sformatf("cal_fail set %0d cycles after release, 1500 expected", failed_at));
        end_case();
    endtask

    // Code 00000 must be counted: target half a band below band 0
    task automatic case_code_zero();
        real scale;
        logic [7:0] count;
        scale = TARGET_GHZ / (table_ghz(0) - 0.5 * band_spacing_ghz(0));
        begin_case("code_zero", scale, 1'b0);
        wait_lock(2500);
        check(zero_counted >= 128, $sformatf("band 0 counted for %0d cycles in the check", zero_counted));
        check(band == 5'd0, $sformatf("band %0d kept, expected 0", band));
        check(!cal_fail, "cal_fail clear, judged on the count of band 0");
        check(lock, "lock asserted");
        read_register(COUNT, count);
        check($signed(count) > 0 && $signed(count) <= band_counts(scale, 0), $sformatf("last count error %0d is band 0's, above the target by less than one band", $signed(count)));
        end_case();
    endtask

    // Drift to vhi in lock with auto restart
    task automatic case_drift();
        logic [7:0] status;
        int   locked_band;
        int   cycle;
        real  drift_ghz;
        begin_case("drift_restart", 1.0, 1'b1);
        wait_lock(2500);
        check(lock, "first lock");
        locked_band = band;
        wait_cycles(100);

        // Slow the oscillator over 3 us by 1.5 times what takes vctrl to vhi
        drift_ghz = 1.5 * (plant.table_frequency(locked_band, VHI_LEVEL) - plant.table_frequency(locked_band, plant.vctrl));
        $display("  drift of %0.1f MHz from vctrl %0.3f V", drift_ghz * 1000.0, plant.vctrl);
        for (cycle = 0; cycle < 300; cycle++) begin
            @(posedge ref_clk);
            plant.offset_ghz = -drift_ghz * (cycle + 1) / 300.0;
        end
        for (cycle = 0; cycle < 1500 && restarts == 0; cycle++) @(posedge ref_clk);
        check(restarts == 1, $sformatf("restart from the Start step (%0d)", restarts));
        for (cycle = 0; cycle < 100 && searches < 2; cycle++) @(posedge ref_clk);
        check(searches == 2, "search started again");
        check(searches == 2 && $abs(search_vctrl[1] - VMID) < NEAR_VMID,
              $sformatf("vctrl %0.4f V at the new search, within %0.0f mV of vmid", search_vctrl[1], NEAR_VMID * 1000.0));
        check(searches == 2 && search_band[1] == 16, $sformatf("band %0d at the new search", search_band[1]));
        check(preset_gaps == 0, $sformatf("preset high from Start to the end of Check (%0d cycles low)", preset_gaps));
        wait_lock(2500);
        check(lock, "relocked");
        check(band > 5'(locked_band), $sformatf("band moved up from %0d to %0d", locked_band, band));
        read_register(STATUS, status);
        check(status[1] && status[2], $sformatf("loss of lock and drift flags set (%08b)", status));
        write_register(STATUS, 8'b0000_0110);
        read_register(STATUS, status);
        check(!status[1] && !status[2] && status[0], $sformatf("flags cleared by writing ones (%08b)", status));
        end_case();
    endtask

    // Quadrature order flips in lock
    task automatic case_order_flip();
        logic [7:0] status;
        int   cycle;
        begin_case("order_flip", 1.0, 1'b1);
        wait_lock(2500);
        check(lock && !swap, "locked with Q lagging, no swap");
        wait_cycles(100);
        plant.q_lags = 1'b0;
        for (cycle = 0; cycle < 20 && lock; cycle++) @(posedge ref_clk);
        check(!lock, $sformatf("lock dropped %0d cycles after the flip", cycle));
        for (cycle = 0; cycle < 100 && searches < 2; cycle++) @(posedge ref_clk);
        check(swap, "swap set when the order is read again");
        check(preset_gaps == 0, $sformatf("preset high from Start to the end of Check (%0d cycles low)", preset_gaps));
        wait_lock(2500);
        check(lock, "relocked");
        read_register(STATUS, status);
        check(status[1] && !status[2] && status[4], $sformatf("loss of lock and swap set, no drift (%08b)", status));
        end_case();
    endtask

    // Forced band skips the search
    task automatic case_forced_band();
        int expected;
        expected = nearest_band(1.0);
        begin_case("forced_band", 1.0, 1'b0);
        write_register(BAND, 8'(expected));
        write_register(CONTROL, {1'b0, 3'd3, 1'b0, 1'b1, 2'b01});
        wait_lock(2500);
        check(lock, "lock asserted");
        check(searches == 0, $sformatf("%0d searches run", searches));
        check(band == 5'(expected), $sformatf("band %0d kept, forced %0d", band, expected));
        check(!cal_fail, "cal_fail clear");
        end_case();
    endtask

    // Phase step of three counts in lock. Hold the pump off from the step until
    // lock drops, because its pulses would otherwise take vctrl out of the window
    // and vlo or vhi could drop lock in place of the phase test.
    task automatic case_phase_step(input string name, input int steps, input bit auto_restart);
        logic [7:0] status;
        int   cycles;
        int   flagged;
        begin_case(name, 1.0, auto_restart);
        wait_lock(2500);
        check(lock, "first lock");
        wait_cycles(100);
        check(!vlo && !vhi, $sformatf("vctrl %0.3f V inside the window before the step", plant.vctrl));
        plant.pump_on = 1'b0;
        if (steps > 0) plant.lead_phase(steps);
        else plant.lag_phase(-steps);
        $display("  phase moved by %0d counts", steps);
        flagged = 0;
        for (cycles = 0; cycles < DROP_LIMIT && lock; cycles++) begin
            @(posedge ref_clk);
            if (vlo || vhi) flagged++;
        end
        check(!lock, $sformatf("lock dropped %0d cycles after the step, at most %0d", cycles, DROP_LIMIT));
        check(flagged == 0, $sformatf("vctrl inside the window until the drop (%0d cycles with vlo or vhi)", flagged));
        wait_cycles(2);
        plant.pump_on = 1'b1;
        read_register(STATUS, status);
        check(status[1] && !status[2], $sformatf("loss of lock set, drift clear (%08b)", status));
        wait_lock(2500);
        check(lock, "relocked");
        if (auto_restart) begin
            check(restarts == 1 && searches == 2, $sformatf("one restart from Start (%0d) and a new search (%0d)", restarts, searches));
            check(preset_gaps == 0, $sformatf("preset high from Start to the end of Check (%0d cycles low)", preset_gaps));
        end else begin
            check(restarts == 0 && searches == 1, $sformatf("relocked in Acquire with no restart (%0d) or search (%0d)", restarts, searches - 1));
        end
        end_case();
    endtask

    // Run the oscillator at exactly 3.2 GHz on a forced band with the pump off, so
    // that the window restarts only when the case moves the phase. Delay the
    // divider by half a Johnson step, because it starts on a reference edge and
    // every sample would otherwise fall on a step.
    task automatic begin_exact_case(input string name);
        begin_case(name, 1.0, 1'b0);
        plant.forced_ghz        = TARGET_GHZ;
        plant.forced_from_start = 1'b1;
        plant.pump_on           = 1'b0;
        write_register(BAND, 8'(nearest_band(1.0)));
        write_register(CONTROL, {1'b0, 3'd3, 1'b0, 1'b1, 2'b01});
        for (int cycle = 0; cycle < 100 && !div_rst_n; cycle++) @(posedge ref_clk);
        wait_cycles(2);
        plant.lag_phase(0.5);
        wait_release(100);
        check(!preset, "preset released");
    endtask

    // Lock exactly one window after the release
    task automatic case_window();
        begin_exact_case("window_128");
        wait_lock(400);
        check(lock_cycle - release_cycle == LOCK_CYCLES,
              $sformatf("lock %0d cycles after the release, expected %0d", lock_cycle - release_cycle, LOCK_CYCLES));
        end_case();
    endtask

    // A steady one-count offset stays inside the window
    task automatic case_window_offset();
        begin_exact_case("window_offset_1");
        wait_cycles(20);
        plant.lag_phase(1.0);
        wait_lock(400);
        check(lock_cycle - release_cycle == LOCK_CYCLES,
              $sformatf("lock %0d cycles after the release with a one-count lag, expected %0d", lock_cycle - release_cycle, LOCK_CYCLES));
        end_case();
    endtask

    // A two-count step restarts the window
    task automatic case_window_step();
        int step_cycle;
        begin_exact_case("window_step_2");
        wait_cycles(20);
        step_cycle = cycle_count;
        plant.lead_phase(2);
        wait_lock(400);
        check(lock && lock_cycle - release_cycle > LOCK_CYCLES,
              $sformatf("lock %0d cycles after the release, later than %0d", lock_cycle - release_cycle, LOCK_CYCLES));
        check(lock && lock_cycle - step_cycle == LOCK_CYCLES + PHASE_PATH,
              $sformatf("lock %0d cycles after the two-count step, expected %0d", lock_cycle - step_cycle, LOCK_CYCLES + PHASE_PATH));
        end_case();
    endtask

    // Target a fraction of a band above code 13
    task automatic case_band_fraction(input string name, input real fraction, input int expected);
        real scale;
        logic [7:0] count;
        scale = TARGET_GHZ / (table_ghz(13) + fraction * band_spacing_ghz(13));
        begin_case(name, scale, 1'b0);
        wait_lock(2500);
        check(lock, "lock asserted");
        check(band == 5'(expected), $sformatf("band %0d kept, expected %0d", band, expected));
        check(!cal_fail, "cal_fail clear");
        read_register(COUNT, count);
        check(2 * magnitude(count) <= band_counts(scale, 13),
              $sformatf("last count error %0d within half a band (%0d counts)", $signed(count), band_counts(scale, 13)));
        end_case();
    endtask

    // Target one and a half bands outside the bank
    task automatic case_beyond(input string name, input bit above);
        real scale;
        bit  ever_locked;
        int  expected;
        if (above) begin
            scale    = TARGET_GHZ / (table_ghz(31) + 1.5 * band_spacing_ghz(31));
            expected = 31;
        end else begin
            scale    = TARGET_GHZ / (table_ghz(0) - 1.5 * band_spacing_ghz(0));
            expected = 0;
        end
        begin_case(name, scale, 1'b1);
        ever_locked = 1'b0;
        for (int cycle = 0; cycle < 2500; cycle++) begin
            @(posedge ref_clk);
            ever_locked |= lock;
        end
        check(cal_fail, "cal_fail set");
        check(release_cycle < 0, "cal_fail set by the Check step, with preset never released");
        check(!ever_locked, "lock never asserted in 25 us");
        check(band == 5'(expected), $sformatf("band %0d is the nearest, %0d", band, expected));
        check(!en && !vco_en && dut.state == 0, "back in Idle with bias and oscillator off");
        end_case();
    endtask

    // Forced band written 60 cycles into the search
    task automatic case_band_write_search();
        int expected;
        begin_case("band_write_search", 1.0, 1'b0);
        expected = nearest_band(1.0);
        wait_state(STATE_SEARCH, 500);
        wait_cycles(60);
        write_register(BAND, 8'((expected + 8) % 32));
        write_register(CONTROL, {1'b0, 3'd3, 1'b0, 1'b1, 2'b01});
        wait_lock(2500);
        check(lock, $sformatf("lock asserted (cal_fail %0d, step %0d)", cal_fail, dut.state));
        check(!cal_fail, "cal_fail clear");
        check(band == 5'(expected) || band == 5'(expected - 1) || band == 5'(expected + 1),
              $sformatf("band %0d from the search, within one of the nearest band %0d", band, expected));
        end_case();
    endtask

    // Forced band cleared while locked on it
    task automatic case_forced_band_clear();
        logic [7:0] status;
        int   expected;
        int   moves;
        bit   dropped;
        expected = nearest_band(1.0);
        begin_case("forced_band_clear", 1.0, 1'b0);
        write_register(BAND, 8'(expected));
        write_register(CONTROL, {1'b0, 3'd3, 1'b0, 1'b1, 2'b01});
        wait_lock(2500);
        check(lock && band == 5'(expected), $sformatf("locked on forced band %0d", band));
        write_register(CONTROL, {1'b0, 3'd3, 2'b00, 2'b01});
        moves   = 0;
        dropped = 1'b0;
        for (int cycle = 0; cycle < 500; cycle++) begin
            @(posedge ref_clk);
            if (band != 5'(expected)) moves++;
            dropped |= !lock;
        end
        check(moves == 0, $sformatf("band held at %0d (%0d cycles elsewhere)", expected, moves));
        check(!dropped, "lock held for 5 us");
        read_register(STATUS, status);
        check(!status[1], $sformatf("no loss of lock (%08b)", status));
        end_case();
    endtask

    // One-cycle glitches on the order and window inputs in lock
    task automatic case_glitch();
        logic [7:0] status;
        bit   dropped;
        begin_case("glitch_hold", 1.0, 1'b1);
        wait_lock(2500);
        check(lock, "first lock");
        wait_cycles(50);
        dropped = 1'b0;
        fork
            begin
                @(negedge ref_clk) plant.q_lags = 1'b0;
                @(negedge ref_clk) plant.q_lags = 1'b1;
                wait_cycles(50);
                @(negedge ref_clk) force plant.vlo = 1'b1;
                @(negedge ref_clk) release plant.vlo;
                wait_cycles(50);
                @(negedge ref_clk) force plant.vhi = 1'b1;
                @(negedge ref_clk) release plant.vhi;
                wait_cycles(200);
            end
            begin
                for (int cycle = 0; cycle < 310; cycle++) begin
                    @(posedge ref_clk);
                    dropped |= !lock;
                end
            end
        join
        check(!dropped, "lock held through one-cycle pulses on q_lags, vlo and vhi");
        check(restarts == 0, $sformatf("%0d restarts", restarts));
        read_register(STATUS, status);
        check(!status[1] && !status[2], $sformatf("no loss of lock or drift (%08b)", status));
        end_case();
    endtask

    // Trim ends and clamping
    function automatic int clamp_code(input int code, input int limit);
        return code > limit ? limit : (code < -limit ? -limit : code);
    endfunction

    task automatic trim_point(input int code, input bit apply);
        logic [7:0] value;
        int   clamped;
        int   applied;
        int   expected_i;
        int   expected_q;
        string mode;
        if (apply) mode = "forced";
        else mode = "not forced";
        clamped    = clamp_code(code, TRIM_LIMIT);
        applied    = apply ? clamped : 0;
        expected_i = applied > 0 ? applied : 0;
        expected_q = applied < 0 ? -applied : 0;
        write_register(CONTROL, {1'b0, 3'd3, apply, 3'b000});
        write_register(TRIM, 8'(code));
        wait_cycles(2);
        read_register(TRIM, value);
        check(int'(ti) == expected_i && int'(tq) == expected_q,
              $sformatf("code %0d %s gives ti %0d and tq %0d, expected %0d and %0d",
                        code, mode, ti, tq, expected_i, expected_q));
        if (applied != 0) begin
            check((ti != '0) != (tq != '0), $sformatf("code %0d sets bits on one tank only", code));
        end
        check($signed(value) == 8'(clamped), $sformatf("code %0d reads back %0d", code, $signed(value)));
    endtask

    task automatic case_trim();
        begin_case("trim_ends", 1.0, 1'b0);
        check(reset_trim == 0, $sformatf("no trim bit set during reset (%0d cycles with bits)", reset_trim));
        trim_point(0, 1'b1);
        trim_point(1, 1'b1);
        trim_point(-1, 1'b1);
        trim_point(TRIM_LIMIT, 1'b1);
        trim_point(-TRIM_LIMIT, 1'b1);
        trim_point(TRIM_LIMIT + 1, 1'b1);
        trim_point(-TRIM_LIMIT - 1, 1'b1);
        trim_point(127, 1'b1);
        trim_point(-128, 1'b1);
        trim_point(TRIM_LIMIT, 1'b0);
        trim_point(-TRIM_LIMIT, 1'b0);
        check(both_tanks == 0, $sformatf("%0d cycles with bits on both tanks", both_tanks));
        end_case();
    endtask

    // Step the code across zero and watch every cycle until it settles
    task automatic sign_step(input int from, input int to);
        int   first_i;
        int   first_q;
        int   last_i;
        int   last_q;
        int   strays;
        first_i = from > 0 ? clamp_code(from, TRIM_LIMIT) : 0;
        first_q = from < 0 ? -clamp_code(from, TRIM_LIMIT) : 0;
        last_i  = to > 0 ? clamp_code(to, TRIM_LIMIT) : 0;
        last_q  = to < 0 ? -clamp_code(to, TRIM_LIMIT) : 0;
        write_register(TRIM, 8'(from));
        wait_cycles(3);
        check(int'(ti) == first_i && int'(tq) == first_q, $sformatf("code %0d gives ti %0d and tq %0d", from, ti, tq));
        write_register(TRIM, 8'(to));
        strays = 0;
        for (int cycle = 0; cycle < 4; cycle++) begin
            if (!(int'(ti) == first_i && int'(tq) == first_q) && !(int'(ti) == last_i && int'(tq) == last_q)) strays++;
            @(negedge ref_clk);
        end
        check(strays == 0, $sformatf("step from %0d to %0d shows only their two settings (%0d other cycles)", from, to, strays));
        check(int'(ti) == last_i && int'(tq) == last_q, $sformatf("code %0d gives ti %0d and tq %0d", to, ti, tq));
    endtask

    task automatic case_trim_sign();
        begin_case("trim_sign_change", 1.0, 1'b0);
        write_register(CONTROL, {1'b0, 3'd3, 1'b1, 3'b000});
        sign_step(40, -40);
        sign_step(-40, 40);
        sign_step(1, -1);
        sign_step(TRIM_LIMIT, -TRIM_LIMIT);
        sign_step(-128, 127);
        check(both_tanks == 0, $sformatf("%0d cycles with bits on both tanks", both_tanks));
        end_case();
    endtask

    // Every register code, forced, at the bench's width
    task automatic case_trim_sweep();
        logic [7:0] value;
        int   clamped;
        int   misses;
        int   previous;
        int   reversals;
        string first_miss;
        begin_case("trim_sweep", 1.0, 1'b0);
        write_register(CONTROL, {1'b0, 3'd3, 1'b1, 3'b000});
        misses     = 0;
        reversals  = 0;
        first_miss = "";
        previous  = -TRIM_LIMIT;
        for (int code = -128; code <= 127; code++) begin
            clamped = clamp_code(code, TRIM_LIMIT);
            write_register(TRIM, 8'(code));
            wait_cycles(2);
            read_register(TRIM, value);
            if (int'(ti) != (clamped > 0 ? clamped : 0) || int'(tq) != (clamped < 0 ? -clamped : 0)
                || $signed(value) != 8'(clamped)) begin
                if (misses == 0) first_miss = $sformatf(", first at code %0d (ti %0d, tq %0d, read %0d)", code, ti, tq, $signed(value));
                misses++;
            end
            if (int'(ti) - int'(tq) < previous) reversals++;
            previous = int'(ti) - int'(tq);
        end
        check(misses == 0, $sformatf("%0d of 256 codes off%s", misses, first_miss));
        check(reversals == 0, $sformatf("ti - tq falls %0d times over the sweep", reversals));
        check(both_tanks == 0, $sformatf("%0d cycles with bits on both tanks", both_tanks));
        end_case();
    endtask

    // Other widths of the trim on their own
    logic signed [7:0] probe_code = '0;
    logic signed [4:0] narrow_clamped;
    logic [3:0]        narrow_i;
    logic [3:0]        narrow_q;
    logic signed [7:0] wide_clamped;
    logic [6:0]        wide_i;
    logic [6:0]        wide_q;

    himqo_trim #(.WIDTH(5)) narrow_trim (
        .clk    (ref_clk),
        .rst_n  (rst_n),
        .apply  (1'b1),
        .code   (probe_code),
        .clamped(narrow_clamped),
        .ti     (narrow_i),
        .tq     (narrow_q)
    );

    himqo_trim #(.WIDTH(8)) wide_trim (
        .clk    (ref_clk),
        .rst_n  (rst_n),
        .apply  (1'b1),
        .code   (probe_code),
        .clamped(wide_clamped),
        .ti     (wide_i),
        .tq     (wide_q)
    );

    task automatic case_trim_widths();
        int    clamped;
        int    narrow_misses;
        int    wide_misses;
        string first_narrow;
        string first_wide;
        begin_case("trim_widths", 1.0, 1'b0);
        narrow_misses = 0;
        wide_misses   = 0;
        first_narrow  = "";
        first_wide    = "";
        for (int code = -128; code <= 127; code++) begin
            @(negedge ref_clk);
            probe_code = 8'(code);
            @(negedge ref_clk);
            clamped = clamp_code(code, 15);
            if (int'(narrow_clamped) != clamped || int'(narrow_i) != (clamped > 0 ? clamped : 0)
                || int'(narrow_q) != (clamped < 0 ? -clamped : 0)) begin
                if (narrow_misses == 0) first_narrow = $sformatf(", first at code %0d (ti %0d, tq %0d)", code, narrow_i, narrow_q);
                narrow_misses++;
            end
            clamped = clamp_code(code, 127);
            if (int'(wide_clamped) != clamped || int'(wide_i) != (clamped > 0 ? clamped : 0)
                || int'(wide_q) != (clamped < 0 ? -clamped : 0)) begin
                if (wide_misses == 0) first_wide = $sformatf(", first at code %0d (ti %0d, tq %0d)", code, wide_i, wide_q);
                wide_misses++;
            end
        end
        check(narrow_misses == 0, $sformatf("width 5, limit 15: %0d of 256 codes off%s", narrow_misses, first_narrow));
        check(wide_misses == 0, $sformatf("width 8, limit 127: %0d of 256 codes off%s", wide_misses, first_wide));
        end_case();
    endtask

    initial begin
        string path;
        int    rows;

        // Start with reset released so that the first case drops it with an edge
        #1;
        if (!$value$plusargs("table=%s", path)) path = "tests/cases/tuning_tt.csv";
        plant.load_table(path, rows);
        $display("bench: %0d rows read from %s", rows, path);
        if (rows == 0) begin
            $display("bench: no tuning table, nothing run");
            $finish;
        end

        case_normal();
        run_band_case("band_0", 0);
        run_band_case("band_31", 31);
        case_between();
        case_out_of_range();
        case_slip("slip_0p8", 0.8);
        case_code_zero();
        case_drift();
        case_order_flip();
        case_forced_band();
        case_phase_step("phase_step_restart", 3, 1'b1);
        case_phase_step("phase_step_hold", -3, 1'b0);
        case_slip("slip_0p6", 0.6);
        case_window();
        case_window_offset();
        case_window_step();
        case_band_fraction("band_13p2", 0.2, 13);
        case_band_fraction("band_13p8", 0.8, 14);
        case_beyond("above_range_1p5", 1'b1);
        case_beyond("below_range_1p5", 1'b0);
        case_band_write_search();
        case_forced_band_clear();
        case_glitch();
        case_trim();
        case_trim_sign();
        case_trim_sweep();
        case_trim_widths();

        $display("bench: checks = %0d, failed = %0d, cases = %0d", checks, failures, cases);
        $finish;
    end

    // Stop a runaway run without a summary, which fails the sign-off parse
    initial begin
        #5ms;
        $display("bench: time limit reached");
        $finish;
    end

endmodule
