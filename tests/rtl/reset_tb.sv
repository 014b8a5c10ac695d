`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk, rst_n;
  logic       psel, penable, pwrite;
  logic [3:0] paddr;
  logic [7:0] pwdata;
  logic [7:0] prdata;
  logic       fb_clk, fb_strobe, fb_early, up, dn;
  logic [5:0] band;
  logic [2:0] m;
  logic       pump_en, vctrl_hold, lock, ref_lost;

  int unknowns;

  velring_ctrl u_dut (
    .ref_clk_i    (ref_clk),
    .rst_ni       (rst_n),
    .psel_i       (psel),
    .penable_i    (penable),
    .pwrite_i     (pwrite),
    .paddr_i      (paddr),
    .pwdata_i     (pwdata),
    .prdata_o     (prdata),
    .fb_clk_i     (fb_clk),
    .fb_strobe_i  (fb_strobe),
    .fb_early_i   (fb_early),
    .up_i         (up),
    .dn_i         (dn),
    .band_o       (band),
    .m_o          (m),
    .pump_en_o    (pump_en),
    .vctrl_hold_o (vctrl_hold),
    .lock_o       (lock),
    .ref_lost_o   (ref_lost)
  );

  function automatic int count_unknown(input logic [31:0] value, input int width);
    int n = 0;
    for (int i = 0; i < width; i++) begin
      if (value[i] === 1'bx || value[i] === 1'bz) n++;
    end
    return n;
  endfunction

  // every output bit, with the read data of each register
  task automatic check_outputs(input string when);
    int n = 0;
    for (int a = 0; a < 4; a++) begin
      paddr = 4'(a);
      #1;
      n += count_unknown({24'h0, prdata}, 8);
    end
    paddr = 4'h0;
    n += count_unknown({26'h0, band}, 6);
    n += count_unknown({29'h0, m}, 3);
    n += count_unknown({31'h0, pump_en}, 1);
    n += count_unknown({31'h0, vctrl_hold}, 1);
    n += count_unknown({31'h0, lock}, 1);
    n += count_unknown({31'h0, ref_lost}, 1);
    $display("%s: band %b m %b pump_en %b vctrl_hold %b lock %b ref_lost %b, %0d unknown",
             when, band, m, pump_en, vctrl_hold, lock, ref_lost, n);
    unknowns += n;
  endtask

  initial begin
    unknowns  = 0;
    ref_clk   = 1'b0;
    fb_clk    = 1'b0;
    fb_strobe = 1'b0;
    fb_early  = 1'b0;
    up        = 1'b0;
    dn        = 1'b0;
    psel      = 1'b0;
    penable   = 1'b0;
    pwrite    = 1'b0;
    paddr     = 4'h0;
    pwdata    = 8'h00;
    rst_n     = 1'b1;

    // asynchronous reset with every clock stopped
    #5 rst_n = 1'b0;
    #5 check_outputs("in reset, no clock edge");

    // release with the clocks running, enable still low
    fork
      repeat (40) #10 ref_clk = !ref_clk;
      repeat (80) begin
        #5 fb_early = 1'b1;
        #1 fb_clk = !fb_clk;
        #1 fb_strobe = 1'b1;
        #1 fb_early = 1'b0;
        #1 fb_strobe = 1'b0;
      end
      #100 rst_n = 1'b1;
    join
    check_outputs("after release");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
