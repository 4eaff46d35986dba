// ============================================================================
// correction.sv   overlap correction of the two-step code
// ============================================================================

// The timescale lets the same source run inside the d_cosim link
`timescale 1ns / 1ps

module correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] t,
    input  logic [30:0] f,
    output logic [7:0]  code
);

  // --------------------------------------------------------------------------
  // Ones counts
  // --------------------------------------------------------------------------
  function automatic logic [3:0] count_coarse(input logic [14:0] word);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 15; i++) total = total + 4'(word[i]);
    return total;
  endfunction

  function automatic logic [4:0] count_fine(input logic [30:0] word);
    logic [4:0] total;
    total = '0;
    for (int j = 0; j < 31; j++) total = total + 5'(word[j]);
    return total;
  endfunction

  // --------------------------------------------------------------------------
  // Coarse register, falling edge
  // --------------------------------------------------------------------------
  logic [14:0] coarse;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) coarse <= '0;
    else        coarse <= t;
  end

  // --------------------------------------------------------------------------
  // Overlap addition and clipping
  // --------------------------------------------------------------------------
  // The fine latches feed the sum directly, with no register of their own,
  // so the coarse and fine halves of one sample always meet here.
  logic [8:0] sum;
  logic [7:0] clipped;

  assign sum = {count_coarse(coarse), 4'b0000} + 9'(count_fine(f));

  always_comb begin
    if (sum < 9'd8)        clipped = 8'd0;
    else if (sum > 9'd263) clipped = 8'd255;
    else                   clipped = 8'(sum - 9'd8);
  end

  // --------------------------------------------------------------------------
  // Code register, rising edge
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= clipped;
  end

endmodule
