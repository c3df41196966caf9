// Sequencer of the trim search, shared by moolark_cal and moolark_column_cal.
// EN is brought in through two flip-flops on the rising clock edge, and after one cycle for the bias and VS to
// settle the six code bits are broadcast from the MSB as the trial pattern, one a cycle with decide high.
// Everything behind the synchroniser moves on the falling edge, so the DAC gets half a cycle before each
// comparator decision and cmp_en never moves while CLK is high.
// The switches open one cycle before done rises, and EN low clears the whole search.

module moolark_cal_sequencer (
    input  logic       clk,
    input  logic       en,
    output logic       en_sync,
    output logic       decide,
    output logic [5:0] trial,
    output logic       cal,
    output logic       cmp_en,
    output logic       done
);

  // enable synchroniser
  logic en_meta;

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

  // The falling-edge registers are cleared by en_sync rather than by EN itself. en_sync is released by a rising
  // edge, half a cycle before these registers next clock, so the release is timed like any other path.
  always_ff @(negedge clk or negedge en_sync)
    if (!en_sync) begin
      state     <= IDLE;
      bits_done <= 3'd0;
    end else begin
      case (state)
        IDLE:   state <= SETTLE;
        SETTLE: state <= SEARCH;

        SEARCH: begin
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
  assign decide = (state == SEARCH);
  assign cmp_en = (state == SEARCH);
  assign cal    = (state == IDLE || state == SETTLE || state == SEARCH);
  assign done   = (state == FINISHED);

endmodule
