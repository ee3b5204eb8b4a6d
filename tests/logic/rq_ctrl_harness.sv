// rq_ctrl co-simulation harness

`timescale 1ns / 1ps

module rq_ctrl_harness #(
    parameter bit KVCO_POSITIVE = 1'b1
);

    // Python toggles a tick at each model edge and a pulse follows it: clk_ref's lasts the half
    // period that Python sets, div_clk's a fixed 1 ns.
    localparam real PULSE_NS = 1.0;

    logic       ref_tick = 1'b0;
    logic       div_tick = 1'b0;
    logic       clk_ref = 1'b0;
    logic       div_clk = 1'b0;
    int         ref_high_ps = 5000;
    logic       rst_n;
    logic       phok = 1'b1;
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

    // every output the model reads, in one word
    wire [15:0] controls = {amp, bias_en, vco_en, band, hold, cp_en, cp_trim, locked, cal_fail, lol};

    // the falls are scheduled, so that no tick is missed while a pulse lasts
    always @(ref_tick) begin
        clk_ref = 1'b1;
        clk_ref <= #(ref_high_ps / 1000.0) 1'b0;
    end

    always @(div_tick) begin
        div_clk = 1'b1;
        div_clk <= #(PULSE_NS) 1'b0;
    end

    rq_ctrl #(.KVCO_POSITIVE(KVCO_POSITIVE)) dut (
        .clk_ref, .rst_n, .div_clk, .phok, .vlo, .vhi, .amphi, .addr, .wdata, .wr, .rdata,
        .bias_en, .vco_en, .band, .amp, .hold, .cp_en, .cp_trim, .locked, .cal_fail, .lol
    );

endmodule
