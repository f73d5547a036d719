module sauqpll_ctrl #(
  parameter logic [15:0] GAIN_RESET = 16'd285,
  parameter logic [7:0]  DRIFT_RESET = 8'd40,
  parameter logic [4:0]  DIV_N_RESET = 5'd16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bias_rdy,
  output logic [3:0]  band,
  output logic [6:0]  icp,
  output logic [4:0]  div_n,
  output logic        cal_en,
  output logic [1:0]  cal_sel,
  output logic        cnt_gate,
  output logic        cnt_clr,
  input  logic        cnt_clk,
  input  logic [2:0]  cnt_lsb,
  input  logic        lock_sample,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  // sequence timing, reference cycles
  localparam int unsigned BIAS_CYCLES = 200;
  localparam int unsigned BIAS_TIMEOUT = 1000;
  localparam int unsigned HOLD_CYCLES = 128;
  localparam int unsigned SETTLE_CYCLES = 8;
  localparam int unsigned SEARCH_WINDOW = 16;
  localparam int unsigned BRACKET_WINDOW = 32;
  localparam int unsigned LOCK_SAMPLES = 32;
  localparam int unsigned LOSS_WINDOW = 16;
  localparam int unsigned LOCK_TIMEOUT = 2000;
  localparam int unsigned ICP_MIN = 16;
  localparam int unsigned ICP_MAX = 127;

  localparam int WRAP_WIDTH = 10;
  localparam int COUNT_WIDTH = WRAP_WIDTH + 3;
  localparam int NUMERATOR_WIDTH = 22;
  localparam int PRODUCT_WIDTH = COUNT_WIDTH + 8;
  localparam int EDGE_WIDTH = COUNT_WIDTH + 1;

  // states, as read in STATUS[2:0]
  localparam logic [2:0] ST_STOP = 3'd0;
  localparam logic [2:0] ST_BIAS = 3'd1;
  localparam logic [2:0] ST_SEARCH = 3'd2;
  localparam logic [2:0] ST_BRACKET = 3'd3;
  localparam logic [2:0] ST_TRIM = 3'd4;
  localparam logic [2:0] ST_ACQUIRE = 3'd5;
  localparam logic [2:0] ST_LOCK = 3'd6;
  localparam logic [2:0] ST_HOLD = 3'd7;

  localparam logic [1:0] ERR_NONE = 2'd0;
  localparam logic [1:0] ERR_BAND = 2'd1;
  localparam logic [1:0] ERR_TRIM = 2'd2;
  localparam logic [1:0] ERR_TIMEOUT = 2'd3;

  // count window phases
  localparam logic [1:0] WIN_IDLE = 2'd0;
  localparam logic [1:0] WIN_SETTLE = 2'd1;
  localparam logic [1:0] WIN_GATE = 2'd2;
  localparam logic [1:0] WIN_READ = 2'd3;

  localparam logic [1:0] SEL_VL = 2'b00;
  localparam logic [1:0] SEL_VM = 2'b01;
  localparam logic [1:0] SEL_VH = 2'b10;

  // reset and input synchronisers
  logic rst_sync_n;
  logic lock_dirty;
  logic bias_ready;

  sauqpll_ctrl_sync #(.RESET_VALUE(1'b0)) reset_sync (
    .clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_sync_n)
  );

  sauqpll_ctrl_sync #(.RESET_VALUE(1'b1)) lock_sync (
    .clk(clk), .rst_n(rst_sync_n), .d(lock_sample), .q(lock_dirty)
  );

  sauqpll_ctrl_sync #(.RESET_VALUE(1'b0)) bias_sync (
    .clk(clk), .rst_n(rst_sync_n), .d(bias_rdy), .q(bias_ready)
  );

  // registers
  logic [4:0]  div_n_q;
  logic [15:0] gain_q;
  logic [7:0]  drift_q;
  logic [3:0]  band_q;
  logic [6:0]  icp_q;
  logic [COUNT_WIDTH-1:0] count_vl_q;
  logic [COUNT_WIDTH-1:0] count_vh_q;
  logic [15:0] losses_q;
  logic [15:0] lock_cycles_q;

  logic [2:0]  state;
  logic [1:0]  error_q;
  logic        bias_late_q;
  logic        restart;
  logic        bias_lost;

  assign restart = reg_write && ((reg_addr == 4'd0 && reg_wdata[0]) || reg_addr == 4'd1);

  // the counts and the trim read the taps, so a bias that drops its ready
  // while they run sends the sequence back to the bias wait
  assign bias_lost = !bias_ready && (state == ST_SEARCH || state == ST_BRACKET || state == ST_TRIM);

  // count window
  logic [1:0]  window;
  logic [5:0]  window_timer;
  logic        window_long;
  logic        window_start;
  logic        window_done;
  logic        gate_q;
  logic        clear_q;
  logic        read_pending;
  logic        read_ready;
  logic [WRAP_WIDTH-1:0]  wraps;
  logic [COUNT_WIDTH-1:0] count;

  sauqpll_ctrl_wraps #(.WIDTH(WRAP_WIDTH)) wrap_counter (
    .cnt_clk(cnt_clk), .cnt_clr(cnt_clr), .wraps(wraps)
  );

  // the last cnt_clk edge of a window may land after the gate closes, so the
  // count is read only once the closing has passed a two-flop synchroniser
  sauqpll_ctrl_sync #(.RESET_VALUE(1'b0)) done_sync (
    .clk(clk), .rst_n(rst_sync_n), .d(read_pending), .q(read_ready)
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      window <= WIN_IDLE;
      window_timer <= '0;
      gate_q <= 1'b0;
      clear_q <= 1'b1;
      read_pending <= 1'b0;
      window_done <= 1'b0;
      count <= '0;
    end else begin
      window_done <= 1'b0;
      if (restart || bias_lost) begin
        window <= WIN_IDLE;
        gate_q <= 1'b0;
        clear_q <= 1'b1;
        read_pending <= 1'b0;
      end else if (window_start) begin
        window <= WIN_SETTLE;
        window_timer <= '0;
        gate_q <= 1'b0;
        clear_q <= 1'b1;
        read_pending <= 1'b0;
      end else begin
        case (window)
          WIN_SETTLE: begin
            clear_q <= 1'b0;
            window_timer <= window_timer + 1'b1;
            if (window_timer == 6'(SETTLE_CYCLES - 1)) begin
              window <= WIN_GATE;
              window_timer <= '0;
              gate_q <= 1'b1;
            end
          end
          WIN_GATE: begin
            window_timer <= window_timer + 1'b1;
            if (window_timer == (window_long ? 6'(BRACKET_WINDOW - 1) : 6'(SEARCH_WINDOW - 1))) begin
              window <= WIN_READ;
              gate_q <= 1'b0;
              read_pending <= 1'b1;
            end
          end
          WIN_READ: begin
            if (read_ready) begin
              count <= {wraps, cnt_lsb};
              window_done <= 1'b1;
              window <= WIN_IDLE;
              read_pending <= 1'b0;
              clear_q <= 1'b1;
            end
          end
          default: clear_q <= 1'b1;
        endcase
      end
    end
  end

  assign cnt_gate = gate_q;
  assign cnt_clr = clear_q;

  // bracket test and trim operands
  logic [9:0]             target_search;
  logic [9:0]             target_bracket;
  logic [COUNT_WIDTH-1:0] span;
  logic                   span_positive;
  logic [PRODUCT_WIDTH-1:0] margin_product;
  logic [COUNT_WIDTH-1:0] margin;
  logic [COUNT_WIDTH:0]   low_edge;
  logic [COUNT_WIDTH:0]   high_edge;
  logic                   bracketed;
  logic                   too_fast;
  logic [NUMERATOR_WIDTH-1:0] numerator;

  assign target_search = {1'b0, div_n_q, 4'b0};
  assign target_bracket = {div_n_q, 5'b0};
  assign span_positive = count_vl_q > count_vh_q;
  assign span = span_positive ? count_vl_q - count_vh_q : '0;
  assign margin_product = PRODUCT_WIDTH'(span) * PRODUCT_WIDTH'(drift_q);
  assign margin = margin_product[PRODUCT_WIDTH-1:8];
  assign low_edge = EDGE_WIDTH'(count_vh_q) + EDGE_WIDTH'(margin);
  assign high_edge = EDGE_WIDTH'(target_bracket) + EDGE_WIDTH'(margin);
  assign too_fast = target_bracket < low_edge;
  assign bracketed = span_positive && !too_fast && high_edge <= count_vl_q;
  assign numerator = NUMERATOR_WIDTH'(gain_q) * NUMERATOR_WIDTH'(div_n_q) + NUMERATOR_WIDTH'(span >> 1);

  logic                       divide_start;
  logic                       divide_done;
  logic [NUMERATOR_WIDTH-1:0] quotient;

  sauqpll_ctrl_divide #(
    .NUMERATOR_WIDTH(NUMERATOR_WIDTH), .DIVISOR_WIDTH(COUNT_WIDTH)
  ) trim_divide (
    .clk(clk), .rst_n(rst_sync_n), .start(divide_start),
    .numerator(numerator), .divisor(span),
    .done(divide_done), .quotient(quotient)
  );

  // sequencer
  logic [7:0]  bias_timer;
  logic [3:0]  search_bit;
  logic        search_again;
  logic        moved;
  logic        at_vh;
  logic [5:0]  clean_count;
  logic [10:0] wait_timer;
  logic        hold_to_bracket;
  logic        judge;
  logic [3:0]  loss_window;
  logic [15:0] sequence_cycles;
  logic        cal_q;
  logic [1:0]  sel_q;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= ST_BIAS;
      error_q <= ERR_NONE;
      bias_late_q <= 1'b0;
      bias_timer <= '0;
      search_bit <= '0;
      search_again <= 1'b0;
      moved <= 1'b0;
      at_vh <= 1'b0;
      clean_count <= '0;
      wait_timer <= '0;
      judge <= 1'b0;
      hold_to_bracket <= 1'b0;
      loss_window <= '0;
      sequence_cycles <= '0;
      window_start <= 1'b0;
      window_long <= 1'b0;
      divide_start <= 1'b0;
      cal_q <= 1'b1;
      sel_q <= SEL_VM;
      band_q <= '0;
      icp_q <= '0;
      count_vl_q <= '0;
      count_vh_q <= '0;
      losses_q <= '0;
      lock_cycles_q <= '0;
    end else begin
      window_start <= 1'b0;
      divide_start <= 1'b0;
      if (sequence_cycles != 16'hffff)
        sequence_cycles <= sequence_cycles + 1'b1;

      // a restart while released, or within a hold, holds c1 at vm first
      if (restart) begin
        state <= (cal_q && state != ST_HOLD) ? ST_BIAS : ST_HOLD;
        error_q <= ERR_NONE;
        bias_late_q <= 1'b0;
        bias_timer <= '0;
        wait_timer <= '0;
        hold_to_bracket <= 1'b0;
        judge <= 1'b0;
        sequence_cycles <= '0;
        cal_q <= 1'b1;
        sel_q <= SEL_VM;
      end else if (bias_lost) begin
        state <= ST_BIAS;
        bias_timer <= '0;
        wait_timer <= '0;
        judge <= 1'b0;
        at_vh <= 1'b0;
        sel_q <= SEL_VM;
      end else begin
        case (state)
          // the floor of BIAS_CYCLES, then a synchronised bias_rdy, at most
          // BIAS_TIMEOUT cycles in all
          ST_BIAS: begin
            wait_timer <= wait_timer + 1'b1;
            if (bias_timer != 8'(BIAS_CYCLES - 1))
              bias_timer <= bias_timer + 1'b1;
            if (bias_timer == 8'(BIAS_CYCLES - 1) && bias_ready) begin
              state <= ST_SEARCH;
              band_q <= 4'b1000;
              search_bit <= 4'b1000;
              search_again <= 1'b0;
              moved <= 1'b0;
              window_long <= 1'b0;
              window_start <= 1'b1;
            end else if (wait_timer == 11'(BIAS_TIMEOUT - 1)) begin
              state <= ST_STOP;
              error_q <= ERR_TIMEOUT;
              bias_late_q <= 1'b1;
            end
          end

          // c1 returns to vm through the tap ladder before any count
          ST_HOLD: begin
            wait_timer <= wait_timer + 1'b1;
            if (wait_timer == 11'(HOLD_CYCLES - 1)) begin
              wait_timer <= '0;
              if (hold_to_bracket && bias_ready) begin
                state <= ST_BRACKET;
                at_vh <= 1'b0;
                sel_q <= SEL_VL;
                window_long <= 1'b1;
                window_start <= 1'b1;
              end else begin
                // a bias that is not ready gets the whole floor again
                state <= ST_BIAS;
                bias_timer <= bias_ready ? 8'(BIAS_CYCLES - 1) : '0;
              end
            end
          end

          // keep a band bit while the count at vm still reaches the target
          ST_SEARCH: begin
            if (window_done) begin
              if (search_bit == 4'b0001) begin
                if (count < COUNT_WIDTH'(target_search))
                  band_q <= band_q & ~search_bit;
                state <= ST_BRACKET;
                at_vh <= 1'b0;
                sel_q <= SEL_VL;
                window_long <= 1'b1;
                window_start <= 1'b1;
              end else begin
                if (count < COUNT_WIDTH'(target_search))
                  band_q <= (band_q & ~search_bit) | (search_bit >> 1);
                else
                  band_q <= band_q | (search_bit >> 1);
                search_bit <= search_bit >> 1;
                window_start <= 1'b1;
              end
            end
          end

          ST_BRACKET: begin
            if (window_done && !at_vh) begin
              count_vl_q <= count;
              at_vh <= 1'b1;
              sel_q <= SEL_VH;
              window_start <= 1'b1;
            end else if (window_done) begin
              count_vh_q <= count;
              at_vh <= 1'b0;
              judge <= 1'b1;
              sel_q <= SEL_VM;
            end else if (judge) begin
              judge <= 1'b0;
              if (bracketed) begin
                state <= ST_TRIM;
                divide_start <= 1'b1;
              end else if (!moved && (too_fast ? band_q != 4'hf : band_q != 4'h0)) begin
                band_q <= too_fast ? band_q + 1'b1 : band_q - 1'b1;
                moved <= 1'b1;
                sel_q <= SEL_VL;
                window_start <= 1'b1;
              end else if (!search_again) begin
                search_again <= 1'b1;
                moved <= 1'b0;
                state <= ST_SEARCH;
                band_q <= 4'b1000;
                search_bit <= 4'b1000;
                window_long <= 1'b0;
                window_start <= 1'b1;
              end else begin
                state <= ST_STOP;
                error_q <= ERR_BAND;
              end
            end
          end

          ST_TRIM: begin
            if (divide_done) begin
              if (quotient < NUMERATOR_WIDTH'(ICP_MIN) || quotient > NUMERATOR_WIDTH'(ICP_MAX)) begin
                state <= ST_STOP;
                error_q <= ERR_TRIM;
              end else begin
                icp_q <= quotient[6:0];
                state <= ST_ACQUIRE;
                cal_q <= 1'b0;
                clean_count <= '0;
                wait_timer <= '0;
              end
            end
          end

          ST_ACQUIRE: begin
            wait_timer <= wait_timer + 1'b1;
            if (lock_dirty)
              clean_count <= '0;
            else
              clean_count <= clean_count + 1'b1;
            if (!lock_dirty && clean_count == 6'(LOCK_SAMPLES - 1)) begin
              state <= ST_LOCK;
              lock_cycles_q <= sequence_cycles;
              loss_window <= '0;
            end else if (wait_timer == 11'(LOCK_TIMEOUT - 1)) begin
              state <= ST_STOP;
              error_q <= ERR_TIMEOUT;
              cal_q <= 1'b1;
              sel_q <= SEL_VM;
            end
          end

          // two dirty samples within LOSS_WINDOW cycles restart from the
          // bracket, after the hold
          ST_LOCK: begin
            if (loss_window != 0)
              loss_window <= loss_window - 1'b1;
            if (lock_dirty && loss_window != 0) begin
              if (losses_q != 16'hffff)
                losses_q <= losses_q + 1'b1;
              state <= ST_HOLD;
              hold_to_bracket <= 1'b1;
              wait_timer <= '0;
              moved <= 1'b0;
              search_again <= 1'b0;
              sequence_cycles <= '0;
              cal_q <= 1'b1;
              sel_q <= SEL_VM;
            end else if (lock_dirty) begin
              loss_window <= 4'(LOSS_WINDOW - 1);
            end
          end

          default: begin
            cal_q <= 1'b1;
            sel_q <= SEL_VM;
          end
        endcase
      end
    end
  end

  assign band = band_q;
  assign icp = icp_q;
  assign div_n = div_n_q;
  assign cal_en = cal_q;
  assign cal_sel = sel_q;

  // register block, cleared by reset only
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      div_n_q <= DIV_N_RESET;
      gain_q <= GAIN_RESET;
      drift_q <= DRIFT_RESET;
    end else if (reg_write) begin
      case (reg_addr)
        4'd1: div_n_q <= reg_wdata[4:0];
        4'd2: gain_q <= reg_wdata;
        4'd3: drift_q <= reg_wdata[7:0];
        default: ;
      endcase
    end
  end

  logic busy;
  assign busy = state != ST_STOP && state != ST_LOCK;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        4'd1: reg_rdata <= {11'b0, div_n_q};
        4'd2: reg_rdata <= gain_q;
        4'd3: reg_rdata <= {8'b0, drift_q};
        4'd4: reg_rdata <= {8'b0, bias_late_q, busy, error_q, state == ST_LOCK, state};
        4'd5: reg_rdata <= {12'b0, band_q};
        4'd6: reg_rdata <= {9'b0, icp_q};
        4'd7: reg_rdata <= 16'(count_vl_q);
        4'd8: reg_rdata <= 16'(count_vh_q);
        4'd9: reg_rdata <= losses_q;
        4'd10: reg_rdata <= lock_cycles_q;
        default: reg_rdata <= '0;
      endcase
    end
  end

endmodule
