// Enable controller that starts the regulator, waits for the ring to settle and gates its clock.
module nap_ctrl #(
  parameter int COUNT = 80  // ring cycles from the synchroniser to ready
) (
  input  logic en,
  input  logic por_n,
  input  logic clk_ls,
  output logic reg_en,
  output logic gclk,
  output logic ready
);

  localparam int COUNT_BITS = $clog2(COUNT);
  localparam logic [COUNT_BITS-1:0] LAST_BINARY = COUNT_BITS'(COUNT - 1);
  localparam logic [COUNT_BITS-1:0] LAST = LAST_BINARY ^ (LAST_BINARY >> 1);  // Gray code of COUNT - 1

  logic en_meta, en_sync;
  logic running;
  logic [COUNT_BITS-1:0] count;
  logic count_clk, count_enable, gate_enable, busy;

  // SYNCHRONISER
  always_ff @(posedge clk_ls or negedge por_n)
    if (!por_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // RING ENABLE
  // reg_en stays high after en falls until every flop is back at its reset value, so the
  // ring never stops with a count or an open gate in the flops.
  assign busy = en_meta | en_sync | ready | (count != '0);

  always_ff @(posedge clk_ls or negedge por_n)
    if (!por_n) running <= 1'b0;
    else        running <= busy;

  assign reg_en = en | running;

  // READY COUNTER
  // The count is Gray coded, so a poor edge while the rail ramps can move one bit at most.
  function automatic logic [COUNT_BITS-1:0] gray_next(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    binary = binary + 1'b1;
    return binary ^ (binary >> 1);
  endfunction

  assign count_enable = en_sync ? !ready : (ready | (count != '0));

  sky130_fd_sc_hd__dlclkp_4 count_gate (  // drives the eight counter flops
    .GATE(count_enable),
    .CLK (clk_ls),
    .GCLK(count_clk)
  );

  always_ff @(posedge count_clk or negedge por_n)
    if (!por_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!en_sync) begin
      count <= '0;
      ready <= 1'b0;
    end else if (count == LAST) begin
      ready <= 1'b1;
    end else begin
      count <= gray_next(count);
    end

  // CLOCK GATE
  assign gate_enable = ready & en_sync;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GATE(gate_enable),
    .CLK (clk_ls),
    .GCLK(gclk)
  );

endmodule
