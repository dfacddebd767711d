// ----------------------------------------------------------------------------
// vref_trimdec.sv  Trim code to thermometer lines
// ----------------------------------------------------------------------------

module vref_trimdec (
    input  logic [4:0]  trim,
    output logic [30:0] therm
);

  always_comb begin
    for (int k = 0; k < 31; k++) therm[k] = (trim > 5'(k));
  end

endmodule
