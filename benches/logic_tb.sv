// ----------------------------------------------------------------------------
// logic_tb.sv  Self-checking bench of vref_logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam logic [15:0] KEY       = 16'hC6A5;
  localparam int          PERIOD_NS = 100;
  localparam int          PRINTED   = 20;
  localparam int          OUTPUTS   = 7;

  localparam int RAW  = 0;
  localparam int PTAT = 1;
  localparam int CTAT = 2;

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
  // Reference model
  // ==========================================================================
  typedef enum {AWAIT_KEY, IN_TEST, LOCKED_OUT} state_t;

  state_t      model_state;
  logic [15:0] model_frame;
  int          model_bits;
  int          model_select;

  function automatic void model_reset();
    model_state  = AWAIT_KEY;
    model_frame  = '0;
    model_bits   = 0;
    model_select = RAW;
  endfunction

  function automatic void model_clock(input logic data);
    model_frame = {model_frame[14:0], data};
    model_bits++;

    case (model_state)
      AWAIT_KEY:
        if (model_bits == 16) begin
          model_bits = 0;
          if (model_frame == KEY) begin
            model_state  = IN_TEST;
            model_select = RAW;
          end else begin
            model_state = LOCKED_OUT;
          end
        end

      IN_TEST:
        if (model_bits == 4) begin
          model_bits = 0;
          if (model_frame[3]) begin
            model_state = AWAIT_KEY;
          end else begin
            case (model_frame[1:0])
              2'b00: model_select = RAW;
              2'b01: model_select = PTAT;
              2'b10: model_select = CTAT;
              2'b11: ;
            endcase
          end
        end

      LOCKED_OUT: ;
    endcase
  endfunction

  // The lines are worked out again only when trim changes, because this loop
  // at every check would take most of the run time.
  logic [4:0]  model_trim = 'x;
  logic [30:0] model_lines;

  function automatic logic [30:0] model_therm();
    if (trim !== model_trim) begin
      for (int k = 0; k < 31; k++) model_lines[k] = (k < trim);
      model_trim = trim;
    end
    return model_lines;
  endfunction

  // ==========================================================================
  // Checks
  // ==========================================================================
  int    checks;
  int    failures;
  string case_name;
  int    case_bit;

  function automatic string output_name(input int index);
    case (index)
      0:       return "test_mode";
      1:       return "test_mode_n";
      2:       return "sel_raw";
      3:       return "sel_ptat";
      4:       return "sel_ctat";
      5:       return "settle";
      default: return "settle_n";
    endcase
  endfunction

  function automatic logic [OUTPUTS+30:0] expected_outputs();
    logic mode;
    logic active;

    mode   = (model_state == IN_TEST);
    active = fast_settle || mode;

    return {mode, !mode, mode && model_select == RAW, mode && model_select == PTAT,
            mode && model_select == CTAT, active, !active, model_therm()};
  endfunction

  task automatic report(input logic [OUTPUTS+30:0] seen, input logic [OUTPUTS+30:0] expected);
    for (int i = 0; i < OUTPUTS; i++)
      if (seen[OUTPUTS+30-i] !== expected[OUTPUTS+30-i])
        $display("FAIL %s, after %0d bits: %s is %b, expected %b", case_name, case_bit,
                 output_name(i), seen[OUTPUTS+30-i], expected[OUTPUTS+30-i]);
    if (seen[30:0] !== expected[30:0])
      $display("FAIL %s, after %0d bits: therm is %b, expected %b", case_name, case_bit, seen[30:0],
               expected[30:0]);
  endtask

  task automatic check();
    logic [OUTPUTS+30:0] seen;
    logic [OUTPUTS+30:0] expected;

    seen     = {test_mode, test_mode_n, sel_raw, sel_ptat, sel_ctat, settle, settle_n, therm};
    expected = expected_outputs();
    checks++;
    if (seen !== expected) begin
      if (failures < PRINTED) report(seen, expected);
      failures++;
    end
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  // Data changes on the falling edge and is sampled on the rising one. Every
  // rising edge is checked a quarter period after it.
  task automatic send_bit(input logic data);
    test_data = data;
    #(PERIOD_NS / 2);
    test_clk = 1'b1;
    model_clock(data);
    case_bit++;
    #(PERIOD_NS / 4);
    check();
    #(PERIOD_NS / 4);
    test_clk = 1'b0;
  endtask

  task automatic send_frame(input logic [15:0] frame, input int length);
    for (int i = length - 1; i >= 0; i--) send_bit(frame[i]);
  endtask

  task automatic send_key();
    send_frame(KEY, 16);
  endtask

  task automatic send_command(input logic [3:0] command);
    send_frame(16'(command), 4);
  endtask

  // rst_n is asserted between clock edges, and the outputs are checked while
  // it is held and again after its release.
  task automatic reset();
    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    model_reset();
    #1;
    check();
    #(PERIOD_NS / 4 - 1);
    rst_n = 1'b1;
    #(PERIOD_NS / 4);
    check();
    #(PERIOD_NS / 4);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_bit  = 0;
  endtask

  task automatic set_inputs(input logic settle_in, input logic [4:0] trim_in);
    fast_settle = settle_in;
    trim        = trim_in;
    #1;
    check();
  endtask

  // select a mux input from test mode with a command frame of its own code
  task automatic select(input int input_index);
    send_command(4'(input_index));
  endtask

  function automatic string input_name(input int input_index);
    case (input_index)
      RAW:     return "vref_raw";
      PTAT:    return "vptat";
      default: return "CTAT replica";
    endcase
  endfunction

  // ==========================================================================
  // Sequence
  // ==========================================================================
  logic [15:0] wrong;

  initial begin
    checks      = 0;
    failures    = 0;
    rst_n       = 1'b1;
    test_clk    = 1'b0;
    test_data   = 1'b0;
    fast_settle = 1'b0;
    trim        = 5'd16;

    // Right key
    begin_case("right key");
    reset();
    send_key();
    reset();

    // Every wrong key, each followed by the right key
    for (int value = 0; value < 65536; value++) begin
      if (16'(value) == KEY) continue;
      wrong = 16'(value);
      begin_case($sformatf("wrong key %04h, then right key", wrong));
      trim = wrong[4:0];
      reset();
      send_frame(wrong, 16);
      send_key();
      reset();
    end
    trim = 5'd16;

    // Right keys after a wrong first frame, then commands
    for (int flip = 0; flip < 16; flip++) begin
      wrong = KEY ^ (16'd1 << flip);
      begin_case($sformatf("first frame %04h, then right keys and commands", wrong));
      reset();
      send_frame(wrong, 16);
      for (int repeat_index = 0; repeat_index < 3; repeat_index++) send_key();
      for (int shift = 1; shift < 4; shift++) begin
        send_frame(16'h0, shift);
        send_key();
      end
      send_command(4'b0001);
      send_command(4'b0010);
      send_command(4'b1000);
      send_key();
    end

    // Reset clears the lock-out
    begin_case("wrong key, reset, right key");
    reset();
    send_frame(~KEY, 16);
    reset();
    send_key();
    reset();

    // Every command from every select
    for (int from = RAW; from <= CTAT; from++) begin
      for (int command = 0; command < 8; command++) begin
        begin_case($sformatf("command %b on %s", 4'(command), input_name(from)));
        reset();
        send_key();
        select(from);
        send_command(4'(command));
        send_command(4'b0011);
        send_command(4'b0111);
      end
    end

    // Exit from every select with every exit code
    for (int from = RAW; from <= CTAT; from++) begin
      for (int command = 8; command < 16; command++) begin
        begin_case($sformatf("exit %b on %s", 4'(command), input_name(from)));
        reset();
        send_key();
        select(from);
        send_command(4'(command));
        reset();
      end
    end

    // Partial key frame, then reset
    for (int length = 1; length < 16; length++) begin
      begin_case($sformatf("first %0d key bits, reset, right key", length));
      reset();
      send_frame(KEY >> (16 - length), length);
      reset();
      send_key();
      reset();

      begin_case($sformatf("first %0d bits of a wrong key, reset, right key", length));
      reset();
      send_frame(~KEY >> (16 - length), length);
      reset();
      send_key();
      reset();
    end

    // Partial command frame, then reset
    for (int length = 1; length < 4; length++) begin
      begin_case($sformatf("first %0d command bits, reset", length));
      reset();
      send_key();
      select(PTAT);
      send_frame(16'h0, length);
      reset();
      send_key();
      reset();
    end

    // fast_settle and test_mode each assert settle
    begin_case("settle before the key");
    reset();
    set_inputs(1'b1, 5'd16);
    send_frame(KEY >> 8, 8);
    set_inputs(1'b0, 5'd16);
    set_inputs(1'b1, 5'd16);
    send_frame(KEY, 8);
    set_inputs(1'b0, 5'd16);
    set_inputs(1'b1, 5'd16);
    send_command(4'b1000);
    set_inputs(1'b0, 5'd16);

    begin_case("settle when locked out");
    reset();
    send_frame(16'h0000, 16);
    set_inputs(1'b1, 5'd16);
    set_inputs(1'b0, 5'd16);

    begin_case("settle in test mode");
    reset();
    send_key();
    set_inputs(1'b1, 5'd16);
    select(CTAT);
    set_inputs(1'b0, 5'd16);
    reset();

    // Every trim code, with and without test mode
    begin_case("trim codes before the key");
    reset();
    for (int code = 0; code < 32; code++) set_inputs(1'b0, 5'(code));
    begin_case("trim codes in test mode");
    send_key();
    for (int code = 0; code < 32; code++) set_inputs(code[0], 5'(code));
    reset();

    $display("logic_tb: %0d checks, %0d failed", checks, failures);
    $finish;
  end

endmodule
