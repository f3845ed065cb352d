`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real REF_PERIOD = 31.25;  // ns
  localparam int  CASES      = 3;      // both low, ENABLE low, RST_N low
  localparam int  SAMPLES    = 100;

  // Every input is unknown until reset is asserted, and DET stays unknown.
  // CLK stops with ENABLE, as REF does at its gate.
  logic             ref_clock;
  logic             det;
  logic             enable [CASES];
  logic             rst_n  [CASES];
  wire  [3:0]       outputs [CASES];
  logic [3:0]       unknown [CASES];
  int               count;

  for (genvar k = 0; k < CASES; k++) begin : reset_case
    sequencer dut (
        .CLK(ref_clock & enable[k]), .ENABLE(enable[k]), .RST_N(rst_n[k]), .DET(det),
        .BIAS_EN(outputs[k][0]), .DET_EN(outputs[k][1]), .READY(outputs[k][2]),
        .TIMEOUT(outputs[k][3]));
  end

  initial begin
    #(REF_PERIOD / 2);
    ref_clock = 1'b0;
    forever #(REF_PERIOD / 2) ref_clock = ~ref_clock;
  end

  initial begin
    // START FROM UNKNOWN
    #(2 * REF_PERIOD);
    for (int k = 0; k < CASES; k++)
      if (outputs[k] !== 4'bxxxx)
        $fatal(1, "sequencer_reset_tb: case %0d starts with outputs %b, not unknown", k, outputs[k]);

    // RESET
    enable = '{1'b0, 1'b0, 1'b1};
    rst_n  = '{1'b0, 1'b1, 1'b0};

    // Each output counts once if it is unknown at any sample after the first
    // CLK period of reset.
    #(REF_PERIOD);
    for (int k = 0; k < CASES; k++) unknown[k] = 4'b0000;
    repeat (SAMPLES) begin
      for (int k = 0; k < CASES; k++)
        for (int bit_index = 0; bit_index < 4; bit_index++)
          if (outputs[k][bit_index] === 1'bx || outputs[k][bit_index] === 1'bz)
            unknown[k][bit_index] = 1'b1;
      #(REF_PERIOD / 10);
    end

    count = 0;
    for (int k = 0; k < CASES; k++) begin
      if (unknown[k] != 4'b0000)
        $display("case %0d: unknown outputs %b of TIMEOUT READY DET_EN BIAS_EN", k, unknown[k]);
      count += $countones(unknown[k]);
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
