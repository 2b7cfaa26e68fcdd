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

  // Count each update as its calibrating firing starts, so that coarse never moves while a pump pulse is high.
  // A skipped update does not count, so that the coarse window still holds 80 coarse steps.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      updates_a <= '0;
      updates_b <= '0;
      coarse_a  <= 1'b1;
      coarse_b  <= 1'b1;
    end else if (next_cycle == LAST_CYCLE && !saturated) begin
      if (!odd) begin
        if (updates_a == COARSE_UPDATES)
          coarse_a <= 1'b0;
        else
          updates_a <= updates_a + 7'd1;
      end else begin
        if (updates_b == COARSE_UPDATES)
          coarse_b <= 1'b0;
        else
          updates_b <= updates_b + 7'd1;
      end
    end
  end

  // Capture decisions on the falling edge
  logic       decision;
  logic [8:0] down;
  logic       short_set;
  logic       pump_set;

  assign decision = clk_a ? cmp_a : cmp_b;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sample        <= 1'b0;
      short_set     <= 1'b0;
      pump_set      <= 1'b0;
      up            <= '0;
      down          <= '0;
      last_decision <= 1'b0;
    end else begin
      sample    <= cycle == 4'd0;
      short_set <= late;
      pump_set  <= last_cycle && !saturated;

      for (int i = 0; i < 9; i++) begin
        if (cycle == 4'd0) begin
          up[i]   <= 1'b0;
          down[i] <= 1'b0;
        end else if (cycle == 4'(10 - i)) begin
          up[i]   <= decision;
          down[i] <= !decision;
        end
      end

      if (cycle == 4'd11)
        last_decision <= decision;
    end
  end

  // Gate half-cycle pulses
  // Each gate pairs a falling-edge register with rising-edge state. Only one of its inputs moves at any clock edge, so the outputs cannot glitch.
  assign short  = short_set & late;
  assign pump_a = pump_set & clk_a;
  assign pump_b = pump_set & clk_b;

  // Drive the DAC
  assign dp_h = up & {9{active}};
  assign dn_l = ~(up & {9{active}});
  assign dn_h = down & {9{active}};
  assign dp_l = ~(down & {9{active}});

endmodule
