module velring_fb_detect #(
  parameter int LockStrobes   = 64,
  parameter int BadStrobes    = 4,
  parameter int SearchEmpties = 6
) (
  input  logic       strobe_i,
  input  logic       early_i,
  input  logic       rst_ni,
  input  logic       up_i,
  input  logic       dn_i,
  input  logic [1:0] ref_gray_i,
  input  logic       fb_toggle_i,
  input  logic       arm_i,
  input  logic [1:0] mode_i,
  input  logic       clear_i,
  output logic       lost_o,
  output logic       cut_o,
  output logic       good_run_o,
  output logic       bad_toggle_o
);

  // loss-of-reference settings, gray ordered so that each step of the sequence moves one bit
  localparam logic [1:0] LorOff     = 2'b00;
  localparam logic [1:0] LorSearch  = 2'b01;
  localparam logic [1:0] LorAcquire = 2'b11;
  localparam logic [1:0] LorLocked  = 2'b10;

  localparam int RunWidth = $clog2(LockStrobes + 1);
  localparam int BadWidth = $clog2(BadStrobes + 1);
  localparam int EmptyWidth = $clog2(SearchEmpties + 1);

  logic                  up_early_q;
  logic                  up_q, dn_q, lead_q;
  logic                  good;
  logic [RunWidth-1:0]   good_count_q;
  logic [BadWidth-1:0]   bad_count_q;
  logic                  bad_toggle_q;
  logic [1:0]            ref_early_q;
  logic [1:0]            ref_prev_q;
  logic                  empty;
  logic                  early_edge_q;
  logic [EmptyWidth-1:0] empty_run_q;
  logic                  detect;
  logic                  lost_q;
  logic                  fb_toggle_q;

  // up and dn are asynchronous pulses, sampled after the feedback edge and up once more before it
  always_ff @(posedge early_i or negedge rst_ni) begin
    if (!rst_ni) begin
      up_early_q  <= 1'b0;
      ref_early_q <= 2'b00;
    end else begin
      up_early_q  <= up_i;
      ref_early_q <= ref_gray_i;
    end
  end

  // fb_early comes one /2 period ahead of fb_strobe from the same divider, so this is a timed path
  // fb_toggle_i flips at the feedback edge one strobe delay earlier, so it is settled here
  always_ff @(posedge strobe_i or negedge rst_ni) begin
    if (!rst_ni) begin
      up_q        <= 1'b0;
      dn_q        <= 1'b0;
      lead_q      <= 1'b0;
      fb_toggle_q <= 1'b0;
    end else begin
      up_q        <= up_i;
      dn_q        <= dn_i;
      lead_q      <= up_early_q;
      fb_toggle_q <= fb_toggle_i;
    end
  end

  // lock runs
  assign good = !up_q && !dn_q && !lead_q;

  always_ff @(posedge strobe_i or negedge rst_ni) begin
    if (!rst_ni) begin
      good_count_q <= '0;
      bad_count_q  <= '0;
      bad_toggle_q <= 1'b0;
    end else if (!arm_i) begin
      good_count_q <= '0;
      bad_count_q  <= '0;
    end else if (good) begin
      bad_count_q <= '0;
      if (good_count_q != RunWidth'(LockStrobes)) begin
        good_count_q <= good_count_q + 1'b1;
      end
    end else begin
      good_count_q <= '0;
      if (bad_count_q != BadWidth'(BadStrobes)) begin
        bad_count_q <= bad_count_q + 1'b1;
      end
      if (bad_count_q == BadWidth'(BadStrobes - 1)) begin
        bad_toggle_q <= !bad_toggle_q;
      end
    end
  end

  assign good_run_o   = good_count_q == RunWidth'(LockStrobes);
  assign bad_toggle_o = bad_toggle_q;

  // reference edges since the last strobe
  // ref_gray_i is sampled here and at fb_early without a synchroniser on purpose: the flag must
  // act at this strobe, and a gray count caught while it moves reads as either neighbour
  assign empty = ref_gray_i == ref_prev_q;

  // a feedback less than one fb_early-to-strobe gap fast can only miss an edge that came after
  // fb_early, so an empty sample after an interval whose last edge came before fb_early flags
  // at once, which keeps the flag within two reference periods with the feedback slow
  always_comb begin
    detect = 1'b0;
    unique case (mode_i)
      LorLocked, LorAcquire: detect = empty && (empty_run_q != '0 || early_edge_q);
      LorSearch:  detect = empty && empty_run_q >= EmptyWidth'(SearchEmpties - 1);
      LorOff:     detect = 1'b0;
      default:    detect = 1'b0;
    endcase
  end

  always_ff @(posedge strobe_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_prev_q   <= 2'b00;
      early_edge_q <= 1'b0;
      empty_run_q  <= '0;
      lost_q       <= 1'b0;
    end else begin
      ref_prev_q <= ref_gray_i;
      if (clear_i) begin
        early_edge_q <= 1'b0;
        empty_run_q  <= '0;
        lost_q       <= 1'b0;
      end else begin
        early_edge_q <= ref_early_q != ref_prev_q && ref_early_q == ref_gray_i;
        if (!empty) begin
          empty_run_q <= '0;
        end else if (empty_run_q != EmptyWidth'(SearchEmpties)) begin
          empty_run_q <= empty_run_q + 1'b1;
        end
        if (detect) begin
          lost_q <= 1'b1;
        end
      end
    end
  end

  assign lost_o = lost_q;

  // dn still high at the strobe means the reference is late or gone, so the pump stops until the
  // next reference edge or the next feedback edge. Ending it at a reference edge alone would blank
  // the next DN pulse whenever the feedback leads by more than the strobe delay less the reset
  // width, and the loop could not correct that lead.
  assign cut_o = dn_q && empty && fb_toggle_i == fb_toggle_q;

endmodule
