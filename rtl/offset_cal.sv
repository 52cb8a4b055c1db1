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
  localparam logic [8:0]  LastWord = 9'(SettleWords + CountWords - 1);
  localparam logic [10:0] Timeout  = 11'd2047;

  // Tallies of 1 decisions: the band after one block of 2048, and half of one and two blocks
  localparam logic [12:0] HighOne = 13'd1088;   // 17/32
  localparam logic [12:0] LowOne  = 13'd960;    // 15/32
  localparam logic [12:0] HalfOne = 13'd1024;
  localparam logic [12:0] HalfTwo = 13'd2048;

  // SHARED TIMER
  // Each sampler searches on its own, and the calibration ends when every search has.
  logic [10:0] run_words;
  logic [3:0]  searching;
  logic [3:0]  ending;
  logic        timeout_end;

  assign timeout_end = busy && run_words == Timeout;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      run_words <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      timed_out <= 1'b0;
    end else if (start) begin
      run_words <= '0;
      busy      <= 1'b1;
      done      <= 1'b0;
      timed_out <= 1'b0;
    end else if (busy) begin
      run_words <= run_words + 11'd1;
      if ((searching & ~ending) == 4'd0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
      if (timeout_end) timed_out <= 1'b1;
    end
  end

  // ONE SEARCH A SAMPLER
  // Sampler s gives bits s, s+2, ..., s+14 of its own data or edge word.
  for (genvar s = 0; s < 4; s++) begin : g_sampler
    logic [15:0] source;
    logic [3:0]  ones_in_word;
    logic [2:0]  bit_index;
    logic [8:0]  step_word;
    logic        extended;      // counting the step's second block
    logic [12:0] ones;
    logic [12:0] ones_next;
    logic        counting;
    logic        block_end;
    logic        clear_majority;
    logic        keep;
    logic        step_end;
    logic [5:0]  bit_mask;
    logic [5:0]  trim;
    logic [5:0]  trim_kept;
    logic        active;
    logic        fail;

    assign source = s < 2 ? word_data : word_edge;

    always_comb begin
      ones_in_word = '0;
      for (int i = 0; i < 8; i++) ones_in_word = ones_in_word + {3'd0, source[2 * i + s % 2]};
    end

    // A step ends on a tally outside 15/32 to 17/32 of its decisions. A tally inside
    // that band after the first block gets a second block on the same trim, and after the
    // second the step ends on the bare majority.
    assign counting       = active && !timeout_end && step_word >= 9'(SettleWords);
    assign block_end      = counting && step_word == LastWord;
    assign ones_next      = ones + {9'd0, ones_in_word};
    assign clear_majority = ones_next > HighOne || ones_next < LowOne;
    assign keep           = ones_next > (extended ? HalfTwo : HalfOne);
    assign step_end       = block_end && (clear_majority || extended);
    assign bit_mask       = 6'd1 << bit_index;

    // Keep the trial bit while more than half the decisions are 1, that is while the
    // threshold is still below zero.
    assign trim_kept = keep ? trim : trim & ~bit_mask;

    always_ff @(negedge clk or negedge reset_n) begin
      if (!reset_n) begin
        active    <= 1'b0;
        bit_index <= '0;
        step_word <= '0;
        extended  <= 1'b0;
        ones      <= '0;
        trim      <= 6'd32;
        fail      <= 1'b0;
      end else if (start) begin
        active    <= 1'b1;
        bit_index <= 3'd5;
        step_word <= '0;
        extended  <= 1'b0;
        ones      <= '0;
        trim      <= 6'd32;
        fail      <= 1'b0;
      end else if (active) begin
        if (timeout_end) begin
          active <= 1'b0;
          fail   <= 1'b1;
        end else if (step_end) begin
          step_word <= '0;
          extended  <= 1'b0;
          ones      <= '0;
          if (bit_index == 3'd0) begin
            active <= 1'b0;
            trim   <= trim_kept;
            fail   <= trim_kept == 6'd0 || trim_kept == 6'd63;
          end else begin
            bit_index <= bit_index - 3'd1;
            trim      <= trim_kept | {1'b0, bit_mask[5:1]};
          end
        end else if (block_end) begin
          step_word <= 9'(SettleWords);
          extended  <= 1'b1;
          ones      <= ones_next;
        end else begin
          step_word <= step_word + 9'd1;
          if (counting) ones <= ones_next;
        end
      end else if (!busy && trim_write[s]) begin
        trim <= trim_value;
      end
    end

    assign searching[s]      = active;
    assign ending[s]         = active && (timeout_end || (step_end && bit_index == 3'd0));
    assign failed[s]         = fail;
    assign trims[6 * s +: 6] = trim;
  end

endmodule
