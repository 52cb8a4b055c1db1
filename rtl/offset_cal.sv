// Offset calibration of the four samplers by successive approximation of their trims.
module offset_cal (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic [15:0] word_data,
  input  logic [15:0] word_edge,
  input  logic [3:0]  trim_write,  // d0, d1, e0, e1
  input  logic [5:0]  trim_value,
  output logic [23:0] trims,       // d0 in bits 5:0, then d1, e0, e1
  output logic        busy,
  output logic        done,
  output logic        timed_out,
  output logic [3:0]  failed
);

  localparam int SettleWords = 4;
  localparam int CountWords  = 256;
  localparam logic [8:0]  LastWord  = 9'(SettleWords + CountWords - 1);
  localparam logic [11:0] HalfCount = 12'(CountWords * 8 / 2);
  localparam logic [10:0] Timeout   = 11'd2047;

  // SEQUENCER
  logic [2:0]  bit_index;
  logic [8:0]  step_word;
  logic [10:0] run_words;
  logic        counting;
  logic        step_end;
  logic        search_end;
  logic        timeout_end;
  logic [5:0]  bit_mask;
  logic [5:0]  next_mask;

  assign timeout_end = busy && run_words == Timeout;
  assign counting    = busy && !timeout_end && step_word >= 9'(SettleWords);
  assign step_end    = counting && step_word == LastWord;
  assign search_end  = step_end && bit_index == 3'd0;
  assign bit_mask    = 6'd1 << bit_index;
  assign next_mask   = {1'b0, bit_mask[5:1]};

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      bit_index <= '0;
      step_word <= '0;
      run_words <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      timed_out <= 1'b0;
    end else if (start) begin
      bit_index <= 3'd5;
      step_word <= '0;
      run_words <= '0;
      busy      <= 1'b1;
      done      <= 1'b0;
      timed_out <= 1'b0;
    end else if (busy) begin
      run_words <= run_words + 11'd1;

      // A fault-free run ends after 1560 words, so the time-out only ends a stalled one.
      if (timeout_end) begin
        busy      <= 1'b0;
        done      <= 1'b1;
        timed_out <= 1'b1;
      end else if (search_end) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else if (step_end) begin
        step_word <= '0;
        bit_index <= bit_index - 3'd1;
      end else begin
        step_word <= step_word + 9'd1;
      end
    end
  end

  // ONE SEARCH A SAMPLER
  // Sampler s gives bits s, s+2, ..., s+14 of its own data or edge word.
  for (genvar s = 0; s < 4; s++) begin : g_sampler
    logic [15:0] source;
    logic [3:0]  ones_in_word;
    logic [11:0] ones;
    logic [11:0] ones_next;
    logic [5:0]  trim;
    logic [5:0]  trim_kept;

    assign source = s < 2 ? word_data : word_edge;

    always_comb begin
      ones_in_word = '0;
      for (int i = 0; i < 8; i++) ones_in_word = ones_in_word + {3'd0, source[2 * i + s % 2]};
    end

    // Keep the trial bit while more than half the decisions are 1, that is while the
    // threshold is still below zero.
    assign ones_next = ones + {8'd0, ones_in_word};
    assign trim_kept = ones_next > HalfCount ? trim : trim & ~bit_mask;

    always_ff @(negedge clk or negedge reset_n) begin
      if (!reset_n) begin
        ones      <= '0;
        trim      <= 6'd32;
        failed[s] <= 1'b0;
      end else if (start) begin
        ones      <= '0;
        trim      <= 6'd32;
        failed[s] <= 1'b0;
      end else if (timeout_end) begin
        failed[s] <= 1'b1;
      end else if (search_end) begin
        ones      <= '0;
        trim      <= trim_kept;
        failed[s] <= trim_kept == 6'd0 || trim_kept == 6'd63;
      end else if (step_end) begin
        ones <= '0;
        trim <= trim_kept | next_mask;
      end else if (counting) begin
        ones <= ones_next;
      end else if (!busy && trim_write[s]) begin
        trim <= trim_value;
      end
    end

    assign trims[6 * s +: 6] = trim;
  end

endmodule
