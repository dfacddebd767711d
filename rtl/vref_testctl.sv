// ----------------------------------------------------------------------------
// vref_testctl.sv  Serial key entry and test-mode control
// ----------------------------------------------------------------------------

module vref_testctl #(
    parameter logic [15:0] KEY = 16'hC6A5
) (
    input  logic rst_n,
    input  logic test_clk,
    input  logic test_data,
    input  logic fast_settle,
    output logic test_mode,
    output logic test_mode_n,
    output logic sel_raw,
    output logic sel_ptat,
    output logic sel_ctat,
    output logic settle,
    output logic settle_n
);

  logic [3:0] bit_count;
  logic [2:0] command;
  logic       key_error;
  logic       locked;

  // Frame decode
  // bit_count runs 0 to 15 over a key frame and 0 to 3 over a command frame,
  // because it is 0 at test-mode entry and its upper bits are held low in
  // test mode. A count of 15 therefore marks the last bit of a key frame only.
  logic key_bit, bit_error, key_done, key_good, command_done, exit_request;

  assign key_bit      = KEY[~bit_count];
  assign bit_error    = test_data ^ key_bit;
  assign key_done     = &bit_count;
  assign key_good     = key_done && !key_error && !bit_error && !locked;
  assign command_done = test_mode && (&bit_count[1:0]);
  assign exit_request = command[2];

  // Counter, key check and command shift register
  always_ff @(posedge test_clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_count <= 4'd0;
      command   <= 3'd0;
      key_error <= 1'b0;
      locked    <= 1'b0;
    end else begin
      bit_count <= {bit_count[3:2] + {1'b0, &bit_count[1:0]}, bit_count[1:0] + 2'd1}
                   & {{2{!test_mode}}, 2'b11};
      command   <= {command[1:0], test_data};
      key_error <= !test_mode && !key_done && (key_error || bit_error);
      locked    <= locked || (key_done && (key_error || bit_error));
    end
  end

  // Test mode and selects
  // Command bit 2 passes through command[1] and is ignored. Code 11 keeps the
  // present select, and the selects are all low outside test mode.
  always_ff @(posedge test_clk or negedge rst_n) begin
    if (!rst_n) begin
      test_mode <= 1'b0;
      sel_raw   <= 1'b0;
      sel_ptat  <= 1'b0;
      sel_ctat  <= 1'b0;
    end else if (key_good) begin
      test_mode <= 1'b1;
      sel_raw   <= 1'b1;
    end else if (command_done) begin
      if (exit_request) begin
        test_mode <= 1'b0;
        sel_raw   <= 1'b0;
        sel_ptat  <= 1'b0;
        sel_ctat  <= 1'b0;
      end else if (!(command[0] && test_data)) begin
        sel_raw   <= !command[0] && !test_data;
        sel_ptat  <= !command[0] &&  test_data;
        sel_ctat  <=  command[0] && !test_data;
      end
    end
  end

  // Outputs
  assign test_mode_n = !test_mode;
  assign settle      = fast_settle || test_mode;
  assign settle_n    = !settle;

endmodule
