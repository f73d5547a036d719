`timescale 1ps / 1fs

module ctrl_cosim #(
  parameter int BAND = 0,
  parameter int ICP = 0,
  parameter int DIV_N = 16,
  parameter longint START_FS = 0,
  parameter logic [24:0] PRESET = '0
) (
  input  logic [1:0]  in,
  output logic [24:0] out
);

  logic        ref_clk;
  logic        lock_sample;
  logic        rst_n;
  logic        started;
  logic [3:0]  band;
  logic [6:0]  icp;
  logic [4:0]  div_n;
  logic        cal_en;
  logic [1:0]  cal_sel;
  logic        cnt_gate;
  logic        cnt_clr;
  logic [15:0] status;

  assign ref_clk = in[1];
  assign lock_sample = in[0];

  // cnt_clk and cnt_lsb are tied off, because only the calibration states
  // read the count. A loss of lock would start a hold and then a bracket that
  // counts nothing, and STATUS[3] would fall. bias_rdy is tied high, since
  // the deck starts on a settled bias.
  sauqpll_ctrl #(.DIV_N_RESET(5'(DIV_N))) ctrl (
    .clk(ref_clk), .rst_n(rst_n), .bias_rdy(1'b1),
    .band(band), .icp(icp), .div_n(div_n), .cal_en(cal_en), .cal_sel(cal_sel),
    .cnt_gate(cnt_gate), .cnt_clr(cnt_clr), .cnt_clk(1'b0), .cnt_lsb(3'b0),
    .lock_sample(lock_sample),
    .reg_addr(4'd4), .reg_write(1'b0), .reg_wdata(16'd0), .reg_rdata(status)
  );

  // start in the tracking state with the trim that calibration found
  initial begin
    started = 1'b0;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #((START_FS - 1000) / 1000.0);
    rst_n = 1'b1;
    ctrl.reset_sync.meta = 1'b1;
    ctrl.reset_sync.q = 1'b1;
    ctrl.state = ctrl.ST_ACQUIRE;
    ctrl.band_q = 4'(BAND);
    ctrl.icp_q = 7'(ICP);
    ctrl.cal_q = 1'b0;
    ctrl.sel_q = ctrl.SEL_VM;
    ctrl.clean_count = '0;
    ctrl.wait_timer = '0;
    started = 1'b1;
  end

  // d_cosim holds every output at zero until its first event, so each bit
  // that the preset holds high leaves inverted and is inverted again on its
  // node; until the start the nodes hold the preset with the pump code at
  // zero while the controller is in reset
  assign out = started ? {status[3:0], band, icp, div_n, cal_en, cal_sel, cnt_gate, cnt_clr} ^ PRESET
                       : '0;

endmodule
