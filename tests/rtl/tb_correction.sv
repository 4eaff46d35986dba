// ============================================================================
// tb_correction.sv   self-checking testbench of the correction logic
// ============================================================================

`timescale 1ns / 1ps

module tb_correction;

  localparam real PERIOD = 200.0;

  // Latch timing of the converter, from the rising clock edge
  localparam real COARSE_VALID = 5.0;
  localparam real FINE_VALID   = 107.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] t = 'x;
  logic [30:0] f = 'x;
  logic [7:0]  code;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int seed = 20261;

  correction dut (.clk(clk), .rst_n(rst_n), .t(t), .f(f), .code(code));

  always #(PERIOD / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  function automatic int ones(input logic [30:0] word);
    int total = 0;
    for (int k = 0; k < 31; k++) total += (word[k] === 1'b1);
    return total;
  endfunction

  function automatic int expected_code(input logic [14:0] coarse_word, input logic [30:0] fine_word);
    int value = 16 * ones({16'b0, coarse_word}) + ones(fine_word) - 8;
    if (value < 0)   value = 0;
    if (value > 255) value = 255;
    return value;
  endfunction

  function automatic logic [30:0] thermometer(input int count);
    logic [30:0] word = '0;
    for (int k = 0; k < count; k++) word[k] = 1'b1;
    return word;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic check(input int want, input string what);
    if ($isunknown(code)) begin
      unknown_outputs++;
      failed++;
      $display("FAIL %s: code is %b, expected %0d", what, code, want);
    end else if (code !== 8'(want)) begin
      failed++;
      $display("FAIL %s: code %0d, expected %0d", what, code, want);
    end else begin
      passed++;
    end
  endtask

  // One sample: t settles after the coarse strobe, f after the fine strobe,
  // and the code must hold the previous sample until the next rising edge.
  int previous_code;

  task automatic convert(input logic [14:0] coarse_word, input logic [30:0] fine_word,
                         input string what);
    @(posedge clk);
    #(COARSE_VALID) t = coarse_word;
    #(FINE_VALID - COARSE_VALID) f = fine_word;
    #(PERIOD - FINE_VALID - 1.0) check(previous_code, {what, " (held)"});
    previous_code = expected_code(coarse_word, fine_word);
    #2.0 check(previous_code, what);
  endtask

  // Ideal two-step quantizer with a coarse threshold error, in LSB units of
  // the input (code axis 0..256); the overlap must absorb errors below 8 LSB.
  task automatic quantize(input real level, input real coarse_error,
                          output logic [14:0] coarse_word, output logic [30:0] fine_word);
    int d1 = 0;
    int d2 = 0;
    for (int i = 1; i <= 15; i++) if (level > 16.0 * i + coarse_error) d1++;
    for (int j = 1; j <= 31; j++) if (level - 16.0 * d1 + 8.0 > j) d2++;
    coarse_word = 15'(thermometer(d1));
    fine_word   = thermometer(d2);
  endtask

  task automatic convert_level(input real level, input real coarse_error, input string what);
    logic [14:0] coarse_word;
    logic [30:0] fine_word;
    int ideal;
    quantize(level, coarse_error, coarse_word, fine_word);
    ideal = $floor(level);
    if (ideal > 255) ideal = 255;
    if (ideal < 0)   ideal = 0;
    if (expected_code(coarse_word, fine_word) != ideal) begin
      failed++;
      $display("FAIL %s: quantizer gives %0d, ideal %0d", what, expected_code(coarse_word, fine_word), ideal);
    end
    convert(coarse_word, fine_word, what);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    logic [14:0] coarse_word;
    logic [30:0] fine_word;
    string name;

    // Reset with unknown inputs and a running clock
    repeat (3) @(negedge clk);
    check(0, "in reset");
    @(posedge clk);
    #1.0 check(0, "in reset after rising edge");

    // Latches power up at defined but arbitrary levels
    t = 15'b000_0000_0011_0101;
    f = 31'(32'h0F0F_00FF);
    rst_n = 1'b1;
    check(0, "reset released");
    previous_code = expected_code(t, f);

    // Directed thermometers
    for (int d1 = 0; d1 <= 15; d1++)
      for (int d2 = 0; d2 <= 31; d2 += 3)
        convert(15'(thermometer(d1)), thermometer(d2), $sformatf("directed d1=%0d d2=%0d", d1, d2));

    // Clipping ends
    convert('0, thermometer(0), "clip low, d2=0");
    convert('0, thermometer(7), "clip low, d2=7");
    convert('0, thermometer(8), "zero without clipping");
    convert('1, thermometer(23), "full scale without clipping");
    convert('1, thermometer(24), "clip high, d2=24");
    convert('1, thermometer(31), "clip high, d2=31");

    // Bubbles
    convert(15'b000_0000_0101_1111, thermometer(12), "coarse bubble below");
    convert(15'b000_0010_0011_1111, thermometer(12), "coarse bubble above");
    convert(15'(thermometer(9)), 31'b000_0000_0000_0101_1011_1111_1111_1111, "fine bubbles");
    convert(15'b100_0000_0000_0000, 31'b100_0000_0000_0000_0000_0000_0000_0000, "top bits only");

    // Consecutive samples across coarse boundaries, the sum alternating
    // between both sides so a stale half of either register shows
    for (int boundary = 1; boundary <= 15; boundary++) begin
      name = $sformatf("boundary %0d", boundary);
      convert_level(16.0 * boundary - 0.5, 0.0, {name, " below"});
      convert_level(16.0 * boundary + 0.5, 0.0, {name, " above"});
      convert_level(16.0 * boundary - 1.5, 6.0, {name, " below, coarse high"});
      convert_level(16.0 * boundary + 1.5, -6.0, {name, " above, coarse low"});
      convert_level(16.0 * boundary + 6.5, 7.5, {name, " above, coarse late"});
      convert_level(16.0 * boundary - 6.5, -7.5, {name, " below, coarse early"});
    end

    // Full ramp with coarse errors of both signs
    for (int k = 0; k < 128; k++)
      convert_level(2.0 * k + 0.5, (k % 3 - 1) * 7.0, $sformatf("ramp %0d", k));

    // Random thermometers and random words
    void'($urandom(seed));
    for (int k = 0; k < 300; k++) begin
      coarse_word = 15'(thermometer($urandom % 16));
      fine_word   = thermometer($urandom % 32);
      convert(coarse_word, fine_word, $sformatf("random thermometer %0d", k));
    end
    for (int k = 0; k < 300; k++) begin
      coarse_word = 15'($urandom);
      fine_word   = 31'($urandom);
      convert(coarse_word, fine_word, $sformatf("random word %0d", k));
    end

    // Reset in the middle of a conversion clears both registers at once
    @(posedge clk);
    #(COARSE_VALID) t = 15'(thermometer(12));
    #(FINE_VALID - COARSE_VALID) f = thermometer(20);
    #10.0 rst_n = 1'b0;
    #1.0 check(0, "asynchronous reset");
    t = 'x;
    f = 'x;
    @(posedge clk);
    #1.0 check(0, "reset held across rising edge");
    @(negedge clk);
    #1.0 check(0, "reset held across falling edge");
    t = '1;
    f = thermometer(30);
    #(PERIOD / 2.0 - 20.0) rst_n = 1'b1;
    check(0, "second reset released");

    // The coarse register is still clear at the next rising edge
    previous_code = expected_code('0, f);
    convert(15'(thermometer(15)), thermometer(31), "first sample after reset");
    convert(15'(thermometer(0)), thermometer(8), "second sample after reset");

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    // Icarus returns the exit status of the run from this call
    $finish_and_return(failed != 0);
  end

endmodule
