// Register block of the receive logic on a bus synchronous to clk125.
module regs (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  input  logic        read,
  output logic [15:0] rdata,

  output logic        cal_start,
  output logic        cdr_enable,
  output logic        freeze,
  output logic        override_enable,
  output logic        check_enable,
  output logic        count_clear,
  output logic        generator_enable,
  output logic [9:0]  kp,
  output logic [9:0]  ki,
  output logic [5:0]  override_code,
  output logic [3:0]  trim_write,
  output logic [5:0]  trim_value,

  input  logic        cal_done,
  input  logic        cal_busy,
  input  logic        cal_timed_out,
  input  logic [3:0]  cal_failed,
  input  logic        lock,
  input  logic        settled,
  input  logic        slip,
  input  logic        quiet,
  input  logic [5:0]  code_binary,
  input  logic [15:0] integral_high,
  input  logic [23:0] trims,
  input  logic [31:0] errors,
  input  logic [31:0] bits
);

  localparam logic [5:0] AddrControl   = 6'h00;
  localparam logic [5:0] AddrStatus    = 6'h01;
  localparam logic [5:0] AddrKp        = 6'h02;
  localparam logic [5:0] AddrKi        = 6'h03;
  localparam logic [5:0] AddrOverride  = 6'h04;
  localparam logic [5:0] AddrCode      = 6'h05;
  localparam logic [5:0] AddrIntegral  = 6'h06;
  localparam logic [5:0] AddrTrimD0    = 6'h08;
  localparam logic [5:0] AddrTrimD1    = 6'h09;
  localparam logic [5:0] AddrTrimE0    = 6'h0A;
  localparam logic [5:0] AddrTrimE1    = 6'h0B;
  localparam logic [5:0] AddrErrorLow  = 6'h10;
  localparam logic [5:0] AddrErrorHigh = 6'h11;
  localparam logic [5:0] AddrBitsLow   = 6'h12;
  localparam logic [5:0] AddrBitsHigh  = 6'h13;

  // WRITE STROBES
  // Registered, so that the falling-edge logic takes each for exactly one word clock.
  logic unused_wdata;   // bits 15:10 are written to no register

  assign unused_wdata = &{1'b0, wdata[15:10]};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cal_start   <= 1'b0;
      count_clear <= 1'b0;
      trim_write  <= '0;
      trim_value  <= '0;
    end else begin
      cal_start   <= write && addr == AddrControl && wdata[0];
      count_clear <= write && addr == AddrControl && wdata[5];
      trim_write  <= '0;
      if (write) begin
        case (addr)
          AddrTrimD0: trim_write <= 4'b0001;
          AddrTrimD1: trim_write <= 4'b0010;
          AddrTrimE0: trim_write <= 4'b0100;
          AddrTrimE1: trim_write <= 4'b1000;
          default:    trim_write <= '0;
        endcase
        trim_value <= wdata[5:0];
      end
    end
  end

  // CONTROL AND GAINS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cdr_enable       <= 1'b0;
      freeze           <= 1'b0;
      override_enable  <= 1'b0;
      check_enable     <= 1'b0;
      generator_enable <= 1'b0;
      kp               <= 10'd410;
      ki               <= 10'd16;
      override_code    <= '0;
    end else if (write) begin
      case (addr)
        AddrControl: begin
          cdr_enable       <= wdata[1];
          freeze           <= wdata[2];
          override_enable  <= wdata[3];
          check_enable     <= wdata[4];
          generator_enable <= wdata[6];
        end
        AddrKp:       kp <= wdata[9:0];
        AddrKi:       ki <= wdata[9:0];
        AddrOverride: override_code <= wdata[5:0];
        default:      ;
      endcase
    end
  end

  // STICKY STATUS
  // Set by a word-clock pulse from the falling-edge logic, cleared by a read of STATUS.
  // A pulse on the read's own edge stays for the next read.
  logic status_read;
  logic loss_of_lock;
  logic no_transitions;

  assign status_read = read && addr == AddrStatus;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      loss_of_lock   <= 1'b0;
      no_transitions <= 1'b0;
    end else begin
      loss_of_lock   <= slip || (loss_of_lock && !status_read);
      no_transitions <= quiet || (no_transitions && !status_read);
    end
  end

  // READ
  logic [15:0] errors_high_snapshot;
  logic [31:0] bits_snapshot;
  logic [15:0] read_value;
  logic [5:0]  trim_d0;
  logic [5:0]  trim_d1;
  logic [5:0]  trim_e0;
  logic [5:0]  trim_e1;
  logic [15:0] errors_low;
  logic [15:0] bits_low_snapshot;
  logic [15:0] bits_high_snapshot;

  assign trim_d0            = trims[5:0];
  assign trim_d1            = trims[11:6];
  assign trim_e0            = trims[17:12];
  assign trim_e1            = trims[23:18];
  assign errors_low         = errors[15:0];
  assign bits_low_snapshot  = bits_snapshot[15:0];
  assign bits_high_snapshot = bits_snapshot[31:16];

  always_comb begin
    case (addr)
      AddrControl:   read_value = {9'd0, generator_enable, 1'b0, check_enable, override_enable,
                                   freeze, cdr_enable, 1'b0};
      AddrStatus:    read_value = {5'd0, settled, no_transitions, loss_of_lock, lock, cal_timed_out,
                                   cal_failed, cal_busy, cal_done};
      AddrKp:        read_value = {6'd0, kp};
      AddrKi:        read_value = {6'd0, ki};
      AddrOverride:  read_value = {10'd0, override_code};
      AddrCode:      read_value = {10'd0, code_binary};
      AddrIntegral:  read_value = integral_high;
      AddrTrimD0:    read_value = {10'd0, trim_d0};
      AddrTrimD1:    read_value = {10'd0, trim_d1};
      AddrTrimE0:    read_value = {10'd0, trim_e0};
      AddrTrimE1:    read_value = {10'd0, trim_e1};
      AddrErrorLow:  read_value = errors_low;
      AddrErrorHigh: read_value = errors_high_snapshot;
      AddrBitsLow:   read_value = bits_low_snapshot;
      AddrBitsHigh:  read_value = bits_high_snapshot;
      default:       read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rdata                <= '0;
      errors_high_snapshot <= '0;
      bits_snapshot        <= '0;
    end else if (read) begin
      rdata <= read_value;
      if (addr == AddrErrorLow) begin
        errors_high_snapshot <= errors[31:16];
        bits_snapshot        <= bits;
      end
    end
  end

endmodule
