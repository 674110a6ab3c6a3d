`timescale 1ns / 1fs

// ck_p from the table at the present code, and the prescaler held at state 0 while
// en_core is low, as its reset is en_core inverted
module oscillator (
    input  logic [3:0] band,
    input  logic       en_core,
    output logic       ck_p,
    output logic       ck_div8
);

  real        start_delay_ns = 0.0;
  bit         dead = 1'b0;
  logic [2:0] state = '0;
  int         div_edges = 0;
  real        half_ns;

  initial ck_p = 1'b0;
  initial ck_div8 = 1'b0;

  initial forever begin
    wait (en_core === 1'b1 && !dead);
    #(start_delay_ns);
    while (en_core === 1'b1) begin
      if ($isunknown(band)) $fatal(1, "oscillator: band unknown at %t", $realtime);
      half_ns = 0.5e9 / search_rule::frequency_hz[band];
      ck_p = 1'b1;
      #(half_ns);
      ck_p = 1'b0;
      #(half_ns);
    end
  end

  always @(posedge ck_p or negedge en_core)
    if (en_core !== 1'b1) state <= '0;
    else state <= state + 1'b1;

  always @(state) ck_div8 = state[2];

  always @(posedge ck_div8) div_edges++;

endmodule
