`timescale 1ns/1ps
// Reset test of durix_ctrl

module durix_ctrl_reset_tb;

  localparam int OUTPUT_BITS = 8 + 3 + 3 + 15 + 5 + 7;

  logic        clk, rst_n, write, fb, late;
  logic [3:0]  addr;
  logic [7:0]  wdata, rdata;
  logic [2:0]  p, s;
  logic [14:0] bandt;
  logic [4:0]  icp;
  logic        pump_en, hold, ph_en, div_rst, lock, lol, cal_fail;

  durix_ctrl dut (
    .clk(clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .fb(fb), .late(late), .p(p), .s(s), .bandt(bandt), .icp(icp), .pump_en(pump_en), .hold(hold),
    .ph_en(ph_en), .div_rst(div_rst), .lock(lock), .lol(lol), .cal_fail(cal_fail)
  );

  logic [OUTPUT_BITS-1:0] outputs, ever_unknown;
  assign outputs = {rdata, p, s, bandt, icp, pump_en, hold, ph_en, div_rst, lock, lol, cal_fail};

  // Random values on every input but the reset
  task automatic scramble();
    clk = $urandom % 2;
    {addr, wdata, write, fb, late} = $urandom;
  endtask

  // Collect output bits that are unknown
  task automatic sample();
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) ever_unknown[index] = 1'b1;
  endtask

  int unknowns;
  int seed = 20261220;

  initial begin
    $display("reset test: durix_ctrl");
    void'($urandom(seed));
    ever_unknown = '0;

    // Drive every input unknown
    {clk, rst_n, addr, wdata, write, fb, late} = 'x;
    #10;
    $display("inputs unknown for 10 ns");

    // Then random, reset included
    repeat (200) begin
      scramble();
      rst_n = $urandom % 2;
      #1;
    end
    $display("inputs random for 200 ns");

    // Apply reset while the other inputs stay random
    rst_n = 1'b0;
    repeat (40) begin
      scramble();
      #1;
    end
    sample();
    $display("reset applied for 40 ns");

    // Release and run from a clean clock with random bus traffic and FB
    clk = 1'b0;
    #2 rst_n = 1'b1;
    repeat (400) begin
      #1 {addr, wdata, write, fb, late} = $urandom;
      #1 clk = ~clk;
      sample();
    end
    $display("released and clocked for 200 cycles");

    unknowns = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) unknowns += ever_unknown[index];
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
