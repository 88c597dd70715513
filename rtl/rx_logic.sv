// Receiver logic
module rx_logic (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [3:0]   a_msb, a_lsb, a_err, b_msb, b_lsb, b_err,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_write,
  output logic [15:0]  reg_rdata,
  output logic [2:0]   ctle,
  output logic [3:0]   vga,
  output logic [5:0]   vga_offset,
  output logic         zero,
  output logic [5:0]   d,
  output logic [5:0]   h1,
  output logic [6:0]   error,
  output logic [5:0]   pi,
  output logic [3:0]   cal_sel,
  output logic [119:0] trim,
  output logic         done,
  output logic         timeout,
  output logic         cal_fail,
  output logic [2:0]   stage
);

  logic        reset_meta, reset_n;
  logic [31:0] data;
  logic [15:0] err;

  logic        enable, prbs7;
  logic [79:0] timeouts;
  logic [15:0] prbs_last;
  logic [5:0]  cdr_start;
  logic [15:0] cdr_gain_next;
  logic [7:0]  cdr_gear_next;
  logic        acquiring_next;
  logic [3:0]  hold_bound;
  logic [8:0]  lock_bound;
  logic [3:0]  settle;
  logic [5:0]  window;
  logic [3:0]  r0_share;
  logic [6:0]  error_target;
  logic [3:0]  acquisition_offset;
  logic [5:0]  d_target;
  logic [3:0]  d_window;
  logic [7:0]  d_scale, h1_scale;
  logic [7:0]  pins;
  logic [19:0] trim_pins;

  logic [1:0]   state;
  logic         stage_start, expiring, training_start;
  logic         calibrating, tracking, adapting, checking;
  logic         calibration;
  logic [3:0]   train_vga;
  logic [119:0] train_trim;
  logic [3:0]   train_cal_sel;
  logic         calibrated, cal_failed;
  logic [4:0]   fail_slicer;
  logic [5:0]   train_vga_offset, train_pi;
  logic [31:0]  levels;
  logic         r0_valid, adapted, vga_up, vga_down, cdr_locked, gain_shrink;
  logic [2:0]   ctle_limit, ctle_raise;
  logic [6:0]   lms_error;
  logic [5:0]   lms_d, lms_h1;
  logic         prbs_locked, prbs_passed, window_done;
  logic [15:0]  prbs_errors;

  // Release reset on the clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  rx_deser deser (
    .clk, .reset_n, .a_msb, .a_lsb, .a_err, .b_msb, .b_lsb, .b_err, .data, .err
  );

  rx_regs regs (
    .clk, .reset_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .train_vga, .train_vga_offset, .calibration, .train_d(lms_d), .train_h1(lms_h1),
    .train_error(lms_error), .train_pi,
    .train_cal_sel, .train_trim, .train_ctle_raise(ctle_raise),
    .stage, .state, .cal_fail, .fail_slicer, .prbs_locked, .prbs_errors, .levels,
    .ctle, .ctle_limit, .vga, .vga_offset, .zero, .d, .h1, .error, .pi, .cal_sel, .trim,
    .enable, .prbs7, .timeouts, .prbs_last, .cdr_start, .cdr_gain_next, .cdr_gear_next, .hold_bound,
    .lock_bound, .settle, .window, .r0_share, .error_target, .acquisition_offset, .d_target, .d_window, .d_scale,
    .h1_scale, .pins, .trim_pins
  );

  rx_train train (
    .clk, .reset_n, .enable, .timeouts, .pins, .trim_pins, .settle, .err,
    .calibrated, .cal_failed, .cdr_locked, .adapted, .prbs_passed, .vga_up, .vga_down, .ctle, .ctle_limit,
    .d(lms_d), .d_target,
    .stage, .state, .done, .timeout, .stage_start, .expiring, .training_start, .calibrating, .tracking, .adapting,
    .checking, .zero(calibration), .acquiring_next, .vga(train_vga), .shrink(gain_shrink), .ctle_raise
  );

  rx_ofscal ofscal (
    .clk, .reset_n, .start(stage_start && stage == 3'd1), .enable(calibrating), .err,
    .trim_pin(trim_pins), .settle, .trim(train_trim), .cal_sel(train_cal_sel),
    .finished(calibrated), .failed(cal_failed), .fail_slicer
  );


  rx_lms lms (
    .clk, .reset_n, .start(training_start), .lower(stage_start && stage == 3'd3), .shrink(gain_shrink && state == 2'd1 && stage == 3'd2),
    .adapt(adapting), .again(stage_start && stage == 3'd4), .data, .err,
    .settle, .window, .r0_share, .error_target, .lower_by(acquisition_offset), .d_target, .d_window, .d_scale,
    .h1_scale, .d_pin(pins[3]), .h1_pin(pins[4]),
    .error(lms_error), .d(lms_d), .h1(lms_h1), .vga_offset(train_vga_offset), .levels, .r0_valid,
    .finished(adapted), .vga_up, .vga_down
  );

  rx_cdr cdr (
    .clk, .reset_n, .start(training_start), .enable(tracking && !pins[6]), .acquiring_next,
    .valid(r0_valid), .data, .err, .start_code(cdr_start), .gain_next(cdr_gain_next), .gear_next(cdr_gear_next),
    .lock_bound, .hold_bound, .pi(train_pi), .locked(cdr_locked)
  );

  rx_prbs prbs (
    .clk, .reset_n, .start(stage_start && stage == 3'd5), .enable(checking), .prbs7, .window_last(prbs_last),
    .expired(expiring && stage == 3'd5), .data, .locked(prbs_locked), .passed(prbs_passed), .window_done,
    .errors(prbs_errors)
  );

  assign cal_fail = cal_failed;

endmodule
