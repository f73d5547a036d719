`timescale 1ns / 1ps

module logic_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bias_rdy = 1'b1;
  logic        cnt_clk = 1'b0;
  logic [2:0]  cnt_lsb = 3'd0;
  logic        lock_sample = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_wdata = 16'd0;

  logic [3:0]  band;
  logic [6:0]  icp;
  logic [4:0]  div_n;
  logic        cal_en;
  logic [1:0]  cal_sel;
  logic        cnt_gate;
  logic        cnt_clr;
  logic [15:0] reg_rdata;

  sauqpll_ctrl dut (.*);

  always #2 clk = ~clk;

  task automatic show_outputs(input string when);
    $display("output %s band %b", when, band);
    $display("output %s icp %b", when, icp);
    $display("output %s div_n %b", when, div_n);
    $display("output %s cal_en %b", when, cal_en);
    $display("output %s cal_sel %b", when, cal_sel);
    $display("output %s cnt_gate %b", when, cnt_gate);
    $display("output %s cnt_clr %b", when, cnt_clr);
    $display("output %s reg_rdata %b", when, reg_rdata);
  endtask

  initial begin
    repeat (4) @(posedge clk);
    show_outputs("reset");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    show_outputs("released");

    // every register address, read while the sequence runs
    for (int address = 0; address < 16; address++) begin
      @(negedge clk);
      reg_addr = 4'(address);
      @(posedge clk);
      #1;
      $display("register %0d %b", address, reg_rdata);
    end
    $display("done");
    $finish;
  end

endmodule
