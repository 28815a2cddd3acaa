// Parameter file access for the stage model.
package geotrim_params;

  // Value of NAME in the file given by +geotrim_params=FILE, one "name value" pair a line.
  // A missing file or name stops the simulation, so no parameter ever falls back to a default.
  function automatic real lookup(input string name);
    string path, key;
    real value;
    int file, count;
    if (!$value$plusargs("geotrim_params=%s", path))
      $fatal(1, "geotrim_params: no +geotrim_params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "geotrim_params: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count == 2 && key == name) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "geotrim_params: %s has no %s", path, name);
    return 0.0;
  endfunction

endpackage
