// Successive-approximation search for the shared-node trim code.
// EN is brought in through two flip-flops on the rising clock edge, then we wait one cycle for the bias and VS to
// settle and test the six code bits from the MSB, keeping a bit when the comparator says VS is above its target.
// The switches open one cycle before done rises, so that the channel has settled when done tells the user so.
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
  // The state is Gray-coded and synthesis keeps that encoding, so the decoded outputs below never glitch.
  // All zeros is the reset state: Verilator starts every register at zero, and the outputs are then right even
  // before the first clock edge.
  typedef enum logic [2:0] {
    IDLE     = 3'b000,
    SETTLE   = 3'b001,
    SEARCH   = 3'b011,
    RELEASE  = 3'b010,
    FINISHED = 3'b110
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  logic [2:0] bits_done;
  logic [5:0] kept, trial;

  // The falling-edge registers are cleared by en_sync rather than by EN itself. en_sync is released by a rising
  // edge, half a cycle before these registers next clock, so the release is timed like any other path.
  always_ff @(negedge clk or negedge en_sync)
    if (!en_sync) begin
      state     <= IDLE;
      bits_done <= 3'd0;
      kept      <= 6'b000000;
    end else begin
      case (state)
        IDLE:   state <= SETTLE;
        SETTLE: state <= SEARCH;

        SEARCH: begin
          if (cmp) kept <= kept | trial;

          if (bits_done == 3'd5) state <= RELEASE;
          else bits_done <= bits_done + 3'd1;
        end

        RELEASE:  state <= FINISHED;
        FINISHED: ;
        default:  state <= IDLE;
      endcase
    end

  // outputs
  assign trial  = (state == RELEASE || state == FINISHED) ? 6'b000000 : 6'b100000 >> bits_done;
  assign code   = kept | trial;
  assign cmp_en = (state == SEARCH);
  assign cal    = (state == IDLE || state == SETTLE || state == SEARCH);
  assign done   = (state == FINISHED);

endmodule
