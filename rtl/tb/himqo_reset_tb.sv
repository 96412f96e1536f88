// Reset testbench

`timescale 1ns / 1ps

module himqo_reset_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       fb = 1'b0;
    logic [3:0] ph = 4'b0000;
    logic       q_lags = 1'b1;
    logic       vlo = 1'b0;
    logic       vhi = 1'b0;
    logic [3:0] reg_address = 4'h0;
    logic [7:0] reg_write_data = 8'h00;
    logic       reg_write = 1'b0;
    logic [7:0] reg_read_data;
    logic       en;
    logic       vco_en;
    logic       preset;
    logic       div_rst_n;
    logic [4:0] band;
    logic [5:0] ti;
    logic [5:0] tq;
    logic [2:0] icp;
    logic       swap;
    logic       lock;
    logic       cal_fail;

    int unknowns = 0;
    int samples = 0;

    himqo_logic dut (.*);

    always #5 ref_clk = ~ref_clk;

    // Count every output that holds an x or z bit
    task automatic sample(input string when);
        string names [12];
        logic [7:0] values [12];
        names = '{"reg_read_data", "en", "vco_en", "preset", "div_rst_n", "band",
                  "ti", "tq", "icp", "swap", "lock", "cal_fail"};
        values = '{reg_read_data, 8'(en), 8'(vco_en), 8'(preset), 8'(div_rst_n), 8'(band),
                   8'(ti), 8'(tq), 8'(icp), 8'(swap), 8'(lock), 8'(cal_fail)};
        samples++;
        for (int index = 0; index < 12; index++) begin
            if ($isunknown(values[index])) begin
                unknowns++;
                $display("reset: %s unknown %s (%b)", names[index], when, values[index]);
            end
        end
    endtask

    initial begin
        // Assert reset with an edge, then sample during and after it
        $display("reset: asserting reset");
        #2 rst_n = 1'b0;
        #1 sample("at the reset edge");
        repeat (3) @(posedge ref_clk);
        #1 sample("during reset");
        @(negedge ref_clk) rst_n = 1'b1;
        $display("reset: released");
        for (int cycle = 1; cycle <= 5; cycle++) begin
            @(posedge ref_clk);
            #1 sample($sformatf("%0d cycles after release", cycle));
        end

        // Read every address once
        for (int address = 0; address < 16; address++) begin
            @(negedge ref_clk) reg_address = 4'(address);
            @(posedge ref_clk);
            #1 sample($sformatf("reading address %0d", address));
        end

        $display("reset: %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
