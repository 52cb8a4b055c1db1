// Reset testbench of rx_logic: unknown inputs during reset, then counts unknown outputs.
`timescale 1ns / 1ps
module reset_tb;

  localparam int ResetCycles = 8;
  localparam int RunCycles   = 2000;

  logic        clk125 = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data_half;
  logic [7:0]  edge_half;
  logic [5:0]  addr;
  logic [15:0] wdata;
  logic        write;
  logic        read;
  logic [15:0] rdata;
  logic [15:0] word;
  logic [5:0]  code;
  logic [5:0]  trim_d0;
  logic [5:0]  trim_d1;
  logic [5:0]  trim_e0;
  logic [5:0]  trim_e1;
  logic        cal;

  rx_logic dut (
    .clk125    (clk125),
    .rst_n     (rst_n),
    .data_half (data_half),
    .edge_half (edge_half),
    .addr      (addr),
    .wdata     (wdata),
    .write     (write),
    .read      (read),
    .rdata     (rdata),
    .word      (word),
    .code      (code),
    .trim_d0   (trim_d0),
    .trim_d1   (trim_d1),
    .trim_e0   (trim_e0),
    .trim_e1   (trim_e1),
    .cal       (cal)
  );

  always #4 clk125 = ~clk125;

  // OUTPUT BITS, ONE VECTOR
  localparam int OutputBits = 16 + 16 + 6 + 4 * 6 + 1;
  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] unknown_seen = '0;
  logic                  checking = 1'b0;
  int                    samples = 0;
  int                    unknown_count = 0;

  assign outputs = {rdata, word, code, trim_d0, trim_d1, trim_e0, trim_e1, cal};

  // Each half period is sampled 1 ns after its clock edge and again just before the next.
  always @(clk125) begin
    if (checking) begin
      #1 check();
      #2.9 check();
    end
  end

  task automatic check();
    for (int i = 0; i < OutputBits; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
    samples++;
  endtask

  // STIMULUS
  int unsigned seed = 32'd1;

  task automatic bus(input logic [5:0] address, input logic [15:0] value, input logic is_write);
    @(posedge clk125) #1;
    addr  = address;
    wdata = value;
    write = is_write;
    read  = !is_write;
    @(posedge clk125) #1;
    write = 1'b0;
    read  = 1'b0;
  endtask

  // Half-words change 1 ns after each clk125 edge, as the demultiplexers do mid-period.
  always @(clk125) begin
    if (rst_n) begin
      #2;
      data_half = 8'($urandom(seed));
      edge_half = 8'($urandom(seed));
    end
  end

  initial begin
    data_half = 'x;
    edge_half = 'x;
    addr      = 'x;
    wdata     = 'x;
    write     = 1'bx;
    read      = 1'bx;
    repeat (ResetCycles) @(posedge clk125);

    // Release between edges, with every input defined from then on
    #2;
    data_half = '0;
    edge_half = '0;
    addr      = '0;
    wdata     = '0;
    write     = 1'b0;
    read      = 1'b0;
    rst_n     = 1'b1;
    @(posedge clk125);
    checking = 1'b1;

    // Every register read, then the loop, checker, generator, an override and a calibration
    for (int address = 0; address < 64; address++) bus(6'(address), 16'h0000, 1'b0);
    bus(6'h00, 16'h0012, 1'b1);
    bus(6'h10, 16'h0000, 1'b0);
    bus(6'h13, 16'h0000, 1'b0);
    bus(6'h00, 16'h0052, 1'b1);
    bus(6'h04, 16'h0021, 1'b1);
    bus(6'h00, 16'h000A, 1'b1);
    repeat (40) @(posedge clk125);
    bus(6'h00, 16'h0013, 1'b1);
    repeat (RunCycles) @(posedge clk125);
    for (int address = 0; address < 64; address++) bus(6'(address), 16'h0000, 1'b0);

    checking = 1'b0;
    $display("samples = %0d", samples);
    for (int i = 0; i < OutputBits; i++) unknown_count += int'(unknown_seen[i]);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
