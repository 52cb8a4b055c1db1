// Bang-bang CDR filter: Alexander votes, proportional and integral paths, Gray code.
module cdr_filter (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [15:0] word_data,
  input  logic [14:0] word_edge,   // edge bit 15 votes with the next word
  input  logic        last_data,
  input  logic        last_edge,
  input  logic        enable,
  input  logic        calibrating,
  input  logic        freeze,
  input  logic        override_enable,
  input  logic [5:0]  override_code,
  input  logic [9:0]  kp,
  input  logic [9:0]  ki,
  output logic [5:0]  code_gray,
  output logic [5:0]  code_binary,
  output logic [15:0] integral_high,
  output logic        lock,
  output logic        settled,      // last window good and balanced: integral within KP/4 of the offset
  output logic        slip          // a word clock for each word of slip pairs past the threshold
);

  localparam logic [21:0] IntegralMax = 22'h1FFFFF;
  localparam logic [21:0] IntegralMin = 22'h200000;
  localparam logic [4:0]  SlipPairs   = 5'd2;

  // Every flop here is clocked on the falling edge, as the word register is. The gains
  // and controls come from the rising-edge register block and are copied to this edge
  // first, so that every path into the adders starts on the falling edge.

  // VOTES
  logic [16:0] data_bits;
  logic [15:0] edge_bits;
  logic [15:0] transition;
  logic [15:0] crossed;
  logic [15:0] early;
  logic [15:0] late;
  logic [4:0]  early_count;
  logic [4:0]  late_count;
  logic        vote_up;
  logic        vote_down;

  assign data_bits  = {word_data, last_data};
  assign edge_bits  = {word_edge, last_edge};
  assign transition = data_bits[15:0] ^ data_bits[16:1];
  assign crossed    = edge_bits ^ data_bits[15:0];   // data had crossed by the edge sample
  assign early      = transition & ~crossed;
  assign late       = transition & crossed;

  // Balanced adder trees, to keep the path from the word register short
  function automatic logic [4:0] count_ones(input logic [15:0] bits);
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    for (int i = 0; i < 8; i++) pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    for (int i = 0; i < 4; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
    return {1'b0, octets[0]} + {1'b0, octets[1]};
  endfunction

  assign early_count = count_ones(early);
  assign late_count  = count_ones(late);
  assign vote_up     = early_count > late_count;
  assign vote_down   = late_count > early_count;

  // SLIP PAIRS
  // Two equal data bits around an edge bit of the other value only arise with the data
  // samplers near a crossing, which every slip passes and a locked loop never reaches.
  logic [15:0] invalid;
  logic [4:0]  invalid_count;

  assign invalid       = ~transition & crossed;
  assign invalid_count = count_ones(invalid);

  // GAIN AND CONTROL COPIES
  logic [9:0] kp_held;
  logic [9:0] ki_held;
  logic [5:0] override_held;
  logic       enable_held;
  logic       freeze_held;
  logic       override_enable_held;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      kp_held              <= '0;
      ki_held              <= '0;
      override_held        <= '0;
      enable_held          <= 1'b0;
      freeze_held          <= 1'b0;
      override_enable_held <= 1'b0;
    end else begin
      kp_held              <= kp;
      ki_held              <= ki;
      override_held        <= override_code;
      enable_held          <= enable;
      freeze_held          <= freeze;
      override_enable_held <= override_enable;
    end
  end

  // CANDIDATE NEXT STATES
  // All three outcomes are formed from the state alone, and the vote only selects one.
  // The new integral register's upper 16 bits are the old ones plus the carry out of the
  // low 6 bits, so the phase sums need not wait for the 22-bit integral sum. That sum
  // only chooses the saturated phase when the integral register saturates.
  logic [15:0]        phase;
  logic [21:0]        integral;
  logic [15:0]        integral_upper;
  logic [4:0]         carry_up;     // 0 to 16
  logic [5:0]         carry_down;   // -16 to 0
  logic signed [22:0] integral_sum_up;
  logic signed [22:0] integral_sum_down;
  logic               saturate_up;
  logic               saturate_down;
  logic [21:0]        integral_up;
  logic [21:0]        integral_down;
  logic [15:0]        phase_up;
  logic [15:0]        phase_down;
  logic [15:0]        phase_level;

  assign integral_upper = integral[21:6];
  assign carry_up       = 5'(({5'd0, integral[5:0]} + {1'b0, ki_held}) >> 6);
  assign carry_down     = 6'(({6'd0, integral[5:0]} - {2'd0, ki_held}) >> 6);

  assign integral_sum_up   = {integral[21], integral} + {13'd0, ki_held};
  assign integral_sum_down = {integral[21], integral} - {13'd0, ki_held};
  assign saturate_up       = integral_sum_up[22] != integral_sum_up[21];
  assign saturate_down     = integral_sum_down[22] != integral_sum_down[21];
  assign integral_up       = saturate_up ? IntegralMax : integral_sum_up[21:0];
  assign integral_down     = saturate_down ? IntegralMin : integral_sum_down[21:0];

  assign phase_up = saturate_up
                  ? phase + {6'd0, kp_held} + IntegralMax[21:6]
                  : phase + {6'd0, kp_held} + integral_upper + {11'd0, carry_up};
  assign phase_down = saturate_down
                    ? phase - {6'd0, kp_held} + IntegralMin[21:6]
                    : phase - {6'd0, kp_held} + integral_upper + {{10{carry_down[5]}}, carry_down};
  assign phase_level = phase + integral_upper;

  // OVERRIDE WALK
  logic [5:0]  code_now;
  logic [9:0]  fraction;
  logic [5:0]  distance;
  logic [15:0] phase_walk;

  assign code_now   = phase[15:10];
  assign fraction   = phase[9:0];
  assign distance   = override_held - code_now;
  assign phase_walk = distance == 6'd0  ? phase
                    : distance <= 6'd32 ? {code_now + 6'd1, fraction}
                    :                     {code_now - 6'd1, fraction};

  // NEXT STATE
  logic        running;
  logic [15:0] phase_next;
  logic [21:0] integral_next;

  assign running = enable_held && !calibrating && !freeze_held && !override_enable_held;

  always_comb begin
    phase_next    = phase;
    integral_next = integral;
    if (override_enable_held) begin
      phase_next = phase_walk;
    end else if (freeze_held) begin
      phase_next = phase;
    end else if (!enable_held) begin
      integral_next = '0;
    end else if (!calibrating) begin
      if (vote_up) begin
        phase_next    = phase_up;
        integral_next = integral_up;
      end else if (vote_down) begin
        phase_next    = phase_down;
        integral_next = integral_down;
      end else begin
        phase_next = phase_level;
      end
    end
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase     <= '0;
      integral  <= '0;
      code_gray <= '0;
    end else begin
      phase     <= phase_next;
      integral  <= integral_next;
      code_gray <= phase_next[15:10] ^ {1'b0, phase_next[15:11]};
    end
  end

  assign code_binary   = code_now;
  assign integral_high = integral[21:6];

  // LOCK WINDOW
  logic [7:0]        window_count;
  logic signed [9:0] window_sum;
  logic [8:0]        window_active;
  logic [4:0]        window_invalid;   // slip pairs, held at SlipPairs
  logic signed [9:0] sum_next;
  logic [8:0]        active_next;
  logic [5:0]        invalid_next;
  logic              slip_now;
  logic              window_good;
  logic              window_balanced;
  logic              last_good;       // the window before was good

  always_comb begin
    sum_next    = window_sum;
    active_next = window_active;
    if (vote_up) begin
      sum_next    = window_sum + 10'sd1;
      active_next = window_active + 9'd1;
    end else if (vote_down) begin
      sum_next    = window_sum - 10'sd1;
      active_next = window_active + 9'd1;
    end
  end

  assign invalid_next = {1'b0, window_invalid} + {1'b0, invalid_count};
  assign slip_now     = invalid_count != 5'd0 && invalid_next >= {1'b0, SlipPairs};
  // The vote sum stays out of LOCK, because the votes are one-sided for a whole window
  // while the loop tracks slow jitter without error.
  assign window_good     = active_next >= 9'd128 && invalid_next < {1'b0, SlipPairs};
  // A tracking loop's mean vote is (offset - integral) / KP, so a sum within +-63 in 256
  // words puts the integral within a quarter of KP of the frequency offset, not on it.
  assign window_balanced = sum_next < 10'sd64 && sum_next > -10'sd64;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      window_count   <= '0;
      window_sum     <= '0;
      window_active  <= '0;
      window_invalid <= '0;
      last_good      <= 1'b0;
      lock           <= 1'b0;
      settled        <= 1'b0;
      slip           <= 1'b0;
    end else if (!running) begin
      window_count   <= '0;
      window_sum     <= '0;
      window_active  <= '0;
      window_invalid <= '0;
      last_good      <= 1'b0;
      lock           <= 1'b0;
      settled        <= 1'b0;
      slip           <= 1'b0;
    end else begin
      window_count <= window_count + 8'd1;
      slip         <= slip_now;
      if (window_count == 8'd255) begin
        lock           <= window_good && last_good;
        settled        <= window_good && window_balanced;
        last_good      <= window_good;
        window_sum     <= '0;
        window_active  <= '0;
        window_invalid <= '0;
      end else begin
        if (slip_now) lock <= 1'b0;
        window_sum     <= sum_next;
        window_active  <= active_next;
        window_invalid <= slip_now ? SlipPairs : invalid_next[4:0];
      end
    end
  end

endmodule
