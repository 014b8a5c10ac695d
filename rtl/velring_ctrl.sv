module velring_ctrl (
  input  logic       ref_clk_i,
  input  logic       rst_ni,
  input  logic       psel_i,
  input  logic       penable_i,
  input  logic       pwrite_i,
  input  logic [3:0] paddr_i,
  input  logic [7:0] pwdata_i,
  output logic [7:0] prdata_o,
  input  logic       fb_clk_i,
  input  logic       fb_strobe_i,
  input  logic       fb_early_i,
  input  logic       up_i,
  input  logic       dn_i,
  output logic [5:0] band_o,
  output logic [2:0] m_o,
  output logic       pump_en_o,
  output logic       vctrl_hold_o,
  output logic       lock_o,
  output logic       ref_lost_o
);

  localparam int CountWidth = 12;

  logic                  rst_ref_n, rst_fb_n, rst_strobe_n;
  logic [CountWidth-1:0] fb_gray, fb_gray_ref;
  logic                  fb_toggle;
  logic [1:0]            ref_count_q, ref_gray_q;

  logic                  enable, band_force, restart, n_write;
  logic [2:0]            n_code;
  logic [5:0]            band_forced;

  logic                  pump_en, lock, cal_done, cal_fail, hold, lock_lost;
  logic [1:0]            lor_mode, lor_mode_strobe;
  logic                  lor_clear, lor_clear_strobe;
  logic                  lock_arm, lock_arm_strobe;
  logic                  lost, cut, good_run, bad_toggle;
  logic                  lost_ref, good_run_ref, bad_toggle_ref;
  logic                  ref_lost;

  // reset release in each domain
  velring_sync u_rst_ref (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst_ref_n)
  );

  velring_sync u_rst_fb (
    .clk_i  (fb_clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst_fb_n)
  );

  velring_sync u_rst_strobe (
    .clk_i  (fb_strobe_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst_strobe_n)
  );

  // feedback edges, counted in gray
  velring_fb_counter #(
    .Width (CountWidth)
  ) u_fb_counter (
    .clk_i    (fb_clk_i),
    .rst_ni   (rst_fb_n),
    .gray_o   (fb_gray),
    .toggle_o (fb_toggle)
  );

  velring_sync #(
    .Width (CountWidth)
  ) u_sync_fb_count (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    (fb_gray),
    .q_o    (fb_gray_ref)
  );

  // reference edges, counted in gray for the strobe to sample
  always_ff @(posedge ref_clk_i or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_count_q <= 2'b00;
      ref_gray_q  <= 2'b00;
    end else begin
      ref_count_q <= ref_count_q + 1'b1;
      ref_gray_q  <= (ref_count_q + 1'b1) ^ ((ref_count_q + 1'b1) >> 1);
    end
  end

  // registers
  velring_regs u_regs (
    .clk_i         (ref_clk_i),
    .rst_ni        (rst_ref_n),
    .psel_i        (psel_i),
    .penable_i     (penable_i),
    .pwrite_i      (pwrite_i),
    .paddr_i       (paddr_i),
    .pwdata_i      (pwdata_i),
    .prdata_o      (prdata_o),
    .band_i        (band_o),
    .lock_i        (lock),
    .cal_done_i    (cal_done),
    .cal_fail_i    (cal_fail),
    .ref_lost_i    (lost_ref || hold),
    .lock_lost_i   (lock_lost),
    .enable_o      (enable),
    .n_code_o      (n_code),
    .band_force_o  (band_force),
    .band_forced_o (band_forced),
    .restart_o     (restart),
    .n_write_o     (n_write)
  );

  // sequencer
  velring_seq #(
    .CountWidth (CountWidth)
  ) u_seq (
    .clk_i         (ref_clk_i),
    .rst_ni        (rst_ref_n),
    .enable_i      (enable),
    .band_force_i  (band_force),
    .band_forced_i (band_forced),
    .n_code_i      (n_code),
    .n_write_i     (n_write),
    .restart_i     (restart),
    .fb_gray_i     (fb_gray_ref),
    .good_run_i    (good_run_ref),
    .bad_toggle_i  (bad_toggle_ref),
    .ref_lost_i    (lost_ref),
    .band_o        (band_o),
    .m_o           (m_o),
    .pump_en_o     (pump_en),
    .vctrl_hold_o  (vctrl_hold_o),
    .lock_o        (lock),
    .cal_done_o    (cal_done),
    .cal_fail_o    (cal_fail),
    .hold_o        (hold),
    .lock_lost_o   (lock_lost),
    .lor_mode_o    (lor_mode),
    .lor_clear_o   (lor_clear),
    .lock_arm_o    (lock_arm)
  );

  // settings into the strobe domain
  velring_sync #(
    .Width      (4),
    .ResetValue (4'b0010)
  ) u_sync_strobe (
    .clk_i  (fb_strobe_i),
    .rst_ni (rst_strobe_n),
    .d_i    ({lor_mode, lor_clear, lock_arm}),
    .q_o    ({lor_mode_strobe, lor_clear_strobe, lock_arm_strobe})
  );

  // lock and loss-of-reference detectors
  velring_fb_detect u_fb_detect (
    .strobe_i     (fb_strobe_i),
    .early_i      (fb_early_i),
    .rst_ni       (rst_strobe_n),
    .up_i         (up_i),
    .dn_i         (dn_i),
    .ref_gray_i   (ref_gray_q),
    .fb_toggle_i  (fb_toggle),
    .arm_i        (lock_arm_strobe),
    .mode_i       (lor_mode_strobe),
    .clear_i      (lor_clear_strobe),
    .lost_o       (lost),
    .cut_o        (cut),
    .good_run_o   (good_run),
    .bad_toggle_o (bad_toggle)
  );

  velring_sync #(
    .Width (3)
  ) u_sync_ref (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    ({lost, good_run, bad_toggle}),
    .q_o    ({lost_ref, good_run_ref, bad_toggle_ref})
  );

  // the flag and a DN still on at the strobe drop the pump at once, without waiting for a
  // reference edge that may never come
  assign ref_lost   = lost || hold;
  assign ref_lost_o = ref_lost;
  assign pump_en_o  = pump_en && !lost && !cut;
  assign lock_o     = lock && !lost;

endmodule
