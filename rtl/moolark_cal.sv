// Successive-approximation search for the shared-node trim code.
// EN is brought in through two flip-flops on the rising clock edge, then we wait one cycle for the bias and VS to
// settle and test the six code bits from the MSB, keeping a bit when the comparator says VS is above its target.
// The comparator fires on the rising edge of CLK AND cmp_en, so everything behind the synchroniser changes on the
// falling edge: the DAC gets half a cycle before each decision and cmp_en never moves while CLK is high.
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

  // enable synchroniser
  logic en_meta, en_sync;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // search, on the falling edge
  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISHED
  } state_t;

  state_t     state;
  logic [2:0] bit_index;

  // The falling-edge registers are cleared by en_sync rather than by EN itself. en_sync is released by a rising
  // edge, half a cycle before these registers next clock, so the release is timed like any other path.
  always_ff @(negedge clk or negedge en_sync)
    if (!en_sync) begin
      state     <= IDLE;
      bit_index <= 3'd5;
      code      <= 6'b100000;
      cal       <= 1'b1;
      cmp_en    <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        IDLE: state <= SETTLE;

        SETTLE: begin
          state  <= SEARCH;
          cmp_en <= 1'b1;
        end

        SEARCH: begin
          if (!cmp) code[bit_index] <= 1'b0;

          if (bit_index != 3'd0) begin
            code[bit_index-3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end else begin
            state  <= FINISHED;
            cal    <= 1'b0;
            cmp_en <= 1'b0;
            done   <= 1'b1;
          end
        end

        FINISHED: ;
      endcase
    end

endmodule
