`timescale 1ns / 1ps

// Logic of the routed block, built from INV_X1, BUF_X2, XOR2_X1, MAJ3_X1 and DFFR_X1.
// It computes the parity of a data byte and a 4-bit ripple-carry sum, shifts one data byte a
// clock into a CRC-8 register (polynomial 0x07, MSB first, no reflection, cleared to 0x00), and
// counts the clocks on which count_enable is high in a 4-bit counter. A low rn clears both
// registers at once. crc_next is the value that the CRC register takes at the next clock.
module olhv_block (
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

  wire [3:0] parity_pair;
  wire [1:0] parity_half;
  wire [7:0] mixed;
  wire       mixed_06, mixed_34, mixed_56, mixed_0367;
  wire [3:0] half_sum;
  wire [3:1] carry;
  wire       carry_last;
  wire [3:1] count_carry;
  wire [3:0] count_next;
  wire [2:0] count_same;

  // parity tree
  XOR2_X1 u_parity_0 (.A(data[0]), .B(data[1]), .Y(parity_pair[0]));
  XOR2_X1 u_parity_1 (.A(data[2]), .B(data[3]), .Y(parity_pair[1]));
  XOR2_X1 u_parity_2 (.A(data[4]), .B(data[5]), .Y(parity_pair[2]));
  XOR2_X1 u_parity_3 (.A(data[6]), .B(data[7]), .Y(parity_pair[3]));
  XOR2_X1 u_parity_4 (.A(parity_pair[0]), .B(parity_pair[1]), .Y(parity_half[0]));
  XOR2_X1 u_parity_5 (.A(parity_pair[2]), .B(parity_pair[3]), .Y(parity_half[1]));
  XOR2_X1 u_parity_6 (.A(parity_half[0]), .B(parity_half[1]), .Y(parity_odd));
  INV_X1  u_parity_even (.A(parity_odd), .Y(parity_even));

  // CRC input mix
  // With an 8-bit register and a whole byte, crc_next depends only on crc ^ data, so the
  // eight bits are mixed first and the polynomial network below works on mixed alone.
  XOR2_X1 u_crc_mix_0 (.A(crc[0]), .B(data[0]), .Y(mixed[0]));
  XOR2_X1 u_crc_mix_1 (.A(crc[1]), .B(data[1]), .Y(mixed[1]));
  XOR2_X1 u_crc_mix_2 (.A(crc[2]), .B(data[2]), .Y(mixed[2]));
  XOR2_X1 u_crc_mix_3 (.A(crc[3]), .B(data[3]), .Y(mixed[3]));
  XOR2_X1 u_crc_mix_4 (.A(crc[4]), .B(data[4]), .Y(mixed[4]));
  XOR2_X1 u_crc_mix_5 (.A(crc[5]), .B(data[5]), .Y(mixed[5]));
  XOR2_X1 u_crc_mix_6 (.A(crc[6]), .B(data[6]), .Y(mixed[6]));
  XOR2_X1 u_crc_mix_7 (.A(crc[7]), .B(data[7]), .Y(mixed[7]));

  // shared terms
  XOR2_X1 u_crc_06 (.A(mixed[0]), .B(mixed[6]), .Y(mixed_06));
  XOR2_X1 u_crc_34 (.A(mixed[3]), .B(mixed[4]), .Y(mixed_34));
  XOR2_X1 u_crc_56 (.A(mixed[5]), .B(mixed[6]), .Y(mixed_56));

  // crc_next
  // Bits 2 and 3 are built on other outputs (bit 3 = bit 2 ^ bit 0 ^ mixed[3]) to save cells,
  // which makes bit 3 the deepest output.
  XOR2_X1 u_crc_next_0 (.A(mixed_06), .B(mixed[7]), .Y(crc_next[0]));
  XOR2_X1 u_crc_next_1 (.A(mixed_06), .B(mixed[1]), .Y(crc_next[1]));
  XOR2_X1 u_crc_next_2 (.A(crc_next[1]), .B(mixed[2]), .Y(crc_next[2]));
  XOR2_X1 u_crc_0367 (.A(crc_next[0]), .B(mixed[3]), .Y(mixed_0367));
  XOR2_X1 u_crc_next_3 (.A(crc_next[2]), .B(mixed_0367), .Y(crc_next[3]));
  XOR2_X1 u_crc_next_4 (.A(mixed_34), .B(mixed[2]), .Y(crc_next[4]));
  XOR2_X1 u_crc_next_5 (.A(mixed_34), .B(mixed[5]), .Y(crc_next[5]));
  XOR2_X1 u_crc_next_6 (.A(mixed_56), .B(mixed[4]), .Y(crc_next[6]));
  XOR2_X1 u_crc_next_7 (.A(mixed_56), .B(mixed[7]), .Y(crc_next[7]));

  // ripple adder
  XOR2_X1 u_half_sum_0 (.A(a[0]), .B(b[0]), .Y(half_sum[0]));
  XOR2_X1 u_sum_0 (.A(half_sum[0]), .B(carry_in), .Y(sum[0]));
  MAJ3_X1 u_carry_0 (.A(a[0]), .B(b[0]), .C(carry_in), .Y(carry[1]));

  XOR2_X1 u_half_sum_1 (.A(a[1]), .B(b[1]), .Y(half_sum[1]));
  XOR2_X1 u_sum_1 (.A(half_sum[1]), .B(carry[1]), .Y(sum[1]));
  MAJ3_X1 u_carry_1 (.A(a[1]), .B(b[1]), .C(carry[1]), .Y(carry[2]));

  XOR2_X1 u_half_sum_2 (.A(a[2]), .B(b[2]), .Y(half_sum[2]));
  XOR2_X1 u_sum_2 (.A(half_sum[2]), .B(carry[2]), .Y(sum[2]));
  MAJ3_X1 u_carry_2 (.A(a[2]), .B(b[2]), .C(carry[2]), .Y(carry[3]));

  XOR2_X1 u_half_sum_3 (.A(a[3]), .B(b[3]), .Y(half_sum[3]));
  XOR2_X1 u_sum_3 (.A(half_sum[3]), .B(carry[3]), .Y(sum[3]));
  MAJ3_X1 u_carry_3 (.A(a[3]), .B(b[3]), .C(carry[3]), .Y(carry_last));
  BUF_X2  u_carry_out (.A(carry_last), .Y(carry_out));

  // CRC register
  DFFR_X1 u_crc_reg_0 (.D(crc_next[0]), .CLK(clk), .RN(rn), .Q(crc[0]));
  DFFR_X1 u_crc_reg_1 (.D(crc_next[1]), .CLK(clk), .RN(rn), .Q(crc[1]));
  DFFR_X1 u_crc_reg_2 (.D(crc_next[2]), .CLK(clk), .RN(rn), .Q(crc[2]));
  DFFR_X1 u_crc_reg_3 (.D(crc_next[3]), .CLK(clk), .RN(rn), .Q(crc[3]));
  DFFR_X1 u_crc_reg_4 (.D(crc_next[4]), .CLK(clk), .RN(rn), .Q(crc[4]));
  DFFR_X1 u_crc_reg_5 (.D(crc_next[5]), .CLK(clk), .RN(rn), .Q(crc[5]));
  DFFR_X1 u_crc_reg_6 (.D(crc_next[6]), .CLK(clk), .RN(rn), .Q(crc[6]));
  DFFR_X1 u_crc_reg_7 (.D(crc_next[7]), .CLK(clk), .RN(rn), .Q(crc[7]));

  // counter increment
  // The library has no AND gate and no tie cell yet. Each carry is count[i] & carry_i, which
  // MAJ3_X1 gives with the inverse of their XOR as its third input: where the two agree,
  // the majority is their common value; where they differ, the XOR is 1 and its inverse 0.
  // That XOR is the next count bit, so each carry costs one INV_X1 besides its MAJ3_X1.
  XOR2_X1 u_count_next_0 (.A(count[0]), .B(count_enable), .Y(count_next[0]));
  INV_X1  u_count_same_0 (.A(count_next[0]), .Y(count_same[0]));
  MAJ3_X1 u_count_carry_1 (.A(count[0]), .B(count_enable), .C(count_same[0]), .Y(count_carry[1]));
  XOR2_X1 u_count_next_1 (.A(count[1]), .B(count_carry[1]), .Y(count_next[1]));
  INV_X1  u_count_same_1 (.A(count_next[1]), .Y(count_same[1]));
  MAJ3_X1 u_count_carry_2 (.A(count[1]), .B(count_carry[1]), .C(count_same[1]), .Y(count_carry[2]));
  XOR2_X1 u_count_next_2 (.A(count[2]), .B(count_carry[2]), .Y(count_next[2]));
  INV_X1  u_count_same_2 (.A(count_next[2]), .Y(count_same[2]));
  MAJ3_X1 u_count_carry_3 (.A(count[2]), .B(count_carry[2]), .C(count_same[2]), .Y(count_carry[3]));
  XOR2_X1 u_count_next_3 (.A(count[3]), .B(count_carry[3]), .Y(count_next[3]));

  // counter register
  DFFR_X1 u_count_reg_0 (.D(count_next[0]), .CLK(clk), .RN(rn), .Q(count[0]));
  DFFR_X1 u_count_reg_1 (.D(count_next[1]), .CLK(clk), .RN(rn), .Q(count[1]));
  DFFR_X1 u_count_reg_2 (.D(count_next[2]), .CLK(clk), .RN(rn), .Q(count[2]));
  DFFR_X1 u_count_reg_3 (.D(count_next[3]), .CLK(clk), .RN(rn), .Q(count[3]));

endmodule
