`timescale 1ns / 1fs

package search_rule;

  localparam int CODES = 16;
  localparam int TARGET_COUNT = 64;
  localparam real REF_PERIOD_NS = 6.4;
  localparam int WINDOW_CYCLES = 32;

  // guards the exact boundary against rounding of the table's last digit
  localparam real COUNT_TOLERANCE = 1.0e-6;

  real frequency_hz [CODES];

  function automatic bit space(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++) if (!space(line[i])) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit comment(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1'b1;
      if (!space(line[i])) return 1'b0;
    end
    return 1'b0;
  endfunction

  // returns the number of faults found, after printing each
  function automatic int load(input string path);
    int    fd;
    string line;
    int    line_number;
    int    codes;
    int    fields;
    int    code;
    real   hz;
    string extra;
    int    faults;

    faults = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("table error: cannot open %s", path);
      return 1;
    end

    codes = 0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (blank(line) || comment(line)) continue;
      fields = $sscanf(line, "%d %f %s", code, hz, extra);
      if (fields != 2) begin
        $display("table error: %s line %0d is not 'code frequency_hz'", path, line_number);
        faults++;
      end else if (codes >= CODES) begin
        $display("table error: %s line %0d holds more than %0d codes", path, line_number, CODES);
        faults++;
      end else if (code != codes) begin
        $display("table error: %s line %0d holds code %0d where %0d is due", path, line_number,
                 code, codes);
        faults++;
      end else if (!(hz > 1.0e8 && hz < 1.0e11)) begin
        $display("table error: %s line %0d frequency %g Hz is out of range", path, line_number, hz);
        faults++;
      end else begin
        frequency_hz[codes] = hz;
        if (codes > 0 && !(frequency_hz[codes] < frequency_hz[codes-1])) begin
          $display("table error: %s line %0d frequency does not fall with code", path,
                   line_number);
          faults++;
        end
        codes++;
      end
    end
    $fclose(fd);

    if (faults == 0 && codes != CODES) begin
      $display("table error: %s holds %0d codes, not %0d", path, codes, CODES);
      faults++;
    end
    return faults;
  endfunction

  function automatic int rescale(input real factor);
    for (int code = 0; code < CODES; code++) frequency_hz[code] = frequency_hz[code] * factor;
    return CODES;
  endfunction

  function automatic real ideal_count(input int code);
    return frequency_hz[code] / 8.0 * WINDOW_CYCLES * REF_PERIOD_NS * 1.0e-9;
  endfunction

  // every code that the search can end on when each trial count is any integer within
  // one edge of its ideal value, one bit a code
  function automatic logic [CODES-1:0] allowed_codes();
    logic [CODES-1:0] prefixes;
    logic [CODES-1:0] next;
    int               trial;
    real              count;
    int               lowest;
    int               highest;

    prefixes = 1;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      next = '0;
      for (int prefix = 0; prefix < CODES; prefix++)
        if (prefixes[prefix]) begin
          trial = prefix | (1 << bit_index);
          count = ideal_count(trial);
          lowest = int'($ceil(count - 1.0 - COUNT_TOLERANCE));
          highest = int'($floor(count + 1.0 + COUNT_TOLERANCE));
          if (highest >= TARGET_COUNT) next[trial] = 1'b1;
          if (lowest < TARGET_COUNT) next[prefix] = 1'b1;
        end
      prefixes = next;
    end
    return prefixes;
  endfunction

  function automatic string code_list(input logic [CODES-1:0] codes);
    string text;
    string separator;
    text = "{";
    separator = "";
    for (int code = 0; code < CODES; code++)
      if (codes[code]) begin
        text = {text, separator, $sformatf("%0d", code)};
        separator = ",";
      end
    text = {text, "}"};
    return text;
  endfunction

endpackage
