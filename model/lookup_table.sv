// Piecewise-linear table

`timescale 1ns / 1ps

module lookup_table #(
    parameter string LEVEL = "ron_v_",
    parameter string VALUE = "ron_",
    parameter int    POINTS = 0,
    parameter bit    POSITIVE = 1'b0
) ();

  import model_params::*;

  real levels [];
  real values [];

  // Read the points, as many as the file holds when POINTS is 0
  initial begin
    int size;
    size = POINTS > 0 ? POINTS : table_size(LEVEL);
    if (size < 2) $fatal(1, "model: table %s holds %0d points, at least 2 are needed", LEVEL, size);
    levels = new[size];
    values = new[size];
    foreach (levels[k]) begin
      levels[k] = real_value($sformatf("%s%0d", LEVEL, k + 1));
      values[k] = real_value($sformatf("%s%0d", VALUE, k + 1));
      if (k > 0 && levels[k] <= levels[k - 1]) $fatal(1, "model: %s%0d must lie above %s%0d", LEVEL, k + 1, LEVEL, k);
      if (POSITIVE && values[k] < 0.0) $fatal(1, "model: %s%0d must not be negative", VALUE, k + 1);
    end
  end

  // Interpolate linearly, held flat past either end
  function real at(input real level);
    int last;
    last = levels.size() - 1;
    if (level <= levels[0]) return values[0];
    if (level >= levels[last]) return values[last];
    for (int k = 1; k <= last; k++)
      if (level <= levels[k])
        return values[k - 1] + (values[k] - values[k - 1]) * (level - levels[k - 1]) / (levels[k] - levels[k - 1]);
    return values[last];
  endfunction

endmodule
