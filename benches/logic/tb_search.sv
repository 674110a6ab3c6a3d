`timescale 1ns / 1fs

module tb_search;

  localparam real REF_PERIOD_NS = search_rule::REF_PERIOD_NS;
  localparam int  DONE_LIMIT_CYCLES = 320;
  localparam int  HOLD_CYCLES = 64;

  logic       ref_clk = 1'b0;
  logic       en = 1'b0;
  logic       rst_n;
  logic [3:0] band;
  logic       en_reg;
  logic       en_core;
  logic       done;
  logic       ck_p;
  logic       ck_div8;
  bit         configured = 1'b0;

  string      name;
  string      table_path;
  string      event_kind;
  int         anchor_code;
  real        anchor_hz;
  int         scaled;
  real        late_ns;
  real        ref_phase_ns;
  int         seed;
  int         event_cycle;
  int         cycle = 0;
  int         restart_cycle;
  int         done_cycle;
  real        en_ns;
  real        done_ns;
  logic [15:0] allowed;
  bit         timed_out;
  bit         moved;
  logic [3:0] held;
  logic [3:0] band_before;
  logic [6:0] count_before;
  string      trials = "";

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

  // case settings
  initial begin
    if (!$value$plusargs("name=%s", name)) name = "unnamed";
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
    if (!$value$plusargs("anchor_code=%d", anchor_code)) anchor_code = -1;
    if (!$value$plusargs("anchor_hz=%f", anchor_hz)) anchor_hz = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("late_ns=%f", late_ns)) late_ns = 0.0;
    if (!$value$plusargs("event=%s", event_kind)) event_kind = "none";
    if (!$value$plusargs("event_cycle=%d", event_cycle)) event_cycle = 120;
    if (event_kind != "none" && event_kind != "reset" && event_kind != "en_toggle"
        && event_kind != "no_start")
      $fatal(1, "unknown +event=%s", event_kind);
    if (search_rule::load(table_path) != 0) $fatal(1, "table rejected");

    // the whole table scaled so that one code runs at the given frequency
    if (anchor_code >= 0) begin
      if (anchor_code >= search_rule::CODES || !(anchor_hz > 0.0)) $fatal(1, "bad anchor");
      scaled = search_rule::rescale(anchor_hz / search_rule::frequency_hz[anchor_code]);
    end
    allowed = (event_kind == "no_start") ? 16'h0001 : search_rule::allowed_codes();

    void'($urandom(seed));
    ref_phase_ns = REF_PERIOD_NS * ($urandom() % 1000) / 1000.0;
    osc.start_delay_ns = late_ns + REF_PERIOD_NS * ($urandom() % 1000) / 1000.0;
    osc.dead = (event_kind == "no_start");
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

  always @(posedge ref_clk) cycle <= cycle + 1;

  // trial code and count, logged as the counter is cleared
  always @(posedge ref_clk) begin
    band_before = band;
    count_before = dut.count_read;
  end

  always @(posedge dut.clear)
    if (en_core === 1'b1) trials = {trials, $sformatf(" %0d:%0d", band_before, count_before)};

  // stimulus
  initial begin
    rst_n = 1'b0;
    #0.1;
    repeat (4) @(posedge ref_clk);
    #1.0 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #2.0 en = 1'b1;
    en_ns = $realtime;
    restart_cycle = cycle;

    if (event_kind == "reset") begin
      wait (cycle == restart_cycle + event_cycle);
      #1.5 rst_n = 1'b0;
      repeat (3) @(posedge ref_clk);
      #1.5 rst_n = 1'b1;
      en_ns = $realtime;
      restart_cycle = cycle;
      trials = "";
    end else if (event_kind == "en_toggle") begin
      wait (cycle == restart_cycle + event_cycle);
      #2.5 en = 1'b0;
      repeat (5) @(posedge ref_clk);
      #2.5 en = 1'b1;
      en_ns = $realtime;
      restart_cycle = cycle;
      trials = "";
    end

    timed_out = 1'b0;
    fork : wait_done
      begin
        wait (done === 1'b1);
        disable wait_done;
      end
      begin
        wait (cycle == restart_cycle + DONE_LIMIT_CYCLES);
        timed_out = 1'b1;
        disable wait_done;
      end
    join

    if (timed_out) begin
      $display("result %s timeout allowed %s band %b done %b after %0d cycles", name,
               search_rule::code_list(allowed), band, done, DONE_LIMIT_CYCLES);
      $finish;
    end

    done_ns = $realtime - en_ns;
    done_cycle = cycle;
    held = band;
    moved = 1'b0;
    fork : watch_hold
      forever begin
        @(band or done);
        moved = 1'b1;
      end
      begin
        wait (cycle == done_cycle + HOLD_CYCLES);
        disable watch_hold;
      end
    join

    $display("result %s allowed %s code %0d done %b moved %b done_ns %.1f trials%s verdict %s",
             name, search_rule::code_list(allowed), held, done, moved, done_ns, trials,
             (!$isunknown(held) && allowed[held] && done === 1'b1 && !moved) ? "pass" : "miss");
    $finish;
  end

endmodule
