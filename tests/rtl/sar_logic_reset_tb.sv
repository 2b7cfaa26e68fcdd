// SAR controller reset test

`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real PERIOD = 15.38;
  localparam int RESET_CYCLES = 4;
  localparam int WATCH_CYCLES = 26;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_a = 1'b1;
  logic       cmp_b = 1'b0;
  logic       sample, short, clk_a, clk_b, pump_a, pump_b, coarse_a, coarse_b, valid;
  logic [8:0] dp_h, dp_l, dn_h, dn_l;
  logic [9:0] data;
  logic [54:0] outputs;
  logic [54:0] unknown = '0;

  sar_logic dut (.*);

  assign outputs = {valid, data, dn_l, dn_h, dp_l, dp_h, coarse_b, coarse_a, pump_b, pump_a, clk_b, clk_a,
                    short, sample};

  always #(PERIOD / 2) clk = !clk;

  // Mark every output bit that is X or Z
  task automatic watch();
    for (int i = 0; i < 55; i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
  endtask

  initial begin
    int count;
    $display("sar_logic reset test");

    // Hold reset from power-up with the clock running
    $display("reset held for %0d cycles", RESET_CYCLES);
    repeat (RESET_CYCLES) @(posedge clk);

    // Release between edges and watch two conversions
    @(negedge clk);
    #2 rst_n = 1'b1;
    $display("reset released at %0.2f ns, watching %0d cycles", $realtime, WATCH_CYCLES);
    repeat (WATCH_CYCLES) begin
      @(posedge clk);
      #1 watch();
      @(negedge clk);
      #1 watch();
    end

    count = 0;
    for (int i = 0; i < 55; i++)
      if (unknown[i]) begin
        count++;
        $display("  output bit %0d was unknown after release", i);
      end
    $display("unknown_outputs = %0d", count);
    if (count > 0)
      $fatal(1, "%0d output bits were unknown after reset release", count);
    $finish;
  end

endmodule
