`timescale 1ns / 1fs

module tb_rule;

  string table_path;

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
    if (search_rule::load(table_path) != 0) $fatal(1, "table rejected");

    for (int code = 0; code < search_rule::CODES; code++)
      $display("code %0d count %.4f", code, search_rule::ideal_count(code));
    $display("allowed %s", search_rule::code_list(search_rule::allowed_codes()));
    $finish;
  end

endmodule
