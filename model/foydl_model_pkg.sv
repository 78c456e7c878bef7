// Parameters of the block models, read from the file named by +params=FILE

`timescale 1ns / 1fs

package foydl_model_pkg;

  localparam int Bands     = 16;
  localparam int MaxPoints = 32;

  string corner;
  real   ring_vctrl  [Bands][MaxPoints];
  real   ring_period [Bands][MaxPoints];
  int    ring_points [Bands];
  real   cap_f;
  real   leak_a;
  real   preset_lo_v;
  real   preset_hi_v;
  real   icp_a [8];
  real   balance_vctrl  [MaxPoints];
  real   balance_charge [MaxPoints];
  int    balance_points;
  real   balance_shift_s;
  real   balance_time_s;
  real   trim_step_s;
  real   overlap_s;
  real   sampler_offset_s;
  real   sel_early_s;
  real   sel_late_s;
  real   mux_delay_s;
  real   counter_delay_s;
  real   skip_pulse_s;
  real   lone_reset_s;
  real   alpha;
  real   lag_s;
  bit    loaded;

  // seconds to simulation time units (ns)
  function automatic real ns(input real seconds);
    return seconds * 1.0e9;
  endfunction

  // Share of a vctrl step that the ring's period takes after the first
  // reference cycle, for a first-order lag of lag_s
  function automatic real deferred_share(input real cycle_s);
    return lag_s > 0.0 ? lag_s / cycle_s * (1.0 - $exp(-cycle_s / lag_s)) : 0.0;
  endfunction

  function automatic void require(input bit found, input string key, input string file_name);
    if (!found)
      $fatal(1, "model parameters: key '%s' missing in %s", key, file_name);
  endfunction

  function automatic void read_parameters(input string file_name);
    int    fd;
    int    status;
    int    band;
    int    code;
    int    slot;
    string line;
    string key;
    real   first;
    real   second;
    real   swap;
    bit    seen_corner, seen_cap, seen_lo, seen_hi, seen_step, seen_overlap;
    bit    seen_icp [8];
    int    fitted_bands;

    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "model parameters: cannot open '%s'", file_name);

    foreach (ring_points[b])
      ring_points[b] = 0;
    fitted_bands = 0;
    foreach (seen_icp[i])
      seen_icp[i] = 0;
    balance_points = 0;
    balance_shift_s = 0.0;
    balance_time_s  = 0.0;
    {seen_corner, seen_cap, seen_lo, seen_hi, seen_step, seen_overlap} = '0;
    leak_a           = 0.0;
    sampler_offset_s = 0.0;
    sel_early_s      = 55e-12;
    sel_late_s       = 100e-12;
    mux_delay_s      = 0.0;
    counter_delay_s  = 0.0;
    skip_pulse_s     = 4.5e-9;
    lone_reset_s     = 0.32e-9;
    alpha            = 0.0;
    lag_s            = 0.0;

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      key = "";
      if ($sscanf(line, "%s", key) < 1)
        continue;

      if (key == "corner") begin
        status = $sscanf(line, "%s %s", key, corner);
        seen_corner = status == 2;
      end else if (key == "ring") begin
        if ($sscanf(line, "%s %d %f %f", key, band, first, second) != 4 || band < 0 || band >= Bands
            || second <= 0.0)
          $fatal(1, "model parameters: bad ring line '%s'", line);
        if (ring_points[band] == MaxPoints)
          $fatal(1, "model parameters: more than %0d ring points in band %0d", MaxPoints, band);
        // insertion by vctrl
        slot = ring_points[band];
        while (slot > 0 && ring_vctrl[band][slot - 1] > first) begin
          ring_vctrl[band][slot]  = ring_vctrl[band][slot - 1];
          ring_period[band][slot] = ring_period[band][slot - 1];
          slot--;
        end
        ring_vctrl[band][slot]  = first;
        ring_period[band][slot] = second;
        ring_points[band]++;
      end else if (key == "balance_q") begin
        if ($sscanf(line, "%s %f %f", key, first, second) != 3)
          $fatal(1, "model parameters: bad balance_q line '%s'", line);
        if (balance_points == MaxPoints)
          $fatal(1, "model parameters: more than %0d balance_q points", MaxPoints);
        slot = balance_points;
        while (slot > 0 && balance_vctrl[slot - 1] > first) begin
          balance_vctrl[slot]  = balance_vctrl[slot - 1];
          balance_charge[slot] = balance_charge[slot - 1];
          slot--;
        end
        if (slot > 0 && balance_vctrl[slot - 1] == first)
          $fatal(1, "model parameters: balance_q repeats vctrl %f", first);
        balance_vctrl[slot]  = first;
        balance_charge[slot] = second;
        balance_points++;
      end else if (key == "icp") begin
        if ($sscanf(line, "%s %d %f", key, code, first) != 3 || code < 0 || code > 7)
          $fatal(1, "model parameters: bad icp line '%s'", line);
        icp_a[code]    = first;
        seen_icp[code] = 1;
      end else begin
        if ($sscanf(line, "%s %f", key, first) != 2)
          $fatal(1, "model parameters: no value in line '%s'", line);
        if (key == "cap_f") begin
          cap_f    = first;
          seen_cap = 1;
        end else if (key == "leak_a") begin
          leak_a = first;
        end else if (key == "preset_lo_v") begin
          preset_lo_v = first;
          seen_lo     = 1;
        end else if (key == "preset_hi_v") begin
          preset_hi_v = first;
          seen_hi     = 1;
        end else if (key == "balance_time_s") begin
          balance_time_s = first;
        end else if (key == "offset_s") begin
          // the transistor loop bench's figure; the pump takes balance_q
        end else if (key == "trim_step_s") begin
          trim_step_s = first;
          seen_step   = 1;
        end else if (key == "overlap_s") begin
          overlap_s    = first;
          seen_overlap = 1;
        end else if (key == "sampler_offset_s") begin
          sampler_offset_s = first;
        end else if (key == "sel_early_s") begin
          sel_early_s = first;
        end else if (key == "sel_late_s") begin
          sel_late_s = first;
        end else if (key == "mux_delay_s") begin
          mux_delay_s = first;
        end else if (key == "counter_delay_s") begin
          counter_delay_s = first;
        end else if (key == "skip_pulse_s") begin
          skip_pulse_s = first;
        end else if (key == "lone_reset_s") begin
          lone_reset_s = first;
        end else if (key == "alpha") begin
          alpha = first;
        end else if (key == "lag_s") begin
          if (first < 0.0)
            $fatal(1, "model parameters: negative lag_s in '%s'", line);
          lag_s = first;
        end else begin
          $fatal(1, "model parameters: unknown key '%s'", key);
        end
      end
    end
    $fclose(fd);

    require(seen_corner, "corner", file_name);
    require(seen_cap, "cap_f", file_name);
    require(seen_lo, "preset_lo_v", file_name);
    require(seen_hi, "preset_hi_v", file_name);
    require(seen_step, "trim_step_s", file_name);
    require(seen_overlap, "overlap_s", file_name);
    for (int i = 0; i < 8; i++)
      require(seen_icp[i], $sformatf("icp %0d", i), file_name);
    if (balance_points < 3)
      $fatal(1, "model parameters: %0d balance_q points in %s, needs 3", balance_points, file_name);
    // A bench may fit only the bands it uses, so an empty band fails where it is used.
    for (int b = 0; b < Bands; b++) begin
      if (ring_points[b] == 1)
        $fatal(1, "model parameters: band %0d has one ring point in %s, needs 2", b, file_name);
      if (ring_points[b] > 0)
        fitted_bands++;
    end
    if (fitted_bands == 0)
      $fatal(1, "model parameters: no ring points in %s", file_name);
    if (cap_f <= 0.0)
      $fatal(1, "model parameters: cap_f must be positive");
    loaded = 1;
  endfunction

  // pump's charge at zero error and trim 64, linear in vctrl between points and flat beyond them
  function automatic real balance_charge_at(input real vctrl);
    int i;
    if (vctrl <= balance_vctrl[0])
      return balance_charge[0];
    if (vctrl >= balance_vctrl[balance_points - 1])
      return balance_charge[balance_points - 1];
    i = 0;
    while (vctrl > balance_vctrl[i + 1])
      i++;
    return balance_charge[i] + (balance_charge[i + 1] - balance_charge[i])
         * (vctrl - balance_vctrl[i]) / (balance_vctrl[i + 1] - balance_vctrl[i]);
  endfunction

  // Error of zero net charge in seconds. The pump leaves a fixed charge at every
  // event, which scales as 1/icp, and the detector's ring path lags by a fixed time.
  function automatic real balance_at(input real vctrl, input logic [2:0] icp, input logic [6:0] trim);
    return -balance_charge_at(vctrl) / icp_a[icp] - balance_time_s + trim_step_s * (real'(trim) - 64.0)
         + balance_shift_s;
  endfunction

  // moves the pump's balance point, for benches that disturb a locked loop
  function automatic void shift_offset(input real delta);
    balance_shift_s = balance_shift_s + delta;
  endfunction

  function automatic bit fitted(input int band);
    return ring_points[band] >= 2;
  endfunction

  // ring period in seconds, linear in vctrl between points and beyond the ends
  function automatic real period_at(input int band, input real vctrl);
    int i;
    if (ring_points[band] < 2)
      $fatal(1, "model parameters: band %0d was not fitted", band);
    i = 0;
    while (i < ring_points[band] - 2 && vctrl > ring_vctrl[band][i + 1])
      i++;
    return ring_period[band][i] + (ring_period[band][i + 1] - ring_period[band][i])
         * (vctrl - ring_vctrl[band][i]) / (ring_vctrl[band][i + 1] - ring_vctrl[band][i]);
  endfunction

  // vctrl that gives a ring period, by bisection; the period falls as vctrl rises
  function automatic real vctrl_for_period(input int band, input real period);
    real low;
    real high;
    real middle;
    low  = -0.5;
    high = 1.7;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (period_at(band, middle) > period)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

endpackage
