// Reader of the model parameter file: one "name value" a line, '#' starts a comment line.
package model_params;
  function automatic real get(input string name);
    string path, line, key;
    real   value;
    int    fd, fields;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_params: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_params: cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f", key, value);
      if (fields != 2) $fatal(1, "model_params: unreadable line in %s: %s", path, line);
      if (key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "model_params: %s has no %s", path, name);
    return 0.0;
  endfunction
endpackage
