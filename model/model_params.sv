`timescale 1ps / 1fs

package model_params;

  localparam int BANDS = 8;
  localparam int MAX_POINTS = 16;

  string keys[$];
  real values[$];
  bit loaded;

  // cached for the per-edge paths
  real vdd_v;
  int ring_points;
  real ring_vctrl[MAX_POINTS];
  real ring_ghz[BANDS][MAX_POINTS];
  real ring_slope[BANDS][MAX_POINTS];
  real freq_scale;
  real drift_ppm_per_us;
  real drift_start_us;

  function automatic void read_file(string path);
    int fd;
    string line;
    string key;
    string sign;
    real number;
    int found;
    int line_number;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      found = $sscanf(line, "%s %s %f", key, sign, number);
      if (found <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (found != 3 || sign != "=") $fatal(1, "%s:%0d is not a line of key = value", path, line_number);
      keys.push_back(key);
      values.push_back(number);
    end
    $fclose(fd);
  endfunction

  function automatic bit has(string key);
    load();
    foreach (keys[i]) if (keys[i] == key) return 1;
    return 0;
  endfunction

  // the last line of a key wins, so a case file overrides the params file
  function automatic real get(string key);
    load();
    for (int i = keys.size() - 1; i >= 0; i--) if (keys[i] == key) return values[i];
    $fatal(1, "model parameter %s is missing", key);
    return 0.0;
  endfunction

  function automatic real get_or(string key, real fallback);
    load();
    for (int i = keys.size() - 1; i >= 0; i--) if (keys[i] == key) return values[i];
    return fallback;
  endfunction

  function automatic void load();
    string path;
    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    read_file(path);
    if ($value$plusargs("case=%s", path)) read_file(path);

    vdd_v = get("vdd");
    freq_scale = get_or("freq_scale", 1.0);
    drift_ppm_per_us = get_or("drift_ppm_per_us", 0.0);
    drift_start_us = get_or("drift_start_us", 0.0);

    ring_points = $rtoi(get("ring_points"));
    if (ring_points < 3 || ring_points > MAX_POINTS) $fatal(1, "ring_points must be 3 to %0d", MAX_POINTS);
    for (int i = 0; i < ring_points; i++) begin
      ring_vctrl[i] = get($sformatf("ring_vctrl%0d", i));
      if (i > 0 && ring_vctrl[i] <= ring_vctrl[i - 1]) $fatal(1, "ring_vctrl%0d does not rise", i);
    end
    for (int band = 0; band < BANDS; band++) begin
      for (int i = 0; i < ring_points; i++) begin
        ring_ghz[band][i] = get($sformatf("ring_band%0d_f%0d_ghz", band, i));
        if (ring_ghz[band][i] <= 0.0) $fatal(1, "ring_band%0d_f%0d_ghz is not positive", band, i);
      end
      hermite_slopes(band);
    end
  endfunction

  // monotone cubic slopes (Fritsch and Carlson), so K stays continuous between the table's points
  function automatic void hermite_slopes(int band);
    real secant[MAX_POINTS];
    int last;
    real a, b, h;
    last = ring_points - 1;
    for (int i = 0; i < last; i++)
      secant[i] = (ring_ghz[band][i + 1] - ring_ghz[band][i]) / (ring_vctrl[i + 1] - ring_vctrl[i]);
    ring_slope[band][0] = secant[0];
    ring_slope[band][last] = secant[last - 1];
    for (int i = 1; i < last; i++)
      ring_slope[band][i] = (secant[i - 1] * secant[i] <= 0.0) ? 0.0 : 0.5 * (secant[i - 1] + secant[i]);
    for (int i = 0; i < last; i++) begin
      if (secant[i] == 0.0) begin
        ring_slope[band][i] = 0.0;
        ring_slope[band][i + 1] = 0.0;
      end else begin
        a = ring_slope[band][i] / secant[i];
        b = ring_slope[band][i + 1] / secant[i];
        h = a * a + b * b;
        if (h > 9.0) begin
          ring_slope[band][i] = 3.0 * a / $sqrt(h) * secant[i];
          ring_slope[band][i + 1] = 3.0 * b / $sqrt(h) * secant[i];
        end
      end
    end
  endfunction

  function automatic real vdd();
    load();
    return vdd_v;
  endfunction

  // table frequency in GHz, straight lines beyond the end points
  function automatic real table_ghz(int band, real vctrl);
    int i;
    int last;
    real h, t, value;
    load();
    last = ring_points - 1;
    if (vctrl <= ring_vctrl[0])
      value = ring_ghz[band][0] + ring_slope[band][0] * (vctrl - ring_vctrl[0]);
    else if (vctrl >= ring_vctrl[last])
      value = ring_ghz[band][last] + ring_slope[band][last] * (vctrl - ring_vctrl[last]);
    else begin
      i = 0;
      while (i < last - 1 && vctrl > ring_vctrl[i + 1]) i++;
      h = ring_vctrl[i + 1] - ring_vctrl[i];
      t = (vctrl - ring_vctrl[i]) / h;
      value = (2 * t ** 3 - 3 * t ** 2 + 1) * ring_ghz[band][i] + (t ** 3 - 2 * t ** 2 + t) * h * ring_slope[band][i]
            + (-2 * t ** 3 + 3 * t ** 2) * ring_ghz[band][i + 1] + (t ** 3 - t ** 2) * h * ring_slope[band][i + 1];
    end
    return (value < 0.05 * ring_ghz[band][0]) ? 0.05 * ring_ghz[band][0] : value;
  endfunction

  // the ring's frequency now, with the case's scale and drift
  function automatic real ring_frequency_ghz(int band, real vctrl, real now_ps);
    real elapsed_us;
    elapsed_us = now_ps / 1.0e6 - drift_start_us;
    if (elapsed_us < 0.0) elapsed_us = 0.0;
    return table_ghz(band, vctrl) * freq_scale * (1.0 + drift_ppm_per_us * 1.0e-6 * elapsed_us);
  endfunction

  function automatic real ring_period_ps(int band, real vctrl, real now_ps);
    return 1.0e3 / ring_frequency_ghz(band, vctrl, now_ps);
  endfunction

  // K = (1/f) df/dvctrl
  function automatic real gain_per_volt(int band, real vctrl);
    real step;
    step = 1.0e-4;
    return (table_ghz(band, vctrl + step) - table_ghz(band, vctrl - step)) / (2.0 * step) / table_ghz(band, vctrl);
  endfunction

  // control voltage at which N ring periods exceed the reference period by error_ps
  function automatic real vctrl_for_error(int band, int n, real error_ps, real reference_ps);
    real low, high, middle, wanted_ghz;
    load();
    wanted_ghz = n * 1.0e3 / (reference_ps + error_ps) / freq_scale;
    low = 0.0;
    high = vdd_v;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (table_ghz(band, middle) < wanted_ghz) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

endpackage
