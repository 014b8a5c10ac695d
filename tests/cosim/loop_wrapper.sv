`timescale 1ps / 1ps

module loop_wrapper #(
  parameter int PresetBand = 32,
  parameter int HandoverPs = 15_000,
  parameter int DecideEdge = 40
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       fb_strobe,
  input  logic       fb_early,
  input  logic       up,
  input  logic       dn,
  output logic [5:0] band_change,
  output logic       pump_off,
  output logic       vctrl_hold
);

  localparam logic [3:0] AddrCtrl = 4'h0;
  localparam logic [3:0] AddrBand = 4'h1;
  localparam logic [3:0] StLocked = 4'd5;

  // enable, n_code 100 (N = 16), band_force
  localparam logic [7:0] CtrlWord = 8'b0001_1001;

  // a pre-roll that has not locked by then has gone wrong
  localparam int PrerollLimit = 1500;

  logic       live = 1'b0;
  logic       logging = 1'b0;
  logic       rst_n = 1'b1;
  logic       ref_syn = 1'b0, fb_syn = 1'b0, strobe_syn = 1'b0, early_syn = 1'b0;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       ref_in, fb_in, strobe_in, early_in, up_in, dn_in;
  logic [5:0] band;
  logic [2:0] m;
  logic       pump_en, hold, lock, ref_lost;
  logic [3:0] state;
  logic [7:0] window_count;
  logic [12:0] status, last_status;
  integer     log;
  int         cycles;

  // logic inputs, synthetic until the handover
  assign ref_in    = live ? ref_clk   : ref_syn;
  assign fb_in     = live ? fb_clk    : fb_syn;
  assign strobe_in = live ? fb_strobe : strobe_syn;
  assign early_in  = live ? fb_early  : early_syn;
  assign up_in     = live ? up        : 1'b0;
  assign dn_in     = live ? dn        : 1'b0;

  velring_ctrl u_ctrl (
    .ref_clk_i    (ref_in),
    .rst_ni       (rst_n),
    .psel_i       (psel),
    .penable_i    (penable),
    .pwrite_i     (pwrite),
    .paddr_i      (paddr),
    .pwdata_i     (pwdata),
    .prdata_o     (prdata),
    .fb_clk_i     (fb_in),
    .fb_strobe_i  (strobe_in),
    .fb_early_i   (early_in),
    .up_i         (up_in),
    .dn_i         (dn_in),
    .band_o       (band),
    .m_o          (m),
    .pump_en_o    (pump_en),
    .vctrl_hold_o (hold),
    .lock_o       (lock),
    .ref_lost_o   (ref_lost)
  );

  assign state        = u_ctrl.u_seq.state_q;
  assign window_count = u_ctrl.u_seq.win_count_q;
  assign status       = {state, lock, ref_lost, band};

  // the deck XORs band_change with the preset bits and inverts pump_off, so that the analog
  // side holds the preset band with the pump on from its operating point
  assign band_change = live ? band ^ 6'(PresetBand) : '0;
  assign pump_off    = live ? !pump_en : 1'b0;
  assign vctrl_hold  = live ? hold : 1'b0;

  function automatic string state_name(input logic [3:0] code);
    case (code)
      4'd0:    return "RESET";
      4'd1:    return "SETTLE";
      4'd2:    return "SEARCH";
      4'd3:    return "CHECK";
      4'd4:    return "ACQUIRE";
      4'd5:    return "LOCKED";
      4'd6:    return "TRACK";
      4'd7:    return "HOLD";
      4'd8:    return "FAIL";
      default: return "UNKNOWN";
    endcase
  endfunction

  task automatic fault(input string text);
    $fwrite(log, "%0d fault %s\n", $time, text);
    $fflush(log);
  endtask

  // one synthetic reference cycle of 10 ps, edges in the order of a locked loop with up and dn low
  task automatic cycle();
    #1 early_syn = 1'b1;
    #2 ref_syn = 1'b1;
    #2 fb_syn = 1'b1;
    #2 strobe_syn = 1'b1;
    #2 begin
      early_syn  = 1'b0;
      ref_syn    = 1'b0;
      fb_syn     = 1'b0;
      strobe_syn = 1'b0;
    end
    #1;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    cycle();
    penable = 1'b1;
    cycle();
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // pre-roll and handover
  initial begin
    log = $fopen("logic_states.txt", "w");
    $fwrite(log, "time_ps phase state lock ref_lost band\n");
    if (PresetBand < 0 || PresetBand > 63 || DecideEdge < 4 || DecideEdge > 256) begin
      fault("parameters out of range");
    end

    // reset as a falling edge, so that the domains without a clock yet are reset too
    #1 rst_n = 1'b0;
    #1 logging = 1'b1;
    #8;
    repeat (4) cycle();
    rst_n = 1'b1;
    repeat (2) cycle();

    write_register(AddrBand, 8'(PresetBand));
    write_register(AddrCtrl, CtrlWord);

    // a window closes on the edge that finds its cycle count at 255, and its count is used three
    // edges later, so a count of 259 - DecideEdge at the handover puts that use on edge DecideEdge
    cycles = 0;
    while (!(state == StLocked && window_count == 8'(259 - DecideEdge)) && cycles < PrerollLimit) begin
      cycle();
      cycles++;
    end
    if (cycles == PrerollLimit) begin
      fault("the pre-roll did not reach LOCKED with the window in place");
    end
    if ($time > HandoverPs) begin
      fault("the pre-roll ran past the handover");
    end else begin
      #(HandoverPs - $time);
    end

    if (state !== StLocked || lock !== 1'b1 || ref_lost !== 1'b0 || band !== 6'(PresetBand) ||
        m !== 3'b100 || pump_en !== 1'b1 || hold !== 1'b0) begin
      fault("the logic is not locked on the preset band at the handover");
    end
    if ({ref_clk, fb_clk, fb_strobe, fb_early, up, dn} !== '0) begin
      fault("a real input is not low at the handover");
    end
    live = 1'b1;
    $fwrite(log, "%0d handover %s %0d %0d %0d\n", $time, state_name(state), lock, ref_lost, band);
    $fflush(log);
  end

  // a real edge before the handover would be lost to the logic
  always @(posedge ref_clk or posedge fb_clk or posedge fb_strobe or posedge fb_early or
           posedge up or posedge dn) begin
    if (!live) begin
      fault("a real input rose before the handover");
    end
  end

  // every strobe of the run with the samples that judge it: up and dn here, up at fb_early before
  always @(posedge strobe_in) begin
    if (live) begin
      $fwrite(log, "%0d strobe %0d %0d %0d\n", $time, up_in, dn_in, u_ctrl.u_fb_detect.up_early_q);
      $fflush(log);
    end
  end

  // pump pulse edges and fb_early after the handover, for the strobe margins. A level that the
  // bridge reports as unknown for a moment is left out, so each logged level differs from the last.
  logic up_level = 1'b0, dn_level = 1'b0;

  always @(up_in) begin
    if (live && (up_in === 1'b0 || up_in === 1'b1) && up_in !== up_level) begin
      up_level = up_in;
      $fwrite(log, "%0d up %0d\n", $time, up_in);
      $fflush(log);
    end
  end

  always @(dn_in) begin
    if (live && (dn_in === 1'b0 || dn_in === 1'b1) && dn_in !== dn_level) begin
      dn_level = dn_in;
      $fwrite(log, "%0d dn %0d\n", $time, dn_in);
      $fflush(log);
    end
  end

  always @(posedge early_in) begin
    if (live) begin
      $fwrite(log, "%0d early\n", $time);
      $fflush(log);
    end
  end

  // window counts as the sequencer uses them
  always @(posedge ref_in) begin
    if (logging && u_ctrl.u_seq.done) begin
      $fwrite(log, "%0d window %0d\n", $time, u_ctrl.u_seq.count_q);
      $fflush(log);
    end
  end

  task automatic write_status(input longint at);
    string phase;
    if (live) begin
      phase = "run";
    end else begin
      phase = "preroll";
    end
    $fwrite(log, "%0d %s %s %0d %0d %0d\n", at, phase, state_name(state), lock, ref_lost, band);
    $fflush(log);
  endtask

  // state log, read 1 ps after a change so that every register of that edge has landed
  initial begin
    wait (logging);
    last_status = status;
    write_status($time);
    forever begin
      @(status);
      #1;
      if (status !== last_status) begin
        last_status = status;
        write_status($time - 1);
      end
    end
  end

endmodule
