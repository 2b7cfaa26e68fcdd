// SAR controller

`timescale 1ns / 1ps

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp_a,
  input  logic       cmp_b,
  output logic       sample,
  output logic       short,
  output logic       clk_a,
  output logic       clk_b,
  output logic       pump_a,
  output logic       pump_b,
  output logic       coarse_a,
  output logic       coarse_b,
  output logic [8:0] dp_h,
  output logic [8:0] dp_l,
  output logic [8:0] dn_h,
  output logic [8:0] dn_l,
  output logic [9:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd12;
  localparam logic [6:0] COARSE_UPDATES = 7'd80;

  // Reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Cycle counter and conversion parity
  logic [3:0] cycle;
  logic       odd;
  logic       last_cycle;
  logic [3:0] next_cycle;
  logic       next_odd;
  logic       next_fire_x;
  logic       next_fire_y;

  assign last_cycle  = cycle == LAST_CYCLE;
  assign next_cycle  = last_cycle ? 4'd0 : cycle + 4'd1;
  assign next_odd    = odd ^ last_cycle;
  assign next_fire_x = next_cycle >= 4'd2 && !next_cycle[0];
  assign next_fire_y = next_cycle >= 4'd3 && next_cycle <= 4'd11 && next_cycle[0];

  // Rising-edge state
  logic       late;
  logic       active;
  logic [7:0] bit_open;
  logic       select_a;
  logic       calibrate_a;
  logic       calibrate_b;
  logic [8:0] up;
  logic       last_decision;

  // The counter rests in the last cycle during reset, so the first edge after release opens cycle 0 of an even conversion.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle  <= LAST_CYCLE;
      odd    <= 1'b1;
      clk_a  <= 1'b0;
      clk_b  <= 1'b0;
      late   <= 1'b0;
      active <= 1'b0;
      valid  <= 1'b0;
      data   <= '0;
      bit_open    <= '0;
      select_a    <= 1'b0;
      calibrate_a <= 1'b0;
      calibrate_b <= 1'b0;
    end else begin
      cycle  <= next_cycle;
      odd    <= next_odd;
      clk_a  <= next_odd ? next_fire_y : next_fire_x;
      clk_b  <= next_odd ? next_fire_x : next_fire_y;
      late   <= next_cycle >= 4'd11;
      active <= next_cycle != 4'd0;
      valid  <= next_cycle == LAST_CYCLE;
      if (next_cycle == LAST_CYCLE)
        data <= {up, last_decision};

      for (int i = 0; i < 8; i++)
        bit_open[i] <= next_cycle >= 4'(10 - i);

      // A fires in the even cycles of an even conversion and in the odd cycles of an odd one
      select_a    <= next_cycle[0] == next_odd;
      calibrate_a <= next_cycle == LAST_CYCLE && !next_odd;
      calibrate_b <= next_cycle == LAST_CYCLE && next_odd;
    end
  end

  // Flag a saturated conversion
  // A code of 0 or 1023 can leave the top plates apart by far more than one LSB, which the short
  // cannot settle before the calibrating firing, so that conversion moves no pump. X still fires
  // on the shorted plates and its decision is dropped, so the plates, the supplies and the clock
  // sequence see every conversion alike. The decisions stay in place from 11.5 T to cycle 0.
  logic saturated;

  assign saturated = &{up, last_decision} || ~|{up, last_decision};

  // Count calibration updates
  logic [6:0] updates_a;
  logic [6:0] updates_b;
  logic       fine_a;
  logic       fine_b;

  // Store the flags inverted, because the kit's set flip-flops are about 0.5 ns slower than its reset
  // flip-flops at ss_n40C_1v60.
  assign coarse_a = !fine_a;
  assign coarse_b = !fine_b;

  // Count each update as its calibrating firing starts, so that coarse never moves while a pump pulse is high.
  // A skipped update does not count, so that the coarse window still holds 80 coarse steps.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      updates_a <= '0;
      updates_b <= '0;
      fine_a    <= 1'b0;
      fine_b    <= 1'b0;
    end else if (next_cycle == LAST_CYCLE && !saturated) begin
      if (!odd) begin
        if (updates_a == COARSE_UPDATES)
          fine_a <= 1'b1;
        else
          updates_a <= updates_a + 7'd1;
      end else begin
        if (updates_b == COARSE_UPDATES)
          fine_b <= 1'b1;
        else
          updates_b <= updates_b + 7'd1;
      end
    end
  end

  // Capture decisions on the falling edge
  logic       decision;
  logic [8:0] down;
  logic       short_set;
  logic       pump_set_a;
  logic       pump_set_b;
  logic [8:0] take;
  logic [8:0] take_a;
  logic [8:0] take_b;
  logic [8:0] keep;

  // Select the comparator from its own register, so that clk_a and clk_b each drive their port alone
  assign decision = select_a ? cmp_a : cmp_b;

  // Decode the capture before the decisions arrive
  // The decisions come late in the cycle, so each capture is a sum of products in which cmp_a and
  // cmp_b pass one gate. A register that is neither taken nor cleared in cycle 0 keeps its value.
  always_comb begin
    for (int i = 0; i < 9; i++) begin
      take[i]   = cycle == 4'(10 - i);
      take_a[i] = take[i] && select_a;
      take_b[i] = take[i] && !select_a;
      keep[i]   = !take[i] && active;
    end
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sample        <= 1'b0;
      short_set     <= 1'b0;
      pump_set_a    <= 1'b0;
      pump_set_b    <= 1'b0;
      up            <= '0;
      down          <= '0;
      last_decision <= 1'b0;
    end else begin
      sample    <= cycle == 4'd0;
      short_set <= late;
      pump_set_a <= last_cycle && !saturated && !odd;
      pump_set_b <= last_cycle && !saturated && odd;

      up   <= take_a & {9{cmp_a}} | take_b & {9{cmp_b}} | keep & up;
      down <= take_a & {9{!cmp_a}} | take_b & {9{!cmp_b}} | keep & down;

      if (cycle == 4'd11)
        last_decision <= decision;
    end
  end

  // Gate half-cycle pulses
  // Each gate pairs a falling-edge register with rising-edge state. Only one of its inputs moves at any clock edge, so the outputs cannot glitch.
  assign short  = short_set & late;
  assign pump_a = pump_set_a & calibrate_a;
  assign pump_b = pump_set_b & calibrate_b;

  // Drive the DAC
  // Each bit has its own gate, which closes at cycle 0 and opens before the bit's first capture, so that
  // no register drives more than four DAC gates. Bit 8 is captured in cycle 2 and takes active.
  logic [8:0] bit_gate;

  assign bit_gate = {active, bit_open};
  assign dp_h = up & bit_gate;
  assign dn_l = ~(up & bit_gate);
  assign dn_h = down & bit_gate;
  assign dp_l = ~(down & bit_gate);

endmodule
