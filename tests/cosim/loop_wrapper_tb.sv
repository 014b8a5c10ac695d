`timescale 1ps / 1ps

module loop_wrapper_tb;

  // ideal detector signals of a locked loop at N = 16, first reference edge at 20.185 ns, with
  // both pulses reset 100 ps after the feedback edge. The reference leads by 200 ps, and by 1.4 ns
  // at edges 31 to 40, 250 ps past fb_early, so that those strobes are bad.
  localparam longint FirstEdge = 20_185;
  localparam longint Period    = 20_000;
  localparam int     Edges     = 200;

  logic       ref_clk = 1'b0, fb_clk = 1'b0, fb_strobe = 1'b0, fb_early = 1'b0, up = 1'b0, dn = 1'b0;
  logic [5:0] band_change;
  logic       pump_off, vctrl_hold;
  int         failures = 0;

  loop_wrapper #(
    .PresetBand (29),
    .HandoverPs (17_185),
    .DecideEdge (47)
  ) u_wrapper (.*);

  function automatic longint lag(input int number);
    return (number >= 31 && number <= 40) ? 1400 : 200;
  endfunction

  function automatic longint at(input int number);
    return FirstEdge + Period * (number - 1);
  endfunction

  initial begin
    for (int number = 1; number <= Edges; number++) begin
      #(at(number) - $time) ref_clk = 1'b1;
      up = 1'b1;
      #(lag(number)) fb_clk = 1'b1;
      dn = 1'b1;
      #100 up = 1'b0;
      dn = 1'b0;
    end
  end

  initial begin
    for (int number = 1; number <= Edges; number++) begin
      #(at(number) + Period / 2 - $time) ref_clk = 1'b0;
      fb_clk = 1'b0;
    end
  end

  initial begin
    for (int number = 1; number <= Edges; number++) begin
      #(at(number) + lag(number) + 1200 - $time) fb_strobe = 1'b1;
      #2500 fb_strobe = 1'b0;
    end
  end

  initial begin
    for (int number = 1; number <= Edges; number++) begin
      #(at(number) + lag(number) - 1150 - $time) fb_early = 1'b1;
      #2500 fb_early = 1'b0;
    end
  end

  // TRACK keeps the band and the pump, so the analog side never moves
  always @(band_change or pump_off or vctrl_hold) begin
    if ($time > 0 && (band_change !== '0 || pump_off !== 1'b0 || vctrl_hold !== 1'b0)) begin
      $display("outputs moved at %0d ps", $time);
      failures++;
    end
  end

  initial begin
    #(at(Edges) + Period / 2);
    $display("wrapper_failures = %0d", failures);
    $finish;
  end

endmodule
