// ---------------------------------------------------------------------------
// aalca_tb.sv: settle and noise stimulus for the AALCA model
// ---------------------------------------------------------------------------
// The settle run repeats the settle bench's stimulus (reset, a -0.25 V input step and back) and records
// time, v(vsrc) and v(vout) as ngspice's wrdata does, so bench/settling.py times it. The noise run holds the
// input, opens the reset and records the output only.
`timescale 1ns/1ps

module aalca_tb #(
  parameter int    FAST      = 1,
  parameter int    NOISE_RUN = 0,
  parameter real   SAMPLE_NS = 0.5,
  parameter real   RECORD_NS = 40000.0,
  parameter string OUT       = "model.dat"
);

  // settle bench timing, holds four times the limit
  localparam real HOLD_NS = FAST ? 1600.0 : 6400.0;
  localparam real TRST_NS = FAST ? 1000.0 : 4000.0;
  localparam real T1_NS   = TRST_NS + 300.0;
  localparam real T2_NS   = T1_NS + HOLD_NS;
  localparam real STOP_NS = NOISE_RUN ? TRST_NS + 1000.0 + RECORD_NS : T2_NS + HOLD_NS + 20.0;
  localparam real EDGE_NS = 10.0;

  real vsrc, vref, vout;
  reg  rst, mode;
  int  file;

  aalca dut (.VIN(vsrc), .VREF(vref), .RST(rst), .MODE(mode), .VOUT(vout));

  // pixel column: 2.0 V, -0.25 V at T1, back at T2, 10 ns edges
  function automatic real column(input real t);
    if (NOISE_RUN != 0 || t < T1_NS) column = 2.0;
    else if (t < T1_NS + EDGE_NS) column = 2.0 - 0.25 * (t - T1_NS) / EDGE_NS;
    else if (t < T2_NS) column = 1.75;
    else if (t < T2_NS + EDGE_NS) column = 1.75 + 0.25 * (t - T2_NS) / EDGE_NS;
    else column = 2.0;
  endfunction

  initial begin
    vref = 1.0;
    vsrc = 2.0;
    mode = FAST ? 1'b1 : 1'b0;
    rst  = 1'b1;
    file = $fopen(OUT, "w");
    if (file == 0) $fatal(1, "aalca_tb: cannot write %s", OUT);
    $fdisplay(file, NOISE_RUN ? "time v(vout)" : "time v(vsrc) v(vout)");

    // reset opens 1 ns after its clock edge, as the bench inverter's output falls
    #(TRST_NS + 1.0) rst = 1'b0;
  end

  // stimulus
  always #(0.1) vsrc = column($realtime);

  // record
  initial begin
    if (NOISE_RUN != 0) #(TRST_NS + 1000.0);
    forever begin
      if (NOISE_RUN != 0) $fdisplay(file, "%.9e %.9e", $realtime * 1e-9, vout);
      else $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1e-9, vsrc, vout);
      #(SAMPLE_NS);
    end
  end

  initial begin
    #(STOP_NS);
    $fclose(file);
    $finish;
  end

endmodule
