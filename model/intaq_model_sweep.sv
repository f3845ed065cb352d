// Sweep of the model's frequency over band codes and tuning voltage.

`timescale 1ns / 1ps

// The parameter file is named at compile time, because Icarus does not pass a
// string parameter of this module on to the model.
`ifndef INTAQ_PARAMS
`define INTAQ_PARAMS "intaq_model.params"
`endif

module intaq_model_sweep;

  localparam string OUTPUT = "model_tune.csv";

  logic       clk = 1'b0;
  logic [2:0] code = 3'd0;
  real        vtune = 0.2;
  real        ip, in, qp, qn, frequency, envelope, idd;
  logic       det;
  int         fd;

  intaq_model #(.PARAMS(`INTAQ_PARAMS)) model (
      .ENABLE(1'b0), .BIAS_EN(1'b0), .DET_EN(1'b0), .CLK(clk), .CODE(code), .VTUNE(vtune),
      .IBIAS(50e-6), .IP(ip), .IN(in), .QP(qp), .QN(qn), .FREQUENCY(frequency),
      .ENVELOPE(envelope), .IDD(idd), .DET(det));

  initial begin
    fd = $fopen(OUTPUT, "w");
    if (fd == 0) $fatal(1, "cannot write %s", OUTPUT);
    $fdisplay(fd, "code,vtune_v,frequency_ghz");
    for (int c = 0; c < 8; c++)
      for (int step = 0; step <= 26; step++) begin
        code  = 3'(c);
        vtune = 0.2 + 0.05 * step;
        #1;
        $fdisplay(fd, "%0d,%.3f,%.10f", c, vtune, frequency / 1e9);
      end
    $fclose(fd);
    $finish;
  end

endmodule
