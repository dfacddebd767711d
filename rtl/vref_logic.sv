// ----------------------------------------------------------------------------
// vref_logic.sv  Test logic and trim decoder of suwa-vref
// ----------------------------------------------------------------------------

module vref_logic (
    input  logic        rst_n,
    input  logic        test_clk,
    input  logic        test_data,
    input  logic        fast_settle,
    input  logic [4:0]  trim,
    output logic        test_mode,
    output logic        test_mode_n,
    output logic        sel_raw,
    output logic        sel_ptat,
    output logic        sel_ctat,
    output logic        settle,
    output logic        settle_n,
    output logic [30:0] therm
);

  vref_testctl testctl (
      .rst_n      (rst_n),
      .test_clk   (test_clk),
      .test_data  (test_data),
      .fast_settle(fast_settle),
      .test_mode  (test_mode),
      .test_mode_n(test_mode_n),
      .sel_raw    (sel_raw),
      .sel_ptat   (sel_ptat),
      .sel_ctat   (sel_ctat),
      .settle     (settle),
      .settle_n   (settle_n)
  );

  vref_trimdec trimdec (
      .trim (trim),
      .therm(therm)
  );

endmodule
