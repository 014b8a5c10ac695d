module velring_regs (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       psel_i,
  input  logic       penable_i,
  input  logic       pwrite_i,
  input  logic [3:0] paddr_i,
  input  logic [7:0] pwdata_i,
  output logic [7:0] prdata_o,
  input  logic [5:0] band_i,
  input  logic       lock_i,
  input  logic       cal_done_i,
  input  logic       cal_fail_i,
  input  logic       ref_lost_i,
  input  logic       lock_lost_i,
  output logic       enable_o,
  output logic [2:0] n_code_o,
  output logic       band_force_o,
  output logic [5:0] band_forced_o,
  output logic       restart_o,
  output logic       n_write_o
);

  localparam logic [3:0] AddrCtrl   = 4'h0;
  localparam logic [3:0] AddrBand   = 4'h1;
  localparam logic [3:0] AddrStatus = 4'h2;

  localparam logic [2:0] NCodeReset = 3'b100;
  localparam logic [2:0] NCodeMax   = 3'b100;

  logic write;
  logic write_ctrl;
  logic n_code_ok;
  logic lock_lost_q;
  logic unused_pwdata;

  assign unused_pwdata = ^pwdata_i[7:6];

  assign write      = psel_i && penable_i && pwrite_i;
  assign write_ctrl = write && paddr_i == AddrCtrl;

  // codes above 100 have no divider setting, so such a write leaves n_code unchanged
  assign n_code_ok = pwdata_i[3:1] <= NCodeMax;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_o      <= 1'b0;
      n_code_o      <= NCodeReset;
      band_force_o  <= 1'b0;
      band_forced_o <= 6'b100000;
      restart_o     <= 1'b0;
      n_write_o     <= 1'b0;
      lock_lost_q   <= 1'b0;
    end else begin
      restart_o <= write_ctrl && pwdata_i[5];
      n_write_o <= write_ctrl && n_code_ok && pwdata_i[3:1] != n_code_o;

      if (write_ctrl) begin
        enable_o     <= pwdata_i[0];
        band_force_o <= pwdata_i[4];
        if (n_code_ok) begin
          n_code_o <= pwdata_i[3:1];
        end
      end

      if (write && paddr_i == AddrBand) begin
        band_forced_o <= pwdata_i[5:0];
      end

      // sticky loss of lock, write 1 to clear
      if (lock_lost_i) begin
        lock_lost_q <= 1'b1;
      end else if (write && paddr_i == AddrStatus && pwdata_i[4]) begin
        lock_lost_q <= 1'b0;
      end
    end
  end

  // read data is combinational
  always_comb begin
    prdata_o = 8'h00;
    unique case (paddr_i)
      AddrCtrl:   prdata_o = {3'b000, band_force_o, n_code_o, enable_o};
      AddrBand:   prdata_o = {2'b00, band_i};
      AddrStatus: prdata_o = {3'b000, lock_lost_q, ref_lost_i, cal_fail_i, cal_done_i, lock_i};
      default:    prdata_o = 8'h00;
    endcase
  end

endmodule
