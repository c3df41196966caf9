// Reset test of moolark_cal in Icarus: out_bus bits left X or Z after reset
`timescale 1ns / 1ps

module cal_reset_tb;

  localparam time PERIOD = 1000;
  localparam int THRESHOLD = 37;

  // Every input is defined from time zero. The EN clear is edge-triggered in simulation, so with EN low from
  // the start and no clock edge the registers would stay X, while in silicon the flip-flops clear on the level.
  // We therefore reset each copy by one of the two events that can follow: the clock running with EN low, or EN
  // raised and dropped with the clock stopped.
  logic clk = 1'b0, en_running = 1'b0, en_stopped = 1'b0, cmp = 1'b0;
  logic stopped_clk = 1'b0;
  wire [8:0] running_out, stopped_out;

  moolark_cal running (.in_bus({cmp, en_running, clk}), .out_bus(running_out));
  moolark_cal stopped (.in_bus({1'b0, en_stopped, stopped_clk}), .out_bus(stopped_out));

  logic [8:0] running_unknown = '0, stopped_unknown = '0;
  int cycles = 0, state_errors = 0;

  function automatic logic [8:0] unknown_bits(logic [8:0] bus);
    for (int bit_index = 0; bit_index < 9; bit_index++) unknown_bits[bit_index] = $isunknown(bus[bit_index]);
  endfunction

  // 1 MHz clock, first rising edge at 500 ns
  always #(PERIOD / 2) clk = !clk;

  // comparator: decides on the rising edge of CLK and cmp_en, cleared while cmp_en is low
  wire cmp_en = running_out[7];
  always @(posedge clk) if (cmp_en) #20 cmp = running_out[5:0] <= THRESHOLD;
  always @(negedge cmp_en) cmp = 1'b0;

  // checked just before each rising edge, once the first falling edge has passed
  always @(posedge clk) begin
    #(PERIOD - 1);
    if ($time > PERIOD) running_unknown |= unknown_bits(running_out);
  end

  initial begin
    // clock running with EN low
    #(2 * PERIOD + 100);
    if (running_out !== 9'b0_0_1_100000) begin
      $display("running copy after reset: %b", running_out);
      state_errors++;
    end

    // a whole calibration and a few cycles after done must stay free of X
    en_running = 1'b1;
    while (running_out[8] !== 1'b1 && cycles < 20) begin
      @(negedge clk);
      cycles++;
    end
    #(3 * PERIOD);

    // clock stopped, EN raised and dropped
    #100 en_stopped = 1'b1;
    #100 en_stopped = 1'b0;
    #10 stopped_unknown = unknown_bits(stopped_out);
    if (stopped_out !== 9'b0_0_1_100000) begin
      $display("stopped copy after reset: %b", stopped_out);
      state_errors++;
    end

    // A wrong reset value ends the run with an error, while the search itself is left to the logic bench.
    $display("reset_unknown_outputs = %0d", $countones(running_unknown) + $countones(stopped_unknown));
    if (state_errors != 0) $fatal(1, "wrong reset value in %0d of the two copies", state_errors);
    $finish;
  end

endmodule
