// ----------------------------------------------------------------------------
// logic_reset_tb.sv  Unknown outputs of vref_logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam logic [15:0] KEY       = 16'hC6A5;
  localparam int          PERIOD_NS = 100;
  localparam int          OUTPUTS   = 38;

  // ==========================================================================
  // Device under test
  // ==========================================================================
  logic        rst_n;
  logic        test_clk;
  logic        test_data;
  logic        fast_settle;
  logic [4:0]  trim;
  logic        test_mode;
  logic        test_mode_n;
  logic        sel_raw;
  logic        sel_ptat;
  logic        sel_ctat;
  logic        settle;
  logic        settle_n;
  logic [30:0] therm;

  vref_logic dut (
      .rst_n      (rst_n),
      .test_clk   (test_clk),
      .test_data  (test_data),
      .fast_settle(fast_settle),
      .trim       (trim),
      .test_mode  (test_mode),
      .test_mode_n(test_mode_n),
      .sel_raw    (sel_raw),
      .sel_ptat   (sel_ptat),
      .sel_ctat   (sel_ctat),
      .settle     (settle),
      .settle_n   (settle_n),
      .therm      (therm)
  );

  // ==========================================================================
  // Sampling
  // ==========================================================================
  int samples;
  int unknown;

  function automatic int count_unknown(input string where, input bit print);
    logic [OUTPUTS-1:0] outputs;
    int                 count;

    outputs = {test_mode, test_mode_n, sel_raw, sel_ptat, sel_ctat, settle, settle_n, therm};
    count   = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) count++;
    if (print && count > 0)
      $display("UNKNOWN %s: %0d outputs (test_mode %b, sel %b%b%b, settle %b%b, therm %b)",
               where, count, test_mode, sel_raw, sel_ptat, sel_ctat, settle, settle_n, therm);
    return count;
  endfunction

  task automatic sample(input string where);
    samples++;
    unknown += count_unknown(where, 1);
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  task automatic send_bit(input logic data);
    test_data = data;
    #(PERIOD_NS / 2);
    test_clk = 1'b1;
    #(PERIOD_NS / 2);
    test_clk = 1'b0;
  endtask

  task automatic send_frame(input logic [15:0] frame, input int length);
    for (int i = length - 1; i >= 0; i--) send_bit(frame[i]);
  endtask

  // rst_n is asserted between clock edges and sampled 1 ns later, while the
  // clock keeps running with unknown data under reset.
  task automatic assert_reset(input string where);
    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    #1;
    sample({where, ", right after rst_n falls"});
    for (int i = 0; i < 4; i++) send_bit(1'bx);
    sample({where, ", rst_n held over four clocks"});
    rst_n = 1'b1;
    #1;
    sample({where, ", right after rst_n rises"});
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  initial begin
    samples     = 0;
    unknown     = 0;
    rst_n       = 1'b1;
    test_clk    = 1'b0;
    test_data   = 1'bx;
    fast_settle = 1'b0;
    trim        = 5'd16;

    // Power-up: the registers hold x, and clocks with unknown data keep them so
    for (int i = 0; i < 4; i++) send_bit(1'bx);
    $display("logic_reset_tb: %0d outputs unknown at power-up, before reset",
             count_unknown("power-up", 0));
    assert_reset("power-up");

    // From test mode with vptat selected
    send_frame(KEY, 16);
    send_frame(16'b0001, 4);
    test_data = 1'bx;
    if (test_mode !== 1'b1 || sel_ptat !== 1'b1)
      $fatal(1, "logic_reset_tb: test mode with vptat was not reached (test_mode %b, sel_ptat %b)",
             test_mode, sel_ptat);
    assert_reset("test mode");

    // From the lock-out
    send_frame(~KEY, 16);
    test_data = 1'bx;
    assert_reset("lock-out");

    $display("logic_reset_tb: %0d samples, %0d outputs unknown", samples, unknown);
    $finish;
  end

endmodule
