// rq_ctrl reset test

`timescale 1ns / 1ps

module rq_ctrl_reset_tb;

    localparam int OUTPUT_BITS = 24;

    logic       clk_ref = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n;
    logic       phok = 1'b0;
    logic       vlo = 1'b0;
    logic       vhi = 1'b0;
    logic       amphi = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic       wr = 1'b0;

    wire [7:0]  rdata;
    wire        bias_en, vco_en, hold, cp_en, locked, cal_fail, lol;
    wire [2:0]  band;
    wire [3:0]  amp;
    wire [1:0]  cp_trim;

    wire [OUTPUT_BITS-1:0] outputs = {rdata, bias_en, vco_en, band, amp, hold, cp_en, cp_trim, locked, cal_fail, lol};
    string names [OUTPUT_BITS-1:0] = '{
        "rdata[7]", "rdata[6]", "rdata[5]", "rdata[4]", "rdata[3]", "rdata[2]", "rdata[1]", "rdata[0]",
        "bias_en", "vco_en", "band[2]", "band[1]", "band[0]", "amp[3]", "amp[2]", "amp[1]", "amp[0]", "hold", "cp_en", "cp_trim[1]", "cp_trim[0]",
        "locked", "cal_fail", "lol"
    };

    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic checking = 1'b0;

    rq_ctrl dut (
        .clk_ref, .rst_n, .div_clk, .phok, .vlo, .vhi, .amphi, .addr, .wdata, .wr, .rdata,
        .bias_en, .vco_en, .band, .amp, .hold, .cp_en, .cp_trim, .locked, .cal_fail, .lol
    );

    // 100 MHz reference; the divided clock runs 2 % fast, and only with the oscillator on
    always #5 clk_ref = ~clk_ref;
    always #4.9 div_clk = vco_en === 1'b1 ? ~div_clk : 1'b0;

    // the amplitude detector high above code 0101, asynchronous to the reference
    always #3.7 amphi = vco_en === 1'b1 && amp > 4'd5;

    // PHOK high once the divided clock runs, asynchronous to the reference
    always #6.1 phok = vco_en === 1'b1;

    // note every output bit that is ever unknown while checking
    always @(outputs or checking or clk_ref)
        if (checking)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;

    // step through every register address between writes
    always @(negedge clk_ref) if (!wr) addr <= addr + 4'h1;

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        #1;
        addr = address;
        wdata = data;
        wr = 1'b1;
        @(negedge clk_ref);
        #1;
        wr = 1'b0;
    endtask

    initial begin
        int count;

        // reset from power-up, with the divided clock stopped
        $display("reset asserted with the divided clock stopped");
        rst_n = 1'b0;
        #1 checking = 1'b1;
        #200;

        // through bias, oscillator start and the search
        $display("reset released; bias, oscillator and search");
        rst_n = 1'b1;
        #12000;

        // registers: override, trim, disable, enable
        $display("register writes");
        write(4'h0, 8'b10_110_1_1_1);
        write(4'h1, 8'hff);
        #2000;
        write(4'h0, 8'h00);
        #500;
        write(4'h0, 8'b01_000_0_1_1);
        #3000;

        // reset again with both clocks running
        $display("reset asserted with both clocks running");
        rst_n = 1'b0;
        #300;
        rst_n = 1'b1;
        #20000;

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i]) begin
                $display("unknown output %s", names[i]);
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
