// Register block
module rx_regs (
  input  logic         clk,
  input  logic         reset_n,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_write,
  output logic [15:0]  reg_rdata,

  input  logic [3:0]   train_vga,
  input  logic [5:0]   train_vga_offset,
  input  logic         calibration,
  input  logic [5:0]   train_d,
  input  logic [5:0]   train_h1,
  input  logic [6:0]   train_error,
  input  logic [5:0]   train_pi,
  input  logic [2:0]   train_ctle_raise,
  input  logic [3:0]   train_cal_sel,
  input  logic [119:0] train_trim,

  input  logic [2:0]   stage,
  input  logic [1:0]   state,
  input  logic         cal_fail,
  input  logic [4:0]   fail_slicer,
  input  logic         prbs_locked,
  input  logic [15:0]  prbs_errors,
  input  logic [31:0]  levels,

  output logic [2:0]   ctle,
  output logic [2:0]   ctle_limit,
  output logic [3:0]   vga,
  output logic [5:0]   vga_offset,
  output logic         zero,
  output logic [5:0]   d,
  output logic [5:0]   h1,
  output logic [6:0]   error,
  output logic [5:0]   pi,
  output logic [3:0]   cal_sel,
  output logic [119:0] trim,

  output logic         enable,
  output logic         prbs7,
  output logic [79:0]  timeouts,
  output logic [15:0]  prbs_last,
  output logic [5:0]   cdr_start,
  output logic [15:0]  cdr_gain_next,
  output logic [7:0]   cdr_gear_next,
  output logic [3:0]   hold_bound,
  output logic [8:0]   lock_bound,
  output logic [3:0]   settle,
  output logic [5:0]   window,
  output logic [3:0]   r0_share,
  output logic [6:0]   error_target,
  output logic [3:0]   acquisition_offset,
  output logic [5:0]   d_target,
  output logic [3:0]   d_window,
  output logic [7:0]   d_scale,
  output logic [7:0]   h1_scale,
  output logic [7:0]   pins,
  output logic [19:0]  trim_pins
);

  // CTLE code 2 puts a small positive h1 at the Mueller-Muller lock on the 10 dB channel
  localparam logic [2:0] CTLE_RESET   = 3'd2;

  // Coarse gain may raise the CTLE by one code when the VGA runs out of gain (ff)
  localparam logic [2:0] CTLE_RAISE_RESET = 3'd1;

  // Addresses
  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] STATUS       = 8'h01;
  localparam logic [7:0] PRBS_ERRORS  = 8'h02;
  localparam logic [7:0] PRBS_WINDOW  = 8'h03;
  localparam logic [7:0] TIMEOUT      = 8'h04;
  localparam logic [7:0] CTLE         = 8'h09;
  localparam logic [7:0] CDR_START    = 8'h0a;
  localparam logic [7:0] CDR_GAIN     = 8'h0b;
  localparam logic [7:0] LOCK_BOUND   = 8'h0c;
  localparam logic [7:0] LMS_TIMING   = 8'h0d;
  localparam logic [7:0] ERROR_TARGET = 8'h0e;
  localparam logic [7:0] D_TARGET     = 8'h0f;
  localparam logic [7:0] LEVEL_SCALE  = 8'h10;
  localparam logic [7:0] CDR_GEAR     = 8'h11;
  localparam logic [7:0] OVERRIDE     = 8'h20;
  localparam logic [7:0] CODE         = 8'h28;
  localparam logic [7:0] LEVEL        = 8'h30;
  localparam logic [7:0] TRIM_OVERRIDE = 8'h40;
  localparam logic [7:0] TRIM_CODE    = 8'h60;

  logic [1:0]  control;
  logic [13:0] timing;
  logic [6:0]  target;
  logic [15:0] scale;
  logic [2:0]  ctle_base;
  logic [3:0]  ctle_sum;
  logic [15:0] timeout [5];
  logic [6:0]  override [8];
  logic [5:0]  trim_override [20];
  logic [15:0] prbs_window;
  logic [15:0] cdr_gain;
  logic [7:0]  cdr_gear;
  logic [15:0] read_value;

  // Write port
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      control     <= 2'b01;
      prbs_window <= 16'd512;
      prbs_last   <= 16'd511;
      timeout[0]  <= 16'd8000;
      timeout[1]  <= 16'd1000;
      timeout[2]  <= 16'd4000;
      timeout[3]  <= 16'd16000;
      timeout[4]  <= 16'd8000;
      ctle_base   <= CTLE_RESET;
      ctle_limit  <= CTLE_RAISE_RESET;
      cdr_start   <= 6'd16;
      cdr_gain    <= 16'h81f5;
      cdr_gear    <= 8'ha3;
      hold_bound  <= 4'd12;
      lock_bound  <= 9'd32;
      timing      <= 14'h0833;
      target      <= 7'h22;
      acquisition_offset <= 4'd3;
      d_window    <= 4'd3;
      d_target    <= 6'd25;
      scale       <= 16'h6733;
      pins        <= '0;
      trim_pins   <= '0;
      for (int i = 0; i < 8; i++) override[i] <= '0;
      for (int i = 0; i < 20; i++) trim_override[i] <= '0;
    end else if (reg_write) begin
      case (reg_addr)
        CONTROL:      control <= reg_wdata[1:0];
        PRBS_WINDOW: begin
          prbs_window <= reg_wdata == '0 ? 16'd1 : reg_wdata;
          prbs_last   <= reg_wdata == '0 ? 16'd0 : reg_wdata - 1'b1;
        end
        CTLE:         {ctle_limit, ctle_base} <= {reg_wdata[6:4], reg_wdata[2:0]};
        CDR_START:    cdr_start <= reg_wdata[5:0];
        CDR_GAIN:     cdr_gain <= reg_wdata;
        CDR_GEAR:     {hold_bound, cdr_gear} <= reg_wdata[11:0];
        LOCK_BOUND:   lock_bound <= reg_wdata[8:0];
        LMS_TIMING:   timing <= {reg_wdata[13:8] == '0 ? 6'd1 : reg_wdata[13:8], reg_wdata[7:0]};
        ERROR_TARGET: {acquisition_offset, target} <= {reg_wdata[11:8], reg_wdata[6] ? 7'd63 : reg_wdata[6:0]};
        D_TARGET:     {d_window, d_target} <= {reg_wdata[11:8], reg_wdata[5:0]};
        LEVEL_SCALE:  scale <= reg_wdata;
        default: ;
      endcase
      for (int i = 0; i < 5; i++)
        if (reg_addr == TIMEOUT + 8'(i)) timeout[i] <= reg_wdata;
      for (int i = 0; i < 8; i++)
        if (reg_addr == OVERRIDE + 8'(i)) begin
          override[i] <= reg_wdata[6:0];
          pins[i]     <= reg_wdata[15];
        end
      for (int i = 0; i < 20; i++)
        if (reg_addr == TRIM_OVERRIDE + 8'(i)) begin
          trim_override[i] <= reg_wdata[5:0];
          trim_pins[i]     <= reg_wdata[15];
        end
    end

  // Gains of the clock recovery after this cycle's write, which it registers ahead of use
  assign cdr_gain_next = reg_write && reg_addr == CDR_GAIN ? reg_wdata : cdr_gain;
  assign cdr_gear_next = reg_write && reg_addr == CDR_GEAR ? reg_wdata[7:0] : cdr_gear;

  // Control fields
  assign enable             = control[0];
  assign prbs7              = control[1];
  assign timeouts           = {timeout[4], timeout[3], timeout[2], timeout[1], timeout[0]};
  assign settle             = timing[3:0];
  assign window             = timing[13:8];
  assign r0_share           = timing[7:4];
  assign error_target       = target;
  assign d_scale            = scale[7:0];
  assign h1_scale           = scale[15:8];

  // Codes to the lane, each one trained or pinned
  assign ctle_sum   = 4'(ctle_base) + 4'(train_ctle_raise);
  assign ctle       = ctle_sum[3] ? 3'd7 : ctle_sum[2:0];
  assign vga        = pins[0] ? override[0][3:0] : train_vga;
  assign vga_offset = pins[1] ? override[1][5:0] : train_vga_offset;
  assign pi         = pins[6] ? override[6][5:0] : train_pi;

  // Calibration sets the zero switch, the references and cal_sel after the overrides, because a pinned
  // reference would put an offset on every slicer that the trims then absorb
  assign zero    = calibration || (pins[2] ? override[2][0] : 1'b0);
  assign d       = calibration ? 6'd0 : pins[3] ? override[3][5:0] : train_d;
  assign h1      = calibration ? 6'd0 : pins[4] ? override[4][5:0] : train_h1;
  assign error   = calibration ? 7'd0 : pins[5] ? override[5] : train_error;
  assign cal_sel = calibration ? train_cal_sel : pins[7] ? override[7][3:0] : 4'd0;
  always_comb
    for (int i = 0; i < 20; i++)
      trim[6 * i +: 6] = trim_pins[i] ? trim_override[i] : train_trim[6 * i +: 6];

  // Read words of the register arrays, from their low address bits
  logic [15:0] override_word [8];
  logic [15:0] live_word [8];
  logic [15:0] level_word [4];
  logic [15:0] trim_override_word [32];
  logic [15:0] trim_word [32];
  always_comb begin
    live_word[0] = 16'(vga);
    live_word[1] = 16'(vga_offset);
    live_word[2] = 16'(zero);
    live_word[3] = 16'(d);
    live_word[4] = 16'(h1);
    live_word[5] = 16'(error);
    live_word[6] = 16'(pi);
    live_word[7] = 16'(cal_sel);
    for (int i = 0; i < 8; i++) override_word[i] = {pins[i], 8'd0, override[i]};
    for (int i = 0; i < 4; i++) level_word[i] = 16'($signed(levels[8 * i +: 8]));
    for (int i = 0; i < 32; i++) begin
      trim_override_word[i] = '0;
      trim_word[i]          = '0;
    end
    for (int i = 0; i < 20; i++) begin
      trim_override_word[i] = {trim_pins[i], 9'd0, trim_override[i]};
      trim_word[i]          = 16'(trim[6 * i +: 6]);
    end
  end

  // Read port
  always_comb begin
    read_value = '0;
    case (reg_addr)
      CONTROL:      read_value = 16'(control);
      STATUS:       read_value = {4'd0, fail_slicer, prbs_locked, cal_fail, state, stage};
      PRBS_ERRORS:  read_value = prbs_errors;
      PRBS_WINDOW:  read_value = prbs_window;
      TIMEOUT:      read_value = timeout[0];
      TIMEOUT + 1:  read_value = timeout[1];
      TIMEOUT + 2:  read_value = timeout[2];
      TIMEOUT + 3:  read_value = timeout[3];
      TIMEOUT + 4:  read_value = timeout[4];
      CTLE:         read_value = {5'd0, ctle, 1'b0, ctle_limit, 1'b0, ctle_base};
      CDR_START:    read_value = 16'(cdr_start);
      CDR_GAIN:     read_value = cdr_gain;
      CDR_GEAR:     read_value = {4'd0, hold_bound, cdr_gear};
      LOCK_BOUND:   read_value = 16'(lock_bound);
      LMS_TIMING:   read_value = 16'(timing);
      ERROR_TARGET: read_value = {4'd0, acquisition_offset, 1'b0, target};
      D_TARGET:     read_value = {4'd0, d_window, 2'd0, d_target};
      LEVEL_SCALE:  read_value = scale;
      default: begin
        if (reg_addr[7:3] == OVERRIDE[7:3])      read_value = override_word[reg_addr[2:0]];
        if (reg_addr[7:3] == CODE[7:3])          read_value = live_word[reg_addr[2:0]];
        if (reg_addr[7:2] == LEVEL[7:2])         read_value = level_word[reg_addr[1:0]];
        if (reg_addr[7:5] == TRIM_OVERRIDE[7:5]) read_value = trim_override_word[reg_addr[4:0]];
        if (reg_addr[7:5] == TRIM_CODE[7:5])     read_value = trim_word[reg_addr[4:0]];
      end
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reg_rdata <= '0;
    else          reg_rdata <= read_value;

endmodule
