// Calibration controller of the column: one trim search for every channel at once.
// A single moolark_cal_sequencer broadcasts the bit under test, so the whole column is done in the same cycles as
// one channel. Each channel's slice keeps that bit of its shared-node code when its comparator says VS is above
// the target, and of its threshold code when its discriminator fires, because a HIT while cal is high means the
// threshold still sits above the baseline and falls as the code rises.

module moolark_column_cal #(
    parameter int CHANNELS = 64
) (
    input  logic                  clk,
    input  logic                  en,
    input  logic [  CHANNELS-1:0] cmp,
    input  logic [  CHANNELS-1:0] hit,
    output logic [6*CHANNELS-1:0] code,
    output logic [6*CHANNELS-1:0] thr,
    output logic                  cal,
    output logic                  cmp_en,
    output logic                  done
);

  logic       en_sync, decide;
  logic [5:0] trial;

  moolark_cal_sequencer sequencer (
      .clk,
      .en,
      .en_sync,
      .decide,
      .trial,
      .cal,
      .cmp_en,
      .done
  );

  // one slice a channel
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : slice
    logic [5:0] code_kept, thr_kept;

    always_ff @(negedge clk or negedge en_sync)
      if (!en_sync) begin
        code_kept <= 6'b000000;
        thr_kept  <= 6'b000000;
      end else if (decide) begin
        if (cmp[channel]) code_kept <= code_kept | trial;
        if (hit[channel]) thr_kept <= thr_kept | trial;
      end

    assign code[6*channel+:6] = code_kept | trial;
    assign thr[6*channel+:6]  = thr_kept | trial;
  end

endmodule
