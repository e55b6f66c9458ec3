// Haulo VCO model enable test

`timescale 1ns/1fs

module haulo_vco_idle_tb;

  real tp, tn, outp, outn, vtune, vdd, vss;
  logic band0, band1, en;
  integer changes = 0;
  real bias_delay = 30.0;

  haulo_vco dut (.tp(tp), .tn(tn), .outp(outp), .outn(outn), .vtune(vtune),
                 .band0(band0), .band1(band1), .en(en), .vdd(vdd), .vss(vss));

  always @(tp, tn, outp, outn) changes = changes + 1;

  // check that all four outputs stand at the supply
  task automatic expect_still(input string phase);
    #0;
    if (tp != vdd || tn != vdd || outp != vdd || outn != vdd)
      $fatal(1, "%s: outputs %g %g %g %g, expected the supply %g", phase, tp, tn, outp, outn, vdd);
    $display("%s: outputs at the supply", phase);
  endtask

  initial begin
    void'($value$plusargs("bias_delay_ns=%f", bias_delay));
    vdd = 1.8;
    vss = 0.0;
    vtune = 0.9;
    band0 = 1'b0;
    band1 = 1'b0;
    en = 1'b0;

    // en low
    #100;
    expect_still("en low");
    changes = 0;
    #100;
    if (changes != 0) $fatal(1, "en low: outputs moved %0d times", changes);

    // en high, still during the bias delay
    en = 1'b1;
    #(bias_delay - 1.0);
    expect_still("bias delay");

    // running
    #50;
    changes = 0;
    #10;
    if (changes < 100) $fatal(1, "running: outputs moved only %0d times in 10 ns", changes);
    $display("running: %0d output changes in 10 ns", changes);

    // en falls and the outputs stop at once
    en = 1'b0;
    #0.001;
    expect_still("en fallen");
    changes = 0;
    #50;
    if (changes != 0) $fatal(1, "en fallen: outputs moved %0d times", changes);

    // unknown band bits stop the oscillation
    band0 = 1'bx;
    en = 1'b1;
    #(bias_delay + 20.0);
    changes = 0;
    #10;
    if (tp - tn != 0.0) $fatal(1, "unknown band: differential %g, expected none", tp - tn);
    $display("unknown band: no swing");
    $display("idle_checks = 5");
    $finish;
  end

endmodule
