// Block parameters of one corner and sample, read at time zero from +parameters=FILE.
// Each line of the file is a name, a count and that many values (model/run.py writes it).
real iref_level_v [], iref_a [], iin_vin_v [], iin_a [];
real cmp_level_v [], cmp_delay_sel1_s [], cmp_delay_sel0_s [];
real iin_drain_a_per_v, c1_f, c2_f, coupling_f, leak_level_v, leak1_a, leak2_a;
real reset_inject1_v, reset_inject2_v, pulse_s, pulse_residue1_v, pulse_residue2_v;
real cmp_offset_sel1_v, cmp_offset_sel0_v, cmp_slope_v_per_s, cmp_noise_v, ktc1_v, ktc2_v;
real iref_white_a2_hz, iref_slow_a, iin_white_a2_hz, iin_slow_a;

localparam int PARAMETER_COUNT = 29;

task automatic load_parameters();
  string path, name;
  int    handle, count, loaded;
  real   values [];
  if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: +parameters=FILE is required");
  handle = $fopen(path, "r");
  if (handle == 0) $fatal(1, "model: cannot read %s", path);
  loaded = 0;
  while ($fscanf(handle, "%s %d", name, count) == 2) begin
    if (count < 1) $fatal(1, "model: parameter %s has no value", name);
    values = new[count];
    for (int i = 0; i < count; i++)
      if ($fscanf(handle, "%f", values[i]) != 1) $fatal(1, "model: parameter %s is cut short", name);
    loaded++;
    case (name)
      "iref_level_v":      iref_level_v = values;
      "iref_a":            iref_a = values;
      "iin_vin_v":         iin_vin_v = values;
      "iin_a":             iin_a = values;
      "cmp_level_v":       cmp_level_v = values;
      "cmp_delay_sel1_s":  cmp_delay_sel1_s = values;
      "cmp_delay_sel0_s":  cmp_delay_sel0_s = values;
      "iin_drain_a_per_v": iin_drain_a_per_v = values[0];
      "c1_f":              c1_f = values[0];
      "c2_f":              c2_f = values[0];
      "coupling_f":        coupling_f = values[0];
      "leak_level_v":      leak_level_v = values[0];
      "leak1_a":           leak1_a = values[0];
      "leak2_a":           leak2_a = values[0];
      "reset_inject1_v":   reset_inject1_v = values[0];
      "reset_inject2_v":   reset_inject2_v = values[0];
      "pulse_s":           pulse_s = values[0];
      "pulse_residue1_v":  pulse_residue1_v = values[0];
      "pulse_residue2_v":  pulse_residue2_v = values[0];
      "cmp_offset_sel1_v": cmp_offset_sel1_v = values[0];
      "cmp_offset_sel0_v": cmp_offset_sel0_v = values[0];
      "cmp_slope_v_per_s": cmp_slope_v_per_s = values[0];
      "cmp_noise_v":       cmp_noise_v = values[0];
      "ktc1_v":            ktc1_v = values[0];
      "ktc2_v":            ktc2_v = values[0];
      "iref_white_a2_hz":  iref_white_a2_hz = values[0];
      "iref_slow_a":       iref_slow_a = values[0];
      "iin_white_a2_hz":   iin_white_a2_hz = values[0];
      "iin_slow_a":        iin_slow_a = values[0];
      default:             loaded--;
    endcase
  end
  $fclose(handle);
  if (loaded != PARAMETER_COUNT) $fatal(1, "model: %s holds %0d of the %0d parameters", path, loaded, PARAMETER_COUNT);
endtask
