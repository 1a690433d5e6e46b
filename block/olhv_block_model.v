`timescale 1ns / 1ps

// Behavioural model of olhv_block, the reference for its testbench. The CRC shifts the byte in
// one bit at a time, MSB first, the sum is a plain addition and the counter a plain increment.
module olhv_block_model (
    input        clk,
    input        rn,
    input  [7:0] data,
    input        count_enable,
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output       parity_odd,
    output       parity_even,
    output [7:0] crc,
    output [7:0] crc_next,
    output [3:0] count,
    output [3:0] sum,
    output       carry_out
);

  localparam [7:0] POLYNOMIAL = 8'h07;

  function automatic [7:0] crc_update(input [7:0] start, input [7:0] value);
    integer bit_index;
    reg [7:0] register;
    reg feedback;
    begin
      register = start;
      for (bit_index = 7; bit_index >= 0; bit_index = bit_index - 1) begin
        feedback = register[7] ^ value[bit_index];
        register = {register[6:0], 1'b0} ^ (feedback ? POLYNOMIAL : 8'h00);
      end
      crc_update = register;
    end
  endfunction

  reg [7:0] crc_state;
  reg [3:0] count_state;

  assign parity_odd = ^data;
  assign parity_even = ~parity_odd;
  assign crc = crc_state;
  assign crc_next = crc_update(crc_state, data);
  assign count = count_state;
  assign {carry_out, sum} = a + b + carry_in;

  // registers
  always @(posedge clk or negedge rn)
    if (!rn) begin
      crc_state <= 8'h00;
      count_state <= 4'd0;
    end else begin
      crc_state <= crc_update(crc_state, data);
      if (count_enable)
        count_state <= count_state + 4'd1;
    end

endmodule
