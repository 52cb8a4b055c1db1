module outputs_case (
  input  logic        clk125,
  input  logic [7:0]  data_half,
  output logic [15:0] word,
  output logic [5:0]  code,   // Gray
  output logic        cal
);
endmodule
