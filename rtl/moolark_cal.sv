// Successive-approximation search for the shared-node trim code.
// moolark_cal_sequencer synchronises EN, waits one cycle for the bias and VS to settle and then tests the six code
// bits from the MSB, and we keep a bit when the comparator says VS is above its target.
// The switches open one cycle before done rises, so that the channel has settled when done tells the user so.
// EN low clears the whole block, so every enable starts a fresh search from mid-scale.

module moolark_cal (
    input  logic [2:0] in_bus,
    output logic [8:0] out_bus
);

  logic clk, en, cmp;
  assign {cmp, en, clk} = in_bus;

  logic [5:0] code;
  logic       cal, cmp_en, done;
  assign out_bus = {done, cmp_en, cal, code};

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

  // kept bits, on the decision edges
  logic [5:0] kept;

  always_ff @(negedge clk or negedge en_sync)
    if (!en_sync) begin
      kept <= 6'b000000;
    end else if (decide && cmp) begin
      kept <= kept | trial;
    end

  assign code = kept | trial;

endmodule
