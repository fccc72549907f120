// ---------------------------------------------------------------------------
// mode_change_tb.sv: MODE changed in reset and mid-conversion
// ---------------------------------------------------------------------------
// Two models side by side from the same input: "kept" stays in fast mode, "moved" goes slow while RST is
// high (at 0.5 us) and back to fast while RST is low (at 2.0 us). The output difference is printed at
// 1.9 us and 3.0 us.
`timescale 1ns/1ps

module mode_change_tb;
  real vsrc = 2.0, vref = 1.0, kept_out, moved_out;
  reg  rst = 1'b1, kept_mode = 1'b1, moved_mode = 1'b1;

  aalca kept  (.VIN(vsrc), .VREF(vref), .RST(rst), .MODE(kept_mode),  .VOUT(kept_out));
  aalca moved (.VIN(vsrc), .VREF(vref), .RST(rst), .MODE(moved_mode), .VOUT(moved_out));

  initial begin
    #500  moved_mode = 1'b0;
    #500  rst = 1'b0;
    #200  vsrc = 1.75;
    #700  $display("in_reset_change_mv = %.4f", 1e3 * (moved_out - kept_out));
    #100  moved_mode = 1'b1;
    #1000 $display("mid_conversion_change_mv = %.4f", 1e3 * (moved_out - kept_out));
    $finish;
  end
endmodule
