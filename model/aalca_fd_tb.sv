// ---------------------------------------------------------------------------
// aalca_fd_tb.sv: settle and noise stimulus for the differential model
// ---------------------------------------------------------------------------
// The settle run repeats settle_fd's stimulus (reset, VINP down 0.25 V and back, VINN held) and records
// time, v(vsrc) and vout_diff as ngspice's wrdata does, so bench/settling.py times it. The noise run holds
// the inputs, opens the reset and records the differential output only.
`timescale 1ns/1ps

module aalca_fd_tb #(
  parameter int    FAST      = 1,
  parameter int    NOISE_RUN = 0,
  parameter real   SAMPLE_NS = 0.5,
  parameter real   RECORD_NS = 40000.0,
  parameter string OUT       = "model.dat"
);

  // settle_fd timing, holds four times the limit
  localparam real HOLD_NS = FAST ? 1600.0 : 6400.0;
  localparam real TRST_NS = FAST ? 1000.0 : 4000.0;
  localparam real T1_NS   = TRST_NS + 300.0;
  localparam real T2_NS   = T1_NS + HOLD_NS;
  localparam real STOP_NS = NOISE_RUN ? TRST_NS + 1000.0 + RECORD_NS : T2_NS + HOLD_NS + 20.0;
  localparam real EDGE_NS = 10.0;

  real vsrc, vinn, vcm, voutp, voutn;
  reg  rst, mode;
  int  file;

  aalca_fd dut (.VINP(vsrc), .VINN(vinn), .VCM(vcm), .RST(rst), .MODE(mode), .VOUTP(voutp), .VOUTN(voutn));

  // pixel column: 2.0 V, -0.25 V at T1, back at T2, 10 ns edges
  function automatic real column(input real t);
    if (NOISE_RUN != 0 || t < T1_NS) column = 2.0;
    else if (t < T1_NS + EDGE_NS) column = 2.0 - 0.25 * (t - T1_NS) / EDGE_NS;
    else if (t < T2_NS) column = 1.75;
    else if (t < T2_NS + EDGE_NS) column = 1.75 + 0.25 * (t - T2_NS) / EDGE_NS;
    else column = 2.0;
  endfunction

  initial begin
    vcm  = 1.0;
    vinn = 2.0;
    vsrc = 2.0;
    mode = FAST ? 1'b1 : 1'b0;
    rst  = 1'b1;
    file = $fopen(OUT, "w");
    if (file == 0) $fatal(1, "aalca_fd_tb: cannot write %s", OUT);
    $fdisplay(file, NOISE_RUN ? "time v(vout)" : "time v(vsrc) vout_diff");

    // reset opens 1 ns after its clock edge, as the bench inverter's output falls
    #(TRST_NS + 1.0) rst = 1'b0;
  end

  // stimulus
  always #(0.1) vsrc = column($realtime);

  // record
  initial begin
    if (NOISE_RUN != 0) #(TRST_NS + 1000.0);
    forever begin
      if (NOISE_RUN != 0) $fdisplay(file, "%.9e %.9e", $realtime * 1e-9, voutp - voutn);
      else $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1e-9, vsrc, voutp - voutn);
      #(SAMPLE_NS);
    end
  end

  initial begin
    #(STOP_NS);
    $fclose(file);
    $finish;
  end

endmodule
