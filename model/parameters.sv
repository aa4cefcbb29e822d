`timescale 1ps/1fs

package parameters;

  real entries[string][$];
  bit loaded;

  // lines of "name count value ...", from the file named by +parameters=
  function automatic void load();
    string path;
    string name;
    int file;
    int count;
    real number;
    if (loaded) return;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%s %d", name, count) == 2) begin
      real row[$];
      for (int i = 0; i < count; i++) begin
        if ($fscanf(file, "%f", number) != 1) $fatal(1, "%s: %s ends after %0d values", path, name, i);
        row.push_back(number);
      end
      entries[name] = row;
    end
    if (!$feof(file)) $fatal(1, "%s: unreadable line after %0d entries", path, entries.num());
    $fclose(file);
    loaded = 1;
  endfunction

  function automatic bit present(string name);
    load();
    return entries.exists(name);
  endfunction

  function automatic int count(string name);
    load();
    if (!entries.exists(name)) $fatal(1, "parameter %s missing", name);
    return entries[name].size();
  endfunction

  function automatic real value(string name, int index = 0);
    if (index >= count(name)) $fatal(1, "parameter %s has no entry %0d", name, index);
    return entries[name][index];
  endfunction

  // cubic hermite through knots x, y with slopes, straight beyond the ends
  class curve;
    real x[$];
    real y[$];
    real slope[$];

    function new(string name);
      for (int i = 0; i < count({name, ".x"}); i++) begin
        x.push_back(value({name, ".x"}, i));
        y.push_back(value({name, ".y"}, i));
        slope.push_back(value({name, ".slope"}, i));
      end
      if (x.size() < 2) $fatal(1, "curve %s has fewer than two knots", name);
    endfunction

    function real at(real point);
      int last = x.size() - 1;
      int i = 0;
      real h, s;
      if (point <= x[0]) return y[0] + slope[0] * (point - x[0]);
      if (point >= x[last]) return y[last] + slope[last] * (point - x[last]);
      while (point >= x[i + 1]) i++;
      h = x[i + 1] - x[i];
      s = (point - x[i]) / h;
      return (2 * s ** 3 - 3 * s ** 2 + 1) * y[i] + (s ** 3 - 2 * s ** 2 + s) * h * slope[i]
           + (3 * s ** 2 - 2 * s ** 3) * y[i + 1] + (s ** 3 - s ** 2) * h * slope[i + 1];
    endfunction
  endclass

endpackage
