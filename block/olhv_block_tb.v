`timescale 1ns / 1ps

// Drives olhv_block and its behavioural model side by side and compares all outputs. With the
// registers held clear, every data byte meets every adder input ({a, b, carry_in} is the vector
// index times an odd number, modulo 512). The clock then shifts in the bytes "123456789", whose
// CRC-8/SMBUS is 0xF4, and runs a fixed pseudo-random sequence with occasional clears.
// An X at the compare counts as a mismatch.
module olhv_block_tb;

  // The longest path runs from a counter bit through the carries: CLK to Q, then 4 XOR2_X1, 3 INV_X1
  // and 3 MAJ3_X1, at most 3.8 ns of specify delay. The ports reach an output through at most five
  // XOR2_X1 (1.8 ns). Every compare comes at least 9 ns after the last input or clock edge.
  localparam PERIOD = 20;
  localparam VECTORS = 65536;
  localparam ADDER_STEP = 173;
  localparam CYCLES = 4096;
  localparam SEED = 19;
  localparam [7:0] CHECK_VALUE = 8'hF4;
  localparam SHOWN = 8;

  reg        clk, rn, count_enable;
  reg  [7:0] data;
  reg  [3:0] a, b;
  reg        carry_in;

  wire       parity_odd, parity_even, carry_out;
  wire [7:0] crc, crc_next;
  wire [3:0] count, sum;
  wire       model_parity_odd, model_parity_even, model_carry_out;
  wire [7:0] model_crc, model_crc_next;
  wire [3:0] model_count, model_sum;

  olhv_block dut (
      .clk(clk), .rn(rn), .data(data), .count_enable(count_enable), .a(a), .b(b), .carry_in(carry_in),
      .parity_odd(parity_odd), .parity_even(parity_even), .crc(crc), .crc_next(crc_next),
      .count(count), .sum(sum), .carry_out(carry_out));

  olhv_block_model model (
      .clk(clk), .rn(rn), .data(data), .count_enable(count_enable), .a(a), .b(b), .carry_in(carry_in),
      .parity_odd(model_parity_odd), .parity_even(model_parity_even), .crc(model_crc),
      .crc_next(model_crc_next), .count(model_count), .sum(model_sum), .carry_out(model_carry_out));

  wire [26:0] got = {parity_odd, parity_even, crc, crc_next, count, sum, carry_out};
  wire [26:0] want = {model_parity_odd, model_parity_even, model_crc, model_crc_next, model_count,
                      model_sum, model_carry_out};

  integer index, cycle, seed, mismatches;
  reg [8*9-1:0] check_bytes;

  task compare(input [8*16-1:0] phase, input integer step);
    if ($isunknown(got) || $isunknown(want) || got !== want) begin
      mismatches = mismatches + 1;
      if (mismatches <= SHOWN)
        $display("mismatch in %0s %0d (rn %b data %h count_enable %b a %h b %h carry_in %b): block %h, model %h",
                 phase, step, rn, data, count_enable, a, b, carry_in, got, want);
    end
  endtask

  // Inputs change on the falling edge, and the compare comes 1 ns before the rising one.
  task clock_cycle(input [8*16-1:0] phase, input integer step);
    begin
      #(PERIOD / 2 - 1);
      compare(phase, step);
      #1 clk = 1;
      #(PERIOD / 2) clk = 0;
    end
  endtask

  initial begin
    mismatches = 0;
    seed = SEED;
    clk = 0;
    rn = 0;

    // combinational, registers clear
    for (index = 0; index < VECTORS; index = index + 1) begin
      data = index[7:0];
      count_enable = index[8];
      {a, b, carry_in} = (index * ADDER_STEP) % 512;
      #PERIOD;
      compare("vector", index);
    end

    // check value
    check_bytes = "123456789";
    count_enable = 1;
    rn = 1;
    for (index = 0; index < 9; index = index + 1) begin
      data = check_bytes[8 * (8 - index) +: 8];
      clock_cycle("check byte", index);
    end
    $display("check value %h", crc);
    if (crc !== CHECK_VALUE || model_crc !== CHECK_VALUE) begin
      mismatches = mismatches + 1;
      $display("check value: block %h, model %h, expected %h", crc, model_crc, CHECK_VALUE);
    end

    // seeded sequence
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      {data, a, b, carry_in} = $random(seed);
      count_enable = ($random(seed) & 3) != 0;
      rn = ($random(seed) & 63) != 0;
      clock_cycle("cycle", cycle);
    end

    if (mismatches == 0) begin
      $display("PASS %0d vectors %0d cycles", VECTORS, CYCLES);
      $finish(0);
    end
    $fatal(1, "FAIL %0d mismatches", mismatches);
  end

endmodule
