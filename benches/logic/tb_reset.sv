`timescale 1ns / 1fs

module tb_reset;

  localparam real REF_PERIOD_NS = search_rule::REF_PERIOD_NS;
  localparam int  RESET_CYCLES = 16;
  localparam int  DONE_LIMIT_CYCLES = 320;
  localparam int  TAIL_CYCLES = 16;

  logic       ref_clk = 1'b0;
  logic       en = 1'b0;
`ifdef RESET_FROM_DECLARATION
  logic       rst_n = 1'b0;
`else
  logic       rst_n;
`endif
  logic [3:0] band;
  logic       en_reg;
  logic       en_core;
  logic       done;
  logic       ck_p;
  logic       ck_div8;
  bit         configured = 1'b0;

  string      table_path;
  int         seed;
  real        ref_phase_ns;
  real        first_edge_ns = -1.0;
  real        known_ns = -1.0;
  real        release_ns;
  int         cycle = 0;
  int         samples = 0;
  int         unknown = 0;
  int         unknown_before_edge = 0;
  int         div_edges_in_reset = 0;
  bit         timed_out = 1'b0;
  bit         sampling = 1'b1;
  logic       last_div8;

  zt_search dut (
      .ref_clk(ref_clk),
      .ck_div8(ck_div8),
      .en     (en),
      .rst_n  (rst_n),
      .band   (band),
      .en_reg (en_reg),
      .en_core(en_core),
      .done   (done)
  );

  oscillator osc (
      .band   (band),
      .en_core(en_core),
      .ck_p   (ck_p),
      .ck_div8(ck_div8)
  );

  function automatic void sample();
    if (!sampling) return;
    samples++;
    // Icarus 13 misreads $isunknown of a concatenation, so each output is tested alone
    if ($isunknown(band) || $isunknown(en_reg) || $isunknown(en_core) || $isunknown(done)) begin
      unknown++;
      if (first_edge_ns < 0.0) unknown_before_edge++;
    end else if (known_ns < 0.0) begin
      known_ns = $realtime;
    end
  endfunction

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (search_rule::load(table_path) != 0) $fatal(1, "table rejected");
    void'($urandom(seed));
    ref_phase_ns = REF_PERIOD_NS * (1 + $urandom() % 999) / 1000.0;
    osc.start_delay_ns = REF_PERIOD_NS * ($urandom() % 1000) / 1000.0;
    configured = 1'b1;
  end

  initial begin
    wait (configured);
    #(ref_phase_ns);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD_NS / 2);
      ref_clk = 1'b0;
      #(REF_PERIOD_NS / 2);
    end
  end

  always @(posedge ref_clk) begin
    cycle <= cycle + 1;
    if (first_edge_ns < 0.0) first_edge_ns = $realtime;
  end

  // samples, each taken 1 fs after its instant so that a value set at that instant is seen
  always @(ref_clk) #1fs sample();

  always @(ck_div8) begin
    if (ck_div8 !== 1'bx && last_div8 !== 1'bx && rst_n !== 1'b1) div_edges_in_reset++;
    last_div8 = ck_div8;
    #1fs sample();
  end

  initial begin
    #1fs;
    forever begin
      sample();
      #1;
    end
  end

  // reset held with ref_clk running, then one calibration
  initial begin
`ifndef RESET_FROM_DECLARATION
    rst_n = 1'b0;
`endif
    repeat (RESET_CYCLES / 2) @(posedge ref_clk);
    #2.0 en = 1'b1;
    repeat (RESET_CYCLES / 2) @(posedge ref_clk);
    #1.0 rst_n = 1'b1;
    release_ns = $realtime;

    fork : wait_done
      begin
        wait (done === 1'b1);
        disable wait_done;
      end
      begin
        wait (cycle == RESET_CYCLES + DONE_LIMIT_CYCLES);
        timed_out = 1'b1;
        disable wait_done;
      end
    join
    repeat (TAIL_CYCLES) @(posedge ref_clk);
    sampling = 1'b0;

    $display("reset first_edge_ns %.3f known_ns %.3f release_ns %.1f", first_edge_ns, known_ns,
             release_ns);
    $display("reset samples %0d unknown %0d unknown_before_edge %0d div_edges_in_reset %0d",
             samples, unknown, unknown_before_edge, div_edges_in_reset);
    $display("reset code %0d done %b timeout %b end_ns %.1f", band, done, timed_out, $realtime);
    $finish;
  end

endmodule
