// Real-number model of the Intaq LO core (qvco, bias, detector and comparator) for chip simulations.

`timescale 1ns / 1ps

module intaq_model #(
    parameter string PARAMS    = "intaq_model.params",
    parameter real   STEP_NS   = 0.02,   // output sample step
    parameter real   IBIAS_NOM = 50e-6   // bias current of the fit
) (
    input  logic       ENABLE,
    input  logic       BIAS_EN,
    input  logic       DET_EN,
    input  logic       CLK,          // gated REF, the comparator strobe
    input  logic [2:0] CODE,
    input  real        VTUNE,        // V
    input  real        IBIAS,        // A
    output real        IP,
    output real        IN,
    output real        QP,
    output real        QN,
    output real        FREQUENCY,    // Hz
    output real        ENVELOPE,     // V, differential peak of each output pair
    output real        IDD,          // A
    output wire        DET
);

  localparam int  CODES  = 8;
  localparam int  POINTS = 3;
  localparam real PI     = 3.14159265358979323846;
  localparam real KT     = 1.380649e-23 * 300.15;

  // PARAMETERS FROM THE FIT
  // Tank and coupling figures come from the driven block simulations of qvco
  // with its loads, the currents from the power-down and bias-ramp run, and
  // the detector figures from the detector design.
  real vdd_v;                          // supply of the corner
  real inductance_h;                   // tank inductor of the top level
  real inductor_ohm;                   // its series loss, both legs
  real vtune_v       [POINTS];         // tuning points of the capacitance table
  real capacitance_f [CODES][POINTS];  // differential tank capacitance, coupling removed
  real coupling_m    [CODES];          // |Y21| over the inductor's loss conductance
  real coupling_deg  [CODES];          // angle of -Y21, zero for an ideal inverting coupling
  real tank_q        [CODES];          // omega0 C over the inductor's loss conductance
  real swing_v       [CODES];          // running differential peak amplitude
  real vcm_v;                          // running tank common mode
  real loop_gain;                      // small-signal -Re(Y) of core and loads over the inductor's loss conductance
  real idd_run_a;                      // supply current while running
  real idd_pd_a;                       // supply current in power-down
  real bias_tau_s;                     // tail current rise time constant
  real det_threshold_v;                // single-ended peak amplitude that the comparator flags
  real det_settle_s;                   // hold and replica fall from VDD after DET_EN

  // PARAMETER FILE
  // Each line holds a name and a number. A missing, repeated or garbled line
  // stops the simulation, so a model never runs on a default.
  string names [$];
  real   values[$];

  function automatic real lookup(string name);
    int found;
    real value;
    found = 0;
    foreach (names[k])
      if (names[k] == name) begin
        found++;
        value = values[k];
      end
    if (found != 1) $fatal(1, "intaq_model: %s appears %0d times in the parameter file", name, found);
    return value;
  endfunction

  task automatic read_params();
    int    fd;
    int    count;
    string line;
    string name;
    string rest;
    real   value;

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "intaq_model: cannot open %s", PARAMS);
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      rest  = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2) $fatal(1, "intaq_model: garbled line in %s: %s", PARAMS, line);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(fd);

    vdd_v           = lookup("vdd_v");
    inductance_h    = lookup("inductance_h");
    inductor_ohm    = lookup("inductor_ohm");
    vcm_v           = lookup("vcm_v");
    loop_gain       = lookup("loop_gain");
    idd_run_a       = lookup("idd_run_a");
    idd_pd_a        = lookup("idd_pd_a");
    bias_tau_s      = lookup("bias_tau_s");
    det_threshold_v = lookup("det_threshold_v");
    det_settle_s    = lookup("det_settle_s");
    for (int point = 0; point < POINTS; point++)
      vtune_v[point] = lookup($sformatf("vtune_v.%0d", point));
    for (int code = 0; code < CODES; code++) begin
      for (int point = 0; point < POINTS; point++)
        capacitance_f[code][point] = lookup($sformatf("capacitance_f.%0d.%0d", code, point));
      coupling_m[code]   = lookup($sformatf("coupling_m.%0d", code));
      coupling_deg[code] = lookup($sformatf("coupling_deg.%0d", code));
      tank_q[code]       = lookup($sformatf("tank_q.%0d", code));
      swing_v[code]      = lookup($sformatf("swing_v.%0d", code));
    end
    if (inductance_h <= 0 || inductor_ohm < 0 || vtune_v[0] >= vtune_v[1] || vtune_v[1] >= vtune_v[2])
      $fatal(1, "intaq_model: inductance or tuning points out of order in %s", PARAMS);
    for (int code = 0; code < CODES; code++) begin
      if (tank_q[code] <= 0 || swing_v[code] <= 0)
        $fatal(1, "intaq_model: tank Q or swing of code %0d is not positive in %s", code, PARAMS);
      for (int point = 0; point < POINTS; point++)
        if (capacitance_f[code][point] <= 0)
          $fatal(1, "intaq_model: capacitance of code %0d is not positive in %s", code, PARAMS);
    end
  endtask

  // TANK CAPACITANCE
  // Piecewise linear in VTUNE between the fitted points, held beyond them.
  function automatic real tank_capacitance(int code, real vtune);
    real share;
    if (vtune <= vtune_v[0]) return capacitance_f[code][0];
    if (vtune >= vtune_v[POINTS-1]) return capacitance_f[code][POINTS-1];
    for (int point = 0; point < POINTS - 1; point++)
      if (vtune <= vtune_v[point+1]) begin
        share = (vtune - vtune_v[point]) / (vtune_v[point+1] - vtune_v[point]);
        return capacitance_f[code][point] + share * (capacitance_f[code][point+1] - capacitance_f[code][point]);
      end
    return capacitance_f[code][POINTS-1];
  endfunction

  // COUPLED TANKS
  // The tank resonates where its admittance is real, at
  //   f0 = sqrt(1 - R^2 C / L) / (2 pi sqrt(L C)),
  // which is 1 / (2 pi sqrt(L C)) for a lossless inductor. With Q lagging I by
  // 90 degrees, each tank also carries the other's coupling current, whose
  // quadrature part m cos(phi) tunes it:
  //   Q (x - 1/x) = m cos(phi),   x = f / f0.
  function automatic real resonance(real inductance, real resistance, real capacitance);
    return $sqrt(1.0 - resistance * resistance * capacitance / inductance)
           / (2.0 * PI * $sqrt(inductance * capacitance));
  endfunction

  function automatic real coupled_frequency(real capacitance, real m, real phi_deg, real q);
    real k;
    k = m * $cos(phi_deg * PI / 180.0) / q;
    return resonance(inductance_h, inductor_ohm, capacitance) * (k + $sqrt(k * k + 4.0)) / 2.0;
  endfunction

  // STATE
  real  phase;        // rad, of the I outputs
  real  amplitude;    // V, differential peak
  real  tail;         // share of the running tail current
  real  detected;     // V, detector level against the threshold
  real  det_on_at;    // ns, when DET_EN last rose
  real  dt;           // s
  real  c_now;
  real  growth;       // 1/s
  real  scale;
  logic running;
  logic decision;     // comparator latch

  initial begin
    read_params();
    phase     = 0.0;
    tail      = 0.0;
    detected  = 0.0;
    det_on_at = 0.0;
    amplitude = 0.0;
    decision  = 1'b0;
  end

  // COMPARATOR
  // DET_EN low holds the latch at no detection. After DET_EN the hold and
  // replica nodes fall from VDD, and REPL leads HOLD, so nothing is flagged
  // until they settle. A decision still in flight when DET_EN falls must not
  // reach DET, so the output is masked with DET_EN and the latch is cleared
  // again when DET_EN rises.
  always @(posedge DET_EN) begin
    det_on_at = $realtime;
    decision <= 1'b0;
  end

  always @(posedge CLK or negedge DET_EN)
    if (!DET_EN) decision <= 1'b0;
    else if (($realtime - det_on_at) * 1e-9 >= det_settle_s)
      decision <= #0.5 (detected > det_threshold_v);

  assign DET = decision & DET_EN;

  // ENVELOPE, PHASE AND SUPPLY
  always begin
    #(STEP_NS);
    dt      = STEP_NS * 1e-9;
    running = ENABLE && BIAS_EN && IBIAS > 0.0;
    scale   = IBIAS / IBIAS_NOM;

    // Tail current follows the bias ramp, and falls at once in power-down.
    if (running) tail = tail + (1.0 - tail) * (1.0 - $exp(-dt / bias_tau_s));
    else         tail = 0.0;

    // Growth rate omega0 / 2Q (g - 1), with the loop gain g following the
    // square root of the tail current, limited at the fitted swing, which
    // follows the tail current. The tank starts from its thermal amplitude
    // sqrt(kT/C) and is pulled to VDD in power-down.
    c_now     = tank_capacitance(CODE, VTUNE);
    FREQUENCY = coupled_frequency(c_now, coupling_m[CODE], coupling_deg[CODE], tank_q[CODE]);
    growth    = PI * FREQUENCY / tank_q[CODE] * (loop_gain * $sqrt(tail * scale) - 1.0);
    if (running) begin
      if (amplitude < $sqrt(KT / c_now)) amplitude = $sqrt(KT / c_now);
      amplitude = amplitude + dt * growth * amplitude
                  * (growth > 0.0 ? 1.0 - (amplitude / (swing_v[CODE] * scale)) ** 2 : 1.0);
    end else begin
      amplitude = 0.0;
    end
    ENVELOPE = amplitude;
    detected = DET_EN ? amplitude / 2.0 : 0.0;

    phase = phase + 2.0 * PI * FREQUENCY * dt;
    if (phase > 2.0 * PI) phase = phase - 2.0 * PI;

    // Outputs sit at VDD in power-down and fall to the running common mode
    // with the tail current. Q lags I by 90 degrees.
    IP  = vdd_v - (vdd_v - vcm_v) * tail + amplitude / 2.0 * $sin(phase);
    IN  = vdd_v - (vdd_v - vcm_v) * tail - amplitude / 2.0 * $sin(phase);
    QP  = vdd_v - (vdd_v - vcm_v) * tail + amplitude / 2.0 * $sin(phase - PI / 2.0);
    QN  = vdd_v - (vdd_v - vcm_v) * tail - amplitude / 2.0 * $sin(phase - PI / 2.0);
    IDD = (ENABLE && BIAS_EN) ? idd_pd_a + (idd_run_a - idd_pd_a) * tail * scale : idd_pd_a;
  end

endmodule
