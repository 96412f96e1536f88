// Behavioural loop plant

`timescale 1ns / 1ps

module himqo_plant (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       vco_en,
    input  logic       preset,
    input  logic       div_rst_n,
    input  logic [4:0] band,
    input  logic [2:0] icp,
    output logic       fb,
    output logic [3:0] ph,
    output logic       q_lags,
    output logic       vlo,
    output logic       vhi
);

    // Supply, pump window and filter
    localparam real VDD         = 1.8;
    localparam real VMID        = VDD / 2.0;
    localparam real WINDOW_LOW  = 0.45;
    localparam real WINDOW_HIGH = VDD - 0.45;
    localparam real FLAG_MARGIN = 0.05;
    localparam real ICP_STEP    = 100e-6;
    localparam real R1          = 12e3;
    localparam real C1          = 35e-12;
    localparam real C2          = 0.9e-12;
    localparam real FILTER_TAU  = R1 * C1 * C2 / (C1 + C2) * 1e9;
    localparam real ZERO_TAU    = R1 * C1 * 1e9;
    localparam int  MAX_POINTS  = 8;

    // The pump_transient bench takes vctrl from a window edge to within 5 mV of
    // vmid in 135 to 163 ns over tt, ss and ff. One time constant of 36 ns
    // gives the slowest of these.
    localparam real PRESET_TAU  = 36.0;

    // A set band bit releases its capacitor through its bias resistors, so part
    // of its step arrives late. The bank crept up by about 15 MHz over 20 ns
    // after bit 4 was set, 5 % of that bit's step. The plant delays 5 % of every
    // set bit's step with a 20 ns time constant, slower than the bank.
    localparam real RELEASE_SHARE = 0.05;
    localparam real RELEASE_TAU   = 20.0;

    real table_vctrl [0:31][0:MAX_POINTS-1];
    real table_ghz   [0:31][0:MAX_POINTS-1];
    int  table_points[0:31];

    // Case settings
    real scale;
    real offset_ghz;
    real forced_ghz;
    bit  forced_from_start;
    bit  pump_on;

    real vctrl;
    real vzero;
    real release_ghz [0:4];
    real release_start [0:4];
    logic [4:0] previous_band;
    real last_update;
    real next_edge;
    int  johnson_index;
    int  fb_edges;
    bit  up;
    bit  down;
    real up_time;
    real down_time;

    // Johnson state of step 0 to 7 (0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000)
    function automatic logic [3:0] johnson(input int index);
        return index < 4 ? 4'((1 << index) - 1) : 4'(4'hf << (index - 4));
    endfunction

    // Read the tuning table, skipping comment and header lines
    task automatic load_table(input string path, output int loaded);
        int  file;
        int  first;
        int  code;
        real level;
        real ghz;
        string line;
        loaded = 0;
        for (int index = 0; index < 32; index++) table_points[index] = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("plant: cannot open tuning table %s", path);
            return;
        end
        while (!$feof(file)) begin
            first = $fgetc(file);
            if (first < 0) break;
            if (first < "0" || first > "9") begin
                if (first != "\n") void'($fgets(line, file));
                continue;
            end
            void'($ungetc(first, file));
            if ($fscanf(file, "%d,%f,%f\n", code, level, ghz) != 3) begin
                $display("plant: unreadable row in %s", path);
                $fclose(file);
                return;
            end
            if (code < 0 || code > 31 || table_points[code] >= MAX_POINTS) begin
                $display("plant: row out of range in %s (band %0d)", path, code);
                $fclose(file);
                return;
            end
            insert_point(code, level, ghz);
            loaded++;
        end
        $fclose(file);
        for (int index = 0; index < 32; index++) begin
            if (table_points[index] < 2) begin
                $display("plant: band %0d has %0d rows in %s", index, table_points[index], path);
                loaded = 0;
            end
        end
    endtask

    // Keep each band's rows in order of vctrl
    task automatic insert_point(input int code, input real level, input real ghz);
        int slot;
        slot = table_points[code];
        while (slot > 0 && table_vctrl[code][slot-1] > level) begin
            table_vctrl[code][slot] = table_vctrl[code][slot-1];
            table_ghz[code][slot]   = table_ghz[code][slot-1];
            slot--;
        end
        table_vctrl[code][slot] = level;
        table_ghz[code][slot]   = ghz;
        table_points[code]++;
    endtask

    // Interpolate the table, extending its end segments
    function automatic real table_frequency(input int code, input real level);
        int segment;
        real slope;
        segment = 0;
        while (segment < table_points[code] - 2 && level > table_vctrl[code][segment+1]) segment++;
        slope = (table_ghz[code][segment+1] - table_ghz[code][segment])
              / (table_vctrl[code][segment+1] - table_vctrl[code][segment]);
        return table_ghz[code][segment] + slope * (level - table_vctrl[code][segment]);
    endfunction

    // Frequency still missing from the bits set in the last few time constants
    function automatic real release_deficit();
        real deficit;
        deficit = 0.0;
        for (int index = 0; index < 5; index++) begin
            if (band[index] && release_ghz[index] > 0.0) begin
                deficit += release_ghz[index] * $exp(-($realtime - release_start[index]) / RELEASE_TAU);
            end
        end
        return deficit;
    endfunction

    function automatic real oscillator_ghz();
        if (forced_ghz > 0.0 && (!preset || forced_from_start)) return forced_ghz;
        return scale * table_frequency(band, vctrl) + offset_ghz - release_deficit();
    endfunction

    // Start the release of every bit that the band sets, and drop it for a cleared bit
    always @(band) begin
        for (int index = 0; index < 5; index++) begin
            if (band[index] === 1'b1 && previous_band[index] !== 1'b1) begin
                release_start[index] = $realtime;
                release_ghz[index]   = RELEASE_SHARE * scale
                                     * (table_frequency(band, vctrl) - table_frequency(band & ~(5'd1 << index), vctrl));
            end else if (band[index] !== 1'b1) begin
                release_ghz[index] = 0.0;
            end
        end
        previous_band = band;
    end

    // Advance the divider's phase by whole Johnson steps at once
    task automatic lead_phase(input int steps);
        for (int count = 0; count < steps; count++) begin
            johnson_index = (johnson_index + 1) % 8;
            ph = johnson(johnson_index);
            fb = ph[3];
            #0.01;
        end
    endtask

    // Delay the divider's phase by Johnson steps, from the step after the next
    task automatic lag_phase(input real steps);
        next_edge = next_edge + steps * 4.0 / oscillator_ghz();
    endtask

    // Start a case from a discharged filter
    task automatic restart(input real case_scale);
        scale       = case_scale;
        offset_ghz  = 0.0;
        forced_ghz  = 0.0;
        forced_from_start = 1'b0;
        pump_on     = 1'b1;
        vctrl       = 0.0;
        vzero       = 0.0;
        last_update = $realtime;
        up          = 1'b0;
        down        = 1'b0;
        q_lags      = 1'b1;
        fb_edges    = 0;
        for (int index = 0; index < 5; index++) release_ghz[index] = 0.0;
        vlo         = 1'b1;
        vhi         = 1'b0;
    endtask

    // Relax the filter up to now
    task automatic update_filter();
        real elapsed;
        real mean;
        real difference;
        elapsed     = $realtime - last_update;
        last_update = $realtime;
        if (elapsed > 0.0) begin
            if (preset === 1'b1 && en === 1'b1) begin
                vctrl = VMID + (vctrl - VMID) * $exp(-elapsed / PRESET_TAU);
                vzero = vctrl + (vzero - vctrl) * $exp(-elapsed / ZERO_TAU);
            end else begin
                mean       = (C1 * vzero + C2 * vctrl) / (C1 + C2);
                difference = (vctrl - vzero) * $exp(-elapsed / FILTER_TAU);
                vctrl      = mean + C1 / (C1 + C2) * difference;
                vzero      = mean - C2 / (C1 + C2) * difference;
            end
        end
        vlo = vctrl < WINDOW_LOW + FLAG_MARGIN;
        vhi = vctrl > WINDOW_HIGH - FLAG_MARGIN;
    endtask

    // Dump one pump pulse on C2, limited by the supply
    task automatic pump(input real pulse_ns);
        update_filter();
        if (pump_on && en === 1'b1 && preset === 1'b0) begin
            vctrl = vctrl + ICP_STEP * icp * pulse_ns * 1e-9 / C2;
            if (vctrl > VDD) vctrl = VDD;
            if (vctrl < 0.0) vctrl = 0.0;
        end
    endtask

    // Phase-frequency detector, held reset while the pump is off
    always @(posedge ref_clk) begin
        if (preset !== 1'b0 || en !== 1'b1) begin
            up   = 1'b0;
            down = 1'b0;
            update_filter();
        end else if (down) begin
            down = 1'b0;
            pump(down_time - $realtime);
        end else begin
            up      = 1'b1;
            up_time = $realtime;
            update_filter();
        end
    end

    always @(posedge fb) begin
        fb_edges++;
        if (preset !== 1'b0 || en !== 1'b1) begin
            up   = 1'b0;
            down = 1'b0;
        end else if (up) begin
            up = 1'b0;
            pump($realtime - up_time);
        end else begin
            down      = 1'b1;
            down_time = $realtime;
        end
    end

    // Oscillator and divider, one Johnson step every four oscillator cycles
    initial begin
        real ghz;
        johnson_index = 0;
        ph = johnson(0);
        fb = 1'b0;
        restart(1.0);
        forever begin
            if (!(vco_en === 1'b1 && div_rst_n === 1'b1)) begin
                johnson_index = 0;
                ph = johnson(0);
                fb = 1'b0;
                @(vco_en or div_rst_n);
                next_edge = $realtime;
            end else begin
                update_filter();
                ghz = oscillator_ghz();
                if (!(ghz > 0.1)) begin
                    #10;
                    next_edge = $realtime;
                end else begin
                    next_edge = next_edge + 4.0 / ghz;
                    #(next_edge - $realtime);
                    if (vco_en === 1'b1 && div_rst_n === 1'b1) begin
                        johnson_index = (johnson_index + 1) % 8;
                        ph = johnson(johnson_index);
                        fb = ph[3];
                    end
                end
            end
        end
    end

endmodule
