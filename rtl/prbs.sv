// PRBS7 generator and self-synchronising checker, 16 bits a word.
module prbs (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        check_enable,
  input  logic        clear,
  input  logic [15:0] word_data,
  output logic [15:0] generated,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  // Bit n is bit n-6 XOR bit n-7 (x^7 + x^6 + 1). Bit 0 of each history is the oldest.

  // GENERATOR
  logic [6:0]  generator_history;
  logic [22:0] generator_stream;

  always_comb begin
    generator_stream = {16'd0, generator_history};
    for (int n = 7; n < 23; n++)
      generator_stream[n] = generator_stream[n - 7] ^ generator_stream[n - 6];
  end

  assign generated = generator_stream[22:7];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) generator_history <= 7'h7F;
    else generator_history <= generator_stream[22:16];
  end

  // CHECKER
  logic [6:0]  received_history;
  logic [22:0] received_stream;
  logic [15:0] mismatch;
  logic [4:0]  error_count;
  logic        primed;

  assign received_stream = {word_data, received_history};

  always_comb begin
    error_count = '0;
    for (int n = 0; n < 16; n++) begin
      mismatch[n] = received_stream[n + 7] ^ received_stream[n + 1] ^ received_stream[n];
      error_count = error_count + {4'd0, mismatch[n]};
    end
  end

  // COUNTERS
  logic [32:0] errors_sum;
  logic [32:0] bits_sum;

  assign errors_sum = {1'b0, errors} + {28'd0, error_count};
  assign bits_sum   = {1'b0, bits} + 33'd16;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      received_history <= '0;
      primed           <= 1'b0;
      errors           <= '0;
      bits             <= '0;
    end else begin
      received_history <= word_data[15:9];
      primed           <= check_enable;
      if (clear) begin
        errors <= '0;
        bits   <= '0;
      end else if (check_enable && primed) begin
        errors <= errors_sum[32] ? 32'hFFFF_FFFF : errors_sum[31:0];
        bits   <= bits_sum[32] ? 32'hFFFF_FFFF : bits_sum[31:0];
      end
    end
  end

endmodule
