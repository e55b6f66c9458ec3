// Haulo VCO model testbench

`timescale 1ns/1fs

module haulo_vco_tb;

  localparam real STARTUP_LEVEL = 0.4;
  localparam real EN_EDGE_NS = 1.05;

  real tp, tn, outp, outn, vtune, vdd, vss;
  logic band0, band1, en;

  // settings from plusargs
  real supply = 1.8;
  real vtune_setting = -1.0;
  real window_start = 200.0;
  real stop = 300.0;
  integer band = 0;

  // measurements
  integer crossings = 0;
  real first_crossing, last_crossing, previous = 0.0;
  real swing_high = -1e9, swing_low = 1e9, out_high = -1e9, out_low = 1e9;
  real startup_time = -1.0;

  haulo_vco dut (.tp(tp), .tn(tn), .outp(outp), .outn(outn), .vtune(vtune),
                 .band0(band0), .band1(band1), .en(en), .vdd(vdd), .vss(vss));

  // watch the differential tank voltage
  // The model writes its four outputs one after another in the same time step, so
  // each watcher waits out the step with #0 and reads them all updated.
  always @(tp, tn) begin : watch
    real differential;
    #0;
    differential = tp - tn;
    if (startup_time < 0.0 && en === 1'b1 && (differential >= STARTUP_LEVEL || differential <= -STARTUP_LEVEL))
      startup_time = $realtime - EN_EDGE_NS;
    if ($realtime >= window_start && $realtime <= stop) begin
      if (previous < 0.0 && differential >= 0.0) begin
        if (crossings == 0) first_crossing = $realtime;
        last_crossing = $realtime;
        crossings = crossings + 1;
      end
      if (differential > swing_high) swing_high = differential;
      if (differential < swing_low) swing_low = differential;
    end
    previous = differential;
  end

  always @(outp, outn) begin : watch_outputs
    #0;
    if ($realtime >= window_start && $realtime <= stop) begin
      if (outp - outn > out_high) out_high = outp - outn;
      if (outp - outn < out_low) out_low = outp - outn;
    end
  end

  initial begin
    // read the settings
    void'($value$plusargs("vdd=%f", supply));
    void'($value$plusargs("window_start_ns=%f", window_start));
    void'($value$plusargs("stop_ns=%f", stop));
    void'($value$plusargs("band=%b", band));
    if (!$value$plusargs("vtune=%f", vtune_setting)) vtune_setting = supply / 2.0;
    if (band < 0 || band > 3) $fatal(1, "haulo_vco_tb: band %0d is not a two-bit code", band);

    // apply the supply, band and vtune, then raise en
    vdd = supply;
    vss = 0.0;
    vtune = vtune_setting;
    band0 = band[0];
    band1 = band[1];
    en = 1'b0;
    #(EN_EDGE_NS);
    en = 1'b1;
    #(stop - EN_EDGE_NS);

    // report
    if (crossings < 20) $fatal(1, "haulo_vco_tb: %0d rising crossings from %g to %g ns", crossings, window_start, stop);
    if (startup_time < 0.0) $fatal(1, "haulo_vco_tb: the swing never reaches %g V", STARTUP_LEVEL);
    $display("band = %0d%0d", band1, band0);
    $display("crossings = %0d", crossings);
    $display("f_model_ghz = %.9f", (crossings - 1) / (last_crossing - first_crossing));
    $display("swing_vppd = %.6f", swing_high - swing_low);
    $display("out_vppd = %.6f", out_high - out_low);
    $display("startup_ns = %.4f", startup_time);
    $display("amplitude_v = %.9f", dut.amplitude);
    $display("capacitance_f = %.9e", dut.capacitance);
    $display("frequency_hz = %.9e", dut.frequency);
    $finish;
  end

endmodule
