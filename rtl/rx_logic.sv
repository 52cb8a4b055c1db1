// Receive logic of the Garvo slice, clocked by the word clock clk125.
module rx_logic (
  input  logic        clk125,
  input  logic        rst_n,
  input  logic [7:0]  data_half,
  input  logic [7:0]  edge_half,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  input  logic        read,
  output logic [15:0] rdata,
  output logic [15:0] word,
  output logic [5:0]  code,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_e0,
  output logic [5:0]  trim_e1,
  output logic        cal
);

  // RESET SYNCHRONISER
  logic [1:0] reset_chain;
  logic       reset_n;

  // Released on the falling edge, where most of the flops are clocked
  always_ff @(negedge clk125 or negedge rst_n) begin
    if (!rst_n) reset_chain <= 2'b00;
    else reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_n = reset_chain[1];

  // 2:1 AND WORD REGISTER
  logic [15:0] word_data;
  logic [15:0] word_edge;
  logic        last_data;
  logic        last_edge;

  demux2 u_demux2 (
    .clk       (clk125),
    .reset_n   (reset_n),
    .data_half (data_half),
    .edge_half (edge_half),
    .word_data (word_data),
    .word_edge (word_edge),
    .last_data (last_data),
    .last_edge (last_edge)
  );

  // REGISTERS
  logic        cal_start;
  logic        cdr_enable;
  logic        freeze;
  logic        override_enable;
  logic        check_enable;
  logic        count_clear;
  logic        generator_enable;
  logic [9:0]  kp;
  logic [9:0]  ki;
  logic [5:0]  override_code;
  logic [3:0]  trim_write;
  logic [5:0]  trim_value;
  logic        cal_done;
  logic        cal_busy;
  logic        cal_timed_out;
  logic [3:0]  cal_failed;
  logic        lock;
  logic        settled;
  logic        slip;
  logic        quiet;
  logic [5:0]  code_binary;
  logic [15:0] integral_high;
  logic [23:0] trims;
  logic [31:0] errors;
  logic [31:0] bits;

  regs u_regs (
    .clk              (clk125),
    .reset_n          (reset_n),
    .addr             (addr),
    .wdata            (wdata),
    .write            (write),
    .read             (read),
    .rdata            (rdata),
    .cal_start        (cal_start),
    .cdr_enable       (cdr_enable),
    .freeze           (freeze),
    .override_enable  (override_enable),
    .check_enable     (check_enable),
    .count_clear      (count_clear),
    .generator_enable (generator_enable),
    .kp               (kp),
    .ki               (ki),
    .override_code    (override_code),
    .trim_write       (trim_write),
    .trim_value       (trim_value),
    .cal_done         (cal_done),
    .cal_busy         (cal_busy),
    .cal_timed_out    (cal_timed_out),
    .cal_failed       (cal_failed),
    .lock             (lock),
    .settled          (settled),
    .slip             (slip),
    .quiet            (quiet),
    .code_binary      (code_binary),
    .integral_high    (integral_high),
    .trims            (trims),
    .errors           (errors),
    .bits             (bits)
  );

  // CDR FILTER
  cdr_filter u_cdr_filter (
    .clk             (clk125),
    .reset_n         (reset_n),
    .word_data       (word_data),
    .word_edge       (word_edge[14:0]),
    .last_data       (last_data),
    .last_edge       (last_edge),
    .enable          (cdr_enable),
    .calibrating     (cal_busy),
    .freeze          (freeze),
    .override_enable (override_enable),
    .override_code   (override_code),
    .kp              (kp),
    .ki              (ki),
    .code_gray       (code),
    .code_binary     (code_binary),
    .integral_high   (integral_high),
    .lock            (lock),
    .settled         (settled),
    .slip            (slip)
  );

  // OFFSET CALIBRATION
  offset_cal u_offset_cal (
    .clk        (clk125),
    .reset_n    (reset_n),
    .start      (cal_start),
    .word_data  (word_data),
    .word_edge  (word_edge),
    .trim_write (trim_write),
    .trim_value (trim_value),
    .trims      (trims),
    .busy       (cal_busy),
    .done       (cal_done),
    .timed_out  (cal_timed_out),
    .failed     (cal_failed)
  );

  assign cal     = cal_busy;
  assign trim_d0 = trims[5:0];
  assign trim_d1 = trims[11:6];
  assign trim_e0 = trims[17:12];
  assign trim_e1 = trims[23:18];

  // PRBS7
  logic [15:0] generated;

  prbs u_prbs (
    .clk          (clk125),
    .reset_n      (reset_n),
    .check_enable (check_enable),
    .clear        (count_clear),
    .calibrating  (cal_busy),
    .word_data    (word_data),
    .generated    (generated),
    .errors       (errors),
    .bits         (bits),
    .quiet        (quiet)
  );

  // OUTPUT REGISTER
  // Loaded on the rising edge, half a word clock after the word register, so that the
  // pins leave a flop with a whole period ahead of the integrator's register.
  always_ff @(posedge clk125 or negedge reset_n) begin
    if (!reset_n) word <= '0;
    else word <= generator_enable ? generated : word_data;
  end

endmodule
