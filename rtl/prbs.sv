// PRBS7 generator and self-synchronising checker, 16 bits a word.
module prbs (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        check_enable,
  input  logic        clear,
  input  logic        calibrating,
  input  logic [15:0] word_data,
  output logic [15:0] generated,
  output logic [31:0] errors,
  output logic [31:0] bits,
  output logic        quiet          // a word clock after a window of few data transitions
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

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) generator_history <= 7'h7F;
    else generator_history <= generator_stream[22:16];
  end

  // CHECKER
  // Each word's mismatch count is registered before it is added, to keep the counter's
  // carry chain apart from the count.
  logic [6:0]  received_history;
  logic [22:0] received_stream;
  logic [15:0] mismatch;
  logic        primed;
  logic        counting;
  logic [4:0]  word_errors;

  assign received_stream = {word_data, received_history};

  always_comb begin
    for (int n = 0; n < 16; n++)
      mismatch[n] = received_stream[n + 7] ^ received_stream[n + 1] ^ received_stream[n];
  end

  function automatic logic [4:0] count_ones(input logic [15:0] vector);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    for (int i = 0; i < 8; i++) pairs[i] = {1'b0, vector[2 * i]} + {1'b0, vector[2 * i + 1]};
    for (int i = 0; i < 4; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  // COUNTERS
  logic [32:0] errors_sum;
  logic [32:0] bits_sum;

  assign errors_sum = {1'b0, errors} + {28'd0, word_errors};
  assign bits_sum   = {1'b0, bits} + 33'd16;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      received_history <= '0;
      primed           <= 1'b0;
      counting         <= 1'b0;
      word_errors      <= '0;
      errors           <= '0;
      bits             <= '0;
    end else begin
      received_history <= word_data[15:9];
      primed           <= check_enable;
      counting         <= check_enable && primed && !clear;
      word_errors      <= count_ones(mismatch);
      if (clear) begin
        errors <= '0;
        bits   <= '0;
      end else if (counting) begin
        errors <= errors_sum[32] ? 32'hFFFF_FFFF : errors_sum[31:0];
        bits   <= bits_sum[32] ? 32'hFFFF_FFFF : bits_sum[31:0];
      end
    end
  end

  // TRANSITION WATCH
  // A silent far end can hold both data samplers on one value, and the checker predicts
  // a constant stream without error. A window of 256 words with fewer than 16 that carry
  // a data transition is reported instead. Calibration cuts the input off, so it restarts
  // the window.
  localparam logic [4:0] FewWords = 5'd16;

  logic [7:0] watch_word;
  logic [4:0] moving_words;   // held at FewWords
  logic       moving;

  assign moving = (word_data ^ {word_data[14:0], received_history[6]}) != 16'd0;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      watch_word   <= '0;
      moving_words <= '0;
      quiet        <= 1'b0;
    end else if (calibrating) begin
      watch_word   <= '0;
      moving_words <= '0;
      quiet        <= 1'b0;
    end else begin
      watch_word <= watch_word + 8'd1;
      quiet      <= 1'b0;
      if (watch_word == 8'd255) begin
        quiet        <= moving_words + {4'd0, moving} < FewWords;
        moving_words <= '0;
      end else if (moving && moving_words != FewWords) begin
        moving_words <= moving_words + 5'd1;
      end
    end
  end

endmodule
