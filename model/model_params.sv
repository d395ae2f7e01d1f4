// Model parameter file

`timescale 1ns / 1ps

package model_params;

  localparam int STEPS = 10;
  localparam int LA_POINTS = 5;
  localparam int HA_POINTS = 2;
  localparam int LEAK_POINTS = 2;

  bit file_checked = 1'b0;

  // Name the parameter file
  function automatic string file_name();
    string name;
    if (!$value$plusargs("params=%s", name)) $fatal(1, "model: no parameter file, give +params=FILE");
    return name;
  endfunction

  // Drop the comment of a line
  function automatic string strip(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        if (i == 0) return "";
        return line.substr(0, i - 1);
      end
    return line;
  endfunction

  // Split a line into its fields
  // Returns the number of fields up to three, and 0 for a blank line.
  function automatic int field_count(input string line);
    string first;
    string second;
    string third;
    int    fields;
    fields = $sscanf(strip(line), "%s %s %s", first, second, third);
    return fields < 0 ? 0 : fields;
  endfunction

  // Keep the count of every $sscanf, because Icarus skips one that is cast to void
  function automatic string field(input string line, input int index);
    string first;
    string second;
    string third;
    int    fields;
    fields = $sscanf(strip(line), "%s %s %s", first, second, third);
    if (index == 1) return first;
    return second;
  endfunction

  // Parse a number, refusing trailing text and anything not finite
  function automatic bit is_real(input string text);
    string extra;
    real   number;
    if ($sscanf(text, "%f%s", number, extra) != 1) return 0;
    return number == number && number - number == 0.0;
  endfunction

  function automatic real to_real(input string text);
    real number;
    int  fields;
    fields = $sscanf(text, "%f", number);
    return number;
  endfunction

  function automatic bit is_int(input string text);
    string extra;
    int    number;
    return $sscanf(text, "%d%s", number, extra) == 1;
  endfunction

  function automatic int to_int(input string text);
    int number;
    int fields;
    fields = $sscanf(text, "%d", number);
    return number;
  endfunction

  // Return k for a name of the form prefix<k>, k >= 1, and 0 otherwise
  function automatic int index_of(input string name, input string prefix);
    string rest;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return 0;
    rest = name.substr(prefix.len(), name.len() - 1);
    if (rest[0] == "0") return 0;
    for (int i = 0; i < rest.len(); i++)
      if (rest[i] < "0" || rest[i] > "9") return 0;
    return rest.atoi();
  endfunction

  function automatic bit in_table(input string name, input string prefix, input int size);
    return index_of(name, prefix) >= 1 && index_of(name, prefix) <= size;
  endfunction

  function automatic bit known(input string name);
    if (name == "vref" || name == "r_source" || name == "c_top" || name == "temperature_k") return 1;
    if (name == "noise_la" || name == "noise_ha" || name == "seed") return 1;
    if (index_of(name, "ron_v_") > 0 || index_of(name, "ron_") > 0) return 1;
    if (in_table(name, "step_p_", STEPS) || in_table(name, "step_n_", STEPS)) return 1;
    if (in_table(name, "offset_la_cm_", LA_POINTS) || in_table(name, "offset_la_", LA_POINTS))
      return 1;
    if (in_table(name, "offset_ha_cm_", HA_POINTS) || in_table(name, "offset_ha_", HA_POINTS))
      return 1;
    if (in_table(name, "leak_v_", LEAK_POINTS) || in_table(name, "leak_rate_", LEAK_POINTS))
      return 1;
    return 0;
  endfunction

  // Check every line of the file, once, before the first value is read
  // Every line must be a known name and one finite value, each name once, so a typo or a cut-off
  // file stops the run instead of leaving a value at zero.
  function automatic void check_file();
    string path;
    string line;
    string name;
    string text;
    string seen [$];
    int    descriptor;
    int    number;
    int    ron_points;
    int    ron_values;
    if (file_checked) return;
    file_checked = 1'b1;
    path = file_name();
    descriptor = $fopen(path, "r");
    if (descriptor == 0) $fatal(1, "model: cannot open parameter file %s", path);
    number = 0;
    ron_points = 0;
    ron_values = 0;
    while ($fgets(line, descriptor)) begin
      number++;
      case (field_count(line))
        0: continue;
        2: ;
        default: $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);
      endcase
      name = field(line, 1);
      text = field(line, 2);
      if (!known(name)) $fatal(1, "model: %s line %0d: unknown parameter %s", path, number, name);
      foreach (seen[i])
        if (seen[i] == name) $fatal(1, "model: %s line %0d: %s given twice", path, number, name);
      seen.push_back(name);
      if (name == "seed" && !is_int(text))
        $fatal(1, "model: %s line %0d: seed %s is not a whole number", path, number, text);
      if (name != "seed" && !is_real(text))
        $fatal(1, "model: %s line %0d: %s value %s is not a finite number", path, number, name, text);
      if (index_of(name, "ron_v_") > 0) ron_points++;
      else if (index_of(name, "ron_") > 0) ron_values++;
    end
    $fclose(descriptor);
    if (ron_points < 2)
      $fatal(1, "model: %s holds %0d on-resistance points, at least 2 are needed", path, ron_points);
    if (ron_values != ron_points)
      $fatal(1, "model: %s holds %0d on-resistance levels and %0d values", path, ron_points, ron_values);
  endfunction

  // Read one value
  function automatic string text_value(input string name);
    string path;
    string line;
    int    descriptor;
    check_file();
    path = file_name();
    descriptor = $fopen(path, "r");
    if (descriptor == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while ($fgets(line, descriptor))
      if (field_count(line) == 2 && field(line, 1) == name) begin
        $fclose(descriptor);
        return field(line, 2);
      end
    $fclose(descriptor);
    $fatal(1, "model: parameter %s missing from %s", name, path);
    return "";
  endfunction

  function automatic real real_value(input string name);
    string text;
    text = text_value(name);
    if (!is_real(text)) $fatal(1, "model: %s value %s is not a finite number", name, text);
    return to_real(text);
  endfunction

  function automatic int int_value(input string name);
    string text;
    text = text_value(name);
    if (!is_int(text)) $fatal(1, "model: %s value %s is not a whole number", name, text);
    return to_int(text);
  endfunction

  // Count the points of a table, prefix_1 to prefix_N
  function automatic int table_size(input string prefix);
    string path;
    string line;
    int    descriptor;
    int    size;
    check_file();
    path = file_name();
    descriptor = $fopen(path, "r");
    if (descriptor == 0) $fatal(1, "model: cannot open parameter file %s", path);
    size = 0;
    while ($fgets(line, descriptor))
      if (field_count(line) == 2 && index_of(field(line, 1), prefix) > 0) size++;
    $fclose(descriptor);
    return size;
  endfunction

endpackage
