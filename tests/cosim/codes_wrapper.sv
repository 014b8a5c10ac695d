`timescale 1ps / 1ps

module codes_wrapper (
  input  logic       fb_clk,
  input  logic       fb_strobe,
  input  logic       fb_early,
  input  logic       up,
  input  logic       dn,
  output logic [5:0] band,
  output logic [2:0] m,
  output logic       pump_en,
  output logic       vctrl_hold
);

  // reference of 50 MHz, rising at 10 ns and every 20 ns after
  localparam int HalfPeriodPs = 10_000;

  // code k enters ACQUIRE on cycle FirstAcquire + k*Spacing. Every CTRL write reaches ACQUIRE 387
  // cycles after its setup cycle, through the 384 cycles of SETTLE with band_force set, so each
  // write comes one cycle after the code before it entered ACQUIRE.
  localparam int FirstAcquire = 395;
  localparam int Spacing      = 388;
  localparam int Codes        = 5;

  localparam logic [3:0] AddrCtrl = 4'h0;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic [11:0] cycle = '0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       lock, ref_lost;
  int         code;

  velring_ctrl u_ctrl (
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

  always #(HalfPeriodPs) ref_clk = !ref_clk;

  // reset as a falling edge, so that the strobe domain, which has no clock yet, is reset too
  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n <= 1'b1;
  end

  // ctrl value for one code: enable, n_code = M - 4, band_force
  function automatic logic [7:0] ctrl_word(input int index);
    logic [2:0] n_code;
    n_code = 3'(index);
    return {3'b000, 1'b1, n_code, 1'b1};
  endfunction

  // register writes, a setup cycle and an access cycle each
  always @(posedge ref_clk) begin
    cycle <= cycle + 1'b1;

    penable <= psel && !penable;
    if (psel && penable) begin
      psel   <= 1'b0;
      pwrite <= 1'b0;
    end

    for (code = 0; code < Codes; code++) begin
      if (cycle == 12'(FirstAcquire + code * Spacing - 387)) begin
        psel   <= 1'b1;
        pwrite <= 1'b1;
        paddr  <= AddrCtrl;
        pwdata <= ctrl_word(code);
      end
    end
  end

endmodule
