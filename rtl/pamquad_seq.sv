// Power-up sequencer that releases the Pamquad bias, doubler and PA enables in order.

`timescale 1ns / 10ps

module pamquad_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic en_bias,
    output logic en_dbl,
    output logic en_pa,
    output logic ready
);

  logic en_meta, en_sync;
  logic [1:0] ready_delay;
  logic busy, gate_open, clk_gated;

  // CLOCK GATE
  // The clock stops once en, the synchroniser and every output are low, so the
  // logic draws no switching current between frames. The latch is transparent
  // only while clk is low, so en reopens the gate without a runt pulse and the
  // first gated edge is the next rising edge of clk.
  assign busy = en | en_meta | en_sync | en_bias | en_dbl | en_pa | ready | (|ready_delay);

  always_latch begin
    if (!clk) gate_open = busy;
  end

  assign clk_gated = clk & gate_open;

  // SYNCHRONISER
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // ENABLE SEQUENCE
  // Each enable rises only after the one before it and falls only after the one
  // after it. en_pa is held one extra clock on the way down so that the
  // registered ready has already fallen when the PA is switched off.
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      en_bias <= 1'b0;
      en_dbl  <= 1'b0;
      en_pa   <= 1'b0;
    end else begin
      en_bias <= en_sync | en_dbl;
      en_dbl  <= en_sync ? en_bias : en_pa;
      en_pa   <= en_dbl & (en_sync | ready);
    end
  end

  // READY
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      ready_delay <= 2'b00;
      ready       <= 1'b0;
    end else begin
      ready_delay <= {ready_delay[0], en_pa} & {2{en_sync}};
      ready       <= ready_delay[1] & en_sync;
    end
  end

endmodule
