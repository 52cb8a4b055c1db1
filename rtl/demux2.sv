// Last 2:1 of the demultiplexer and the word register.
module demux2 (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [7:0]  data_half,
  input  logic [7:0]  edge_half,
  output logic [15:0] word_data,
  output logic [15:0] word_edge,
  output logic        last_data,   // previous word's data bit 15
  output logic        last_edge    // previous word's edge bit 15
);

  // The word register loads on the falling edge so that the CDR filter, which answers a
  // word on the next falling edge, hands its code to the interpolators half a period
  // before they load it on the rising edge.

  logic [7:0] older_data;
  logic [7:0] older_edge;

  // OLDER HALF-WORD, RISING EDGE
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      older_data <= '0;
      older_edge <= '0;
    end else begin
      older_data <= data_half;
      older_edge <= edge_half;
    end
  end

  // NEWER HALF-WORD AND WORD REGISTER, FALLING EDGE
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word_data <= '0;
      word_edge <= '0;
      last_data <= 1'b0;
      last_edge <= 1'b0;
    end else begin
      word_data <= {data_half, older_data};
      word_edge <= {edge_half, older_edge};
      last_data <= word_data[15];
      last_edge <= word_edge[15];
    end
  end

endmodule
