// Haulo VCO real-number model

`timescale 1ns/1fs

module haulo_vco #(
  parameter integer STEPS = 8
) (
  output real tp, tn, outp, outn,
  input real vtune,
  input logic band0, band1, en,
  input real vdd, vss
);

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam integer MAX_POINTS = 64;
  localparam integer MAX_FREQUENCIES = 32;
  localparam integer SEGMENTS = 3;
  localparam integer MAX_SUPPLIES = 8;
  localparam integer MAX_ROWS = 24;
  localparam integer MAX_SEGMENT_AMPLITUDES = 16;
  localparam integer ITERATIONS = 8;
  localparam integer BISECTIONS = 48;

  // tables over the drive amplitude
  localparam integer CORE_CONDUCTANCE = 0;
  localparam integer PARASITIC_CAP = 1;
  localparam integer HARMONIC3 = 2;
  localparam integer HARMONIC5 = 3;
  localparam integer UNIT_ON_CAP = 4;
  localparam integer UNIT_OFF_CAP = 5;
  localparam integer UNIT_ON_CONDUCTANCE = 6;
  localparam integer UNIT_OFF_CONDUCTANCE = 7;
  localparam integer BUFFER_GAIN = 8;
  localparam integer BUFFER_DROP = 9;
  localparam integer TABLES = 10;
  string table_names[TABLES] = '{"core_conductance_s", "parasitic_cap_f", "harmonic3_a", "harmonic5_a",
                                 "unit_on_cap_f", "unit_off_cap_f", "unit_on_conductance_s",
                                 "unit_off_conductance_s", "buffer_gain", "buffer_drop_v"};

  // parameter file contents, with the names hashed into buckets, since the file holds
  // close to a thousand and a linear search of each took a second in Icarus
  localparam integer BUCKETS = 1024;
  string parameter_path;
  string parameter_names[$];
  real parameter_values[$];
  integer bucket_first[BUCKETS];
  integer bucket_next[$];

  // parameters
  real supply_nominal, temperature, inductance, series_resistance, fixed_cap;
  real tail_current_nominal, tail_knee, tail_resistance, bias_delay;
  integer amplitude_points, frequency_points, vtune_points;
  real amplitude_grid[MAX_POINTS];
  real amplitude_table[TABLES][MAX_POINTS];
  real frequency_grid[MAX_FREQUENCIES];
  real cap_shift[MAX_FREQUENCIES];
  real conductance_shift[MAX_FREQUENCIES];
  real vtune_grid[MAX_POINTS];
  real varactor_cap[MAX_POINTS][MAX_POINTS];

  // each segment's change as its own tap moves from the corner's
  real tap_fraction[SEGMENTS];
  integer segment_columns, segment_rows, segment_amplitudes;
  real segment_bias[SEGMENTS][MAX_SUPPLIES];
  real segment_vtune[MAX_ROWS];
  real segment_amplitude[MAX_SEGMENT_AMPLITUDES];
  real segment_change[SEGMENTS][MAX_SUPPLIES][MAX_ROWS][MAX_SEGMENT_AMPLITUDES];

  // core driven in place along each band's tuning range
  integer tuning_points;
  real tuning_vtune[MAX_ROWS];
  real tuning_cap_shift[4][MAX_ROWS];
  real tuning_conductance_shift[4][MAX_ROWS];

  // core driven in place at other supplies, with no unit and with all three on
  integer supply_points;
  real supply_grid[MAX_SUPPLIES];
  real supply_cap_shift[2][MAX_SUPPLIES];
  real supply_conductance_shift[2][MAX_SUPPLIES];

  // operating point
  real amplitude, frequency, capacitance, growth_rate, seed_amplitude;
  real tank_common, output_common, output_gain;
  logic operating_point_stale = 1'b1;

  // enable state
  integer enable_count = 0;
  real enable_time = 0.0;

  // read the parameter file

  function automatic integer name_hash(input string name);
    integer h;
    h = 0;
    for (int c = 0; c < name.len(); c++) h = (h * 31 + name[c]) % BUCKETS;
    return h;
  endfunction

  function automatic integer find_parameter(input string name);
    integer k;
    k = bucket_first[name_hash(name)];
    while (k >= 0 && parameter_names[k] != name) k = bucket_next[k];
    return k;
  endfunction

  function automatic real parameter_value(input string name);
    integer k;
    k = find_parameter(name);
    if (k < 0) $fatal(1, "haulo_vco: %s has no parameter %s", parameter_path, name);
    return parameter_values[k];
  endfunction

  function automatic integer count_parameter(input string name, input integer most);
    real value;
    value = parameter_value(name);
    if (value < 2 || value > most || value != $rtoi(value))
      $fatal(1, "haulo_vco: %s = %g is not a point count from 2 to %0d", name, value, most);
    return $rtoi(value);
  endfunction

  task automatic read_parameter_file;
    integer file, line_number, fields;
    string line, name, first, rest;
    real value;

    // open the file named by the plusarg
    if (!$value$plusargs("haulo_params=%s", parameter_path))
      $fatal(1, "haulo_vco: no +haulo_params=PATH given");
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "haulo_vco: cannot open %s", parameter_path);

    // collect name value lines
    for (int h = 0; h < BUCKETS; h++) bucket_first[h] = -1;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number = line_number + 1;
      if ($sscanf(line, "%s", first) < 1) continue;
      if (first.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %g %s", name, value, rest);
      if (fields != 2) $fatal(1, "haulo_vco: %s:%0d: expected a name and a number: %s", parameter_path, line_number, line);
      if (find_parameter(name) >= 0) $fatal(1, "haulo_vco: %s:%0d: %s given twice", parameter_path, line_number, name);
      bucket_next.push_back(bucket_first[name_hash(name)]);
      bucket_first[name_hash(name)] = parameter_names.size();
      parameter_names.push_back(name);
      parameter_values.push_back(value);
    end
    $fclose(file);

    // scalars
    supply_nominal = parameter_value("supply_v");
    temperature = parameter_value("temperature_c");
    inductance = parameter_value("inductance_h");
    series_resistance = parameter_value("series_resistance_ohm");
    fixed_cap = parameter_value("fixed_cap_f");
    tail_current_nominal = parameter_value("tail_current_a");
    tail_knee = parameter_value("tail_knee_v");
    tail_resistance = parameter_value("tail_resistance_ohm");
    bias_delay = parameter_value("bias_delay_ns");
    if (inductance <= 0 || tail_current_nominal <= 0 || tail_resistance <= 0 || supply_nominal <= 0)
      $fatal(1, "haulo_vco: %s: inductance, tail current, tail resistance and supply must be positive", parameter_path);

    // tables over amplitude
    amplitude_points = count_parameter("amplitude_points", MAX_POINTS);
    for (int k = 0; k < amplitude_points; k++) begin
      amplitude_grid[k] = parameter_value($sformatf("amplitude_v[%0d]", k));
      if (k > 0 && amplitude_grid[k] <= amplitude_grid[k - 1])
        $fatal(1, "haulo_vco: %s: amplitude_v does not rise at %0d", parameter_path, k);
      for (int which = 0; which < TABLES; which++)
        amplitude_table[which][k] = parameter_value($sformatf("%s[%0d]", table_names[which], k));
    end

    // core's shift with frequency
    frequency_points = count_parameter("frequency_points", MAX_FREQUENCIES);
    for (int j = 0; j < frequency_points; j++) begin
      frequency_grid[j] = parameter_value($sformatf("frequency_hz[%0d]", j));
      if (j > 0 && frequency_grid[j] <= frequency_grid[j - 1])
        $fatal(1, "haulo_vco: %s: frequency_hz does not rise at %0d", parameter_path, j);
      cap_shift[j] = parameter_value($sformatf("core_cap_shift_f[%0d]", j));
      conductance_shift[j] = parameter_value($sformatf("core_conductance_shift_s[%0d]", j));
    end

    // varactor C-V over vtune and amplitude
    vtune_points = count_parameter("vtune_points", MAX_POINTS);
    for (int i = 0; i < vtune_points; i++) begin
      vtune_grid[i] = parameter_value($sformatf("vtune_v[%0d]", i));
      if (i > 0 && vtune_grid[i] <= vtune_grid[i - 1])
        $fatal(1, "haulo_vco: %s: vtune_v does not rise at %0d", parameter_path, i);
      for (int k = 0; k < amplitude_points; k++)
        varactor_cap[i][k] = parameter_value($sformatf("varactor_cap_f[%0d][%0d]", i, k));
    end

    // segments against their own taps
    segment_columns = count_parameter("segment_supply_points", MAX_SUPPLIES);
    segment_rows = count_parameter("segment_vtune_points", MAX_ROWS);
    segment_amplitudes = count_parameter("segment_amplitude_points", MAX_SEGMENT_AMPLITUDES);
    for (int i = 0; i < segment_rows; i++) begin
      segment_vtune[i] = parameter_value($sformatf("segment_vtune_v[%0d]", i));
      if (i > 0 && segment_vtune[i] <= segment_vtune[i - 1])
        $fatal(1, "haulo_vco: %s: segment_vtune_v does not rise at %0d", parameter_path, i);
    end
    for (int m = 0; m < segment_amplitudes; m++) begin
      segment_amplitude[m] = parameter_value($sformatf("segment_amplitude_v[%0d]", m));
      if (m > 0 && segment_amplitude[m] <= segment_amplitude[m - 1])
        $fatal(1, "haulo_vco: %s: segment_amplitude_v does not rise at %0d", parameter_path, m);
    end
    for (int k = 0; k < SEGMENTS; k++) begin
      tap_fraction[k] = parameter_value($sformatf("tap_fraction[%0d]", k));
      for (int j = 0; j < segment_columns; j++) begin
        segment_bias[k][j] = parameter_value($sformatf("segment_bias_v[%0d][%0d]", k, j));
        if (j > 0 && segment_bias[k][j] <= segment_bias[k][j - 1])
          $fatal(1, "haulo_vco: %s: segment_bias_v[%0d] does not rise at %0d", parameter_path, k, j);
        for (int i = 0; i < segment_rows; i++)
          for (int m = 0; m < segment_amplitudes; m++)
            segment_change[k][j][i][m] = parameter_value($sformatf("segment_change_f[%0d][%0d][%0d][%0d]", k, j, i, m));
      end
    end

    // core in place along the tuning range
    tuning_points = count_parameter("tuning_points", MAX_ROWS);
    for (int i = 0; i < tuning_points; i++) begin
      tuning_vtune[i] = parameter_value($sformatf("tuning_vtune_v[%0d]", i));
      if (i > 0 && tuning_vtune[i] <= tuning_vtune[i - 1])
        $fatal(1, "haulo_vco: %s: tuning_vtune_v does not rise at %0d", parameter_path, i);
      for (int c = 0; c < 4; c++) begin
        tuning_cap_shift[c][i] = parameter_value($sformatf("tuning_cap_shift_f[%0d][%0d]", c, i));
        tuning_conductance_shift[c][i] = parameter_value($sformatf("tuning_conductance_shift_s[%0d][%0d]", c, i));
      end
    end

    // core in place at other supplies
    supply_points = count_parameter("supply_points", MAX_SUPPLIES);
    for (int j = 0; j < supply_points; j++) begin
      supply_grid[j] = parameter_value($sformatf("supply_grid_v[%0d]", j));
      if (j > 0 && supply_grid[j] <= supply_grid[j - 1])
        $fatal(1, "haulo_vco: %s: supply_grid_v does not rise at %0d", parameter_path, j);
      for (int c = 0; c < 2; c++) begin
        supply_cap_shift[c][j] = parameter_value($sformatf("supply_cap_shift_f[%0d][%0d]", c, j));
        supply_conductance_shift[c][j] = parameter_value($sformatf("supply_conductance_shift_s[%0d][%0d]", c, j));
      end
    end
  endtask

  // interpolate the tables

  // Every grid clamps at its ends, so vtune outside the range holds its end capacitance.
  function automatic real clamp_share(input real share);
    return share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
  endfunction

  function automatic integer amplitude_interval(input real a);
    integer k;
    k = 0;
    while (k < amplitude_points - 2 && a > amplitude_grid[k + 1]) k = k + 1;
    return k;
  endfunction

  function automatic real amplitude_share(input real a, input integer k);
    return clamp_share((a - amplitude_grid[k]) / (amplitude_grid[k + 1] - amplitude_grid[k]));
  endfunction

  function automatic real at_amplitude(input integer which, input real a);
    integer k;
    real share;
    k = amplitude_interval(a);
    share = amplitude_share(a, k);
    return amplitude_table[which][k] + share * (amplitude_table[which][k + 1] - amplitude_table[which][k]);
  endfunction

  function automatic real varactor_at(input real v, input real a);
    integer i, k;
    real share_v, share_a, low, high;
    i = 0;
    while (i < vtune_points - 2 && v > vtune_grid[i + 1]) i = i + 1;
    share_v = clamp_share((v - vtune_grid[i]) / (vtune_grid[i + 1] - vtune_grid[i]));
    k = amplitude_interval(a);
    share_a = amplitude_share(a, k);
    low = varactor_cap[i][k] + share_v * (varactor_cap[i + 1][k] - varactor_cap[i][k]);
    high = varactor_cap[i][k + 1] + share_v * (varactor_cap[i + 1][k + 1] - varactor_cap[i][k + 1]);
    return low + share_a * (high - low);
  endfunction

  // The core's shift from its amplitude tables at the frequency f. The tank's common mode
  // resonates near twice the oscillation frequency and moves the core's capacitance and
  // conductance by a few femtofarads and a few percent across the bands.
  function automatic real shift_at(input logic conductance, input real f);
    integer j;
    real share;
    j = 0;
    while (j < frequency_points - 2 && f > frequency_grid[j + 1]) j = j + 1;
    share = clamp_share((f - frequency_grid[j]) / (frequency_grid[j + 1] - frequency_grid[j]));
    if (conductance) return conductance_shift[j] + share * (conductance_shift[j + 1] - conductance_shift[j]);
    return cap_shift[j] + share * (cap_shift[j + 1] - cap_shift[j]);
  endfunction

  // Each segment's change in capacitance with its gate bias vb_k - vtune, read at its
  // tap's own fraction of the supply. The rows hold vtune itself, because the source
  // sits at vtune and the body effect moves each segment's transition with it.
  function automatic real segment_at(input integer k, input real bias, input real v, input real a);
    integer j, i, m;
    real share_b, share_v, share_a, corners[2][2], low, high;
    j = 0;
    while (j < segment_columns - 2 && bias > segment_bias[k][j + 1]) j = j + 1;
    share_b = clamp_share((bias - segment_bias[k][j]) / (segment_bias[k][j + 1] - segment_bias[k][j]));
    i = 0;
    while (i < segment_rows - 2 && v > segment_vtune[i + 1]) i = i + 1;
    share_v = clamp_share((v - segment_vtune[i]) / (segment_vtune[i + 1] - segment_vtune[i]));
    m = 0;
    while (m < segment_amplitudes - 2 && a > segment_amplitude[m + 1]) m = m + 1;
    share_a = clamp_share((a - segment_amplitude[m]) / (segment_amplitude[m + 1] - segment_amplitude[m]));
    for (int dj = 0; dj < 2; dj++)
      for (int di = 0; di < 2; di++) begin
        low = segment_change[k][j + dj][i + di][m];
        high = segment_change[k][j + dj][i + di][m + 1];
        corners[dj][di] = low + share_a * (high - low);
      end
    low = corners[0][0] + share_v * (corners[0][1] - corners[0][0]);
    high = corners[1][0] + share_v * (corners[1][1] - corners[1][0]);
    return low + share_b * (high - low);
  endfunction

  // varactor at the taps of the present supply
  function automatic real varactor_total(input real v, input real a, input real supply);
    real total;
    total = varactor_at(v, a);
    for (int k = 0; k < SEGMENTS; k++) total = total + segment_at(k, tap_fraction[k] * supply, v, a);
    return total;
  endfunction

  // The core driven in place differs from its blocks along the tuning range, mostly
  // through the tank's common mode at twice the frequency, which moves with vtune and
  // with the units that are on; each band has its own row.
  function automatic real tuning_shift_at(input logic conductance, input real v, input integer units_on);
    integer i;
    real share;
    i = 0;
    while (i < tuning_points - 2 && v > tuning_vtune[i + 1]) i = i + 1;
    share = clamp_share((v - tuning_vtune[i]) / (tuning_vtune[i + 1] - tuning_vtune[i]));
    if (conductance)
      return tuning_conductance_shift[units_on][i]
             + share * (tuning_conductance_shift[units_on][i + 1] - tuning_conductance_shift[units_on][i]);
    return tuning_cap_shift[units_on][i] + share * (tuning_cap_shift[units_on][i + 1] - tuning_cap_shift[units_on][i]);
  endfunction

  // core in place against the supply, shared out by the units on between none and three
  function automatic real supply_shift_at(input logic conductance, input real supply, input integer units_on);
    integer j;
    real share, none, all;
    j = 0;
    while (j < supply_points - 2 && supply > supply_grid[j + 1]) j = j + 1;
    share = clamp_share((supply - supply_grid[j]) / (supply_grid[j + 1] - supply_grid[j]));
    if (conductance) begin
      none = supply_conductance_shift[0][j] + share * (supply_conductance_shift[0][j + 1] - supply_conductance_shift[0][j]);
      all = supply_conductance_shift[1][j] + share * (supply_conductance_shift[1][j + 1] - supply_conductance_shift[1][j]);
    end else begin
      none = supply_cap_shift[0][j] + share * (supply_cap_shift[0][j + 1] - supply_cap_shift[0][j]);
      all = supply_cap_shift[1][j] + share * (supply_cap_shift[1][j + 1] - supply_cap_shift[1][j]);
    end
    return none + units_on / 3.0 * (all - none);
  endfunction

  // tank equations

  // inductor loss as a parallel conductance
  function automatic real inductor_conductance(input real omega);
    return series_resistance / (series_resistance ** 2 + (omega * inductance) ** 2);
  endfunction

  // tank capacitance for a band, vtune, supply, swing and frequency
  function automatic real tank_capacitance(input integer units_on, input real v, input real supply, input real a,
                                           input real omega);
    return fixed_cap + at_amplitude(PARASITIC_CAP, a) + shift_at(1'b0, omega / (2.0 * PI))
           + units_on * at_amplitude(UNIT_ON_CAP, a) + (3 - units_on) * at_amplitude(UNIT_OFF_CAP, a)
           + varactor_total(v, a, supply) + tuning_shift_at(1'b0, v, units_on) + supply_shift_at(1'b0, supply, units_on);
  endfunction

  // Net conductance across the tank. The core's tables are read at the swing scaled by the
  // tail current, because a current-limited pair's conductance falls as I / a.
  function automatic real net_conductance(input integer units_on, input real v, input real supply, input real a,
                                         input real scale, input real omega);
    return at_amplitude(CORE_CONDUCTANCE, a / scale) + shift_at(1'b1, omega / (2.0 * PI))
           + units_on * (at_amplitude(UNIT_ON_CONDUCTANCE, a) - at_amplitude(UNIT_OFF_CONDUCTANCE, a))
           + tuning_shift_at(1'b1, v, units_on) + supply_shift_at(1'b1, supply, units_on) + inductor_conductance(omega);
  endfunction

  // resonance of the lossy tank, with the series loss in L's parallel equivalent
  function automatic real lossy_resonance(input real c);
    real square;
    square = (1.0 - series_resistance ** 2 * c / inductance) / (inductance * c);
    if (square <= 0.0) $fatal(1, "haulo_vco: the tank's loss leaves no resonance at %g F", c);
    return $sqrt(square);
  endfunction

  // Groszkowski's shift: the swing's harmonics store energy in the capacitance, so the
  // fundamental settles below the tank's resonance by half the weighted harmonic power.
  // The tables hold only the harmonic current in phase with a conductance, because the
  // large-signal capacitance already holds the nonlinear capacitance's part.
  function automatic real harmonic_shift(input real a, input real scale, input real omega, input real c);
    real h3, h5;
    h3 = scale * at_amplitude(HARMONIC3, a / scale) / (a * omega * c * (3.0 - 1.0 / 3.0));
    h5 = scale * at_amplitude(HARMONIC5, a / scale) / (a * omega * c * (5.0 - 1.0 / 5.0));
    return 1.0 - 0.5 * (8.0 * h3 * h3 + 24.0 * h5 * h5);
  endfunction

  // known logic level
  function automatic logic known(input logic bit_value);
    return bit_value === 1'b0 || bit_value === 1'b1;
  endfunction

  // solve the swing and frequency for the present inputs
  task automatic settle_operating_point;
    real supply, tail_current, scale, v, omega, low, high, middle, small_signal;
    integer units_on;

    supply = vdd - vss;
    units_on = (band0 === 1'b1 ? 1 : 0) + (band1 === 1'b1 ? 2 : 0);

    // follow the supply through the tail resistor; the taps follow it in varactor_total
    tail_current = (supply - tail_knee) / tail_resistance;
    scale = tail_current / tail_current_nominal;
    v = vtune - vss;

    // no oscillation without tail current or with unknown band bits
    amplitude = 0.0;
    tank_common = vdd;
    output_common = vdd;
    output_gain = 0.0;
    omega = PI * (frequency_grid[0] + frequency_grid[frequency_points - 1]);
    capacitance = tank_capacitance(units_on, v, supply, amplitude_grid[0], omega);
    omega = lossy_resonance(capacitance);
    frequency = omega / (2.0 * PI);
    growth_rate = 0.0;
    if (scale <= 0.0 || !known(band0) || !known(band1)) return;

    // iterate the swing, the capacitance and the frequency
    for (int iteration = 0; iteration < ITERATIONS; iteration++) begin
      low = amplitude_grid[0] * scale;
      high = amplitude_grid[amplitude_points - 1] * scale;
      if (net_conductance(units_on, v, supply, low, scale, omega) >= 0.0) return;
      if (net_conductance(units_on, v, supply, high, scale, omega) < 0.0)
        $fatal(1, "haulo_vco: the swing lies beyond the amplitude table's %g V", high);
      for (int k = 0; k < BISECTIONS; k++) begin
        middle = 0.5 * (low + high);
        if (net_conductance(units_on, v, supply, middle, scale, omega) < 0.0) low = middle;
        else high = middle;
      end
      amplitude = 0.5 * (low + high);
      capacitance = tank_capacitance(units_on, v, supply, amplitude, omega);
      omega = lossy_resonance(capacitance);
      omega = omega * harmonic_shift(amplitude, scale, omega, capacitance);
    end
    frequency = omega / (2.0 * PI);

    // growth from the tank's thermal noise at the small-signal rate
    small_signal = net_conductance(units_on, v, supply, amplitude_grid[0] * scale, scale, omega);
    growth_rate = -small_signal / (2.0 * capacitance);
    seed_amplitude = $sqrt(2.0 * BOLTZMANN * (temperature + 273.15) / capacitance);

    // common modes of the tank and the buffer
    tank_common = vdd - tail_current * series_resistance / 4.0;
    output_common = tank_common - at_amplitude(BUFFER_DROP, amplitude);
    output_gain = at_amplitude(BUFFER_GAIN, amplitude);
  endtask

  // envelope from the seed to the steady swing, van der Pol's solution
  function automatic real envelope(input real since_ns);
    real ratio;
    if (since_ns < 0.0 || amplitude <= 0.0) return 0.0;
    ratio = (amplitude / seed_amplitude) ** 2 - 1.0;
    if (ratio <= 0.0) return amplitude;
    return amplitude / $sqrt(1.0 + ratio * $exp(-2.0 * growth_rate * since_ns * 1e-9));
  endfunction

  // sine at the steps of a period, exactly zero at the crossings
  function automatic real step_sine(input integer k);
    if (k == 0 || 2 * k == STEPS) return 0.0;
    return $sin(2.0 * PI * k / STEPS);
  endfunction

  // outputs

  task automatic stand_still;
    tp <= vdd;
    tn <= vdd;
    outp <= vdd;
    outn <= vdd;
  endtask

  task automatic drive(input real a, input real sine);
    tp <= tank_common + 0.5 * a * sine;
    tn <= tank_common - 0.5 * a * sine;
    outp <= output_common + 0.5 * output_gain * a * sine;
    outn <= output_common - 0.5 * output_gain * a * sine;
  endtask

  // mark the operating point stale when an input moves
  always @(vtune, vdd, vss, band0, band1) begin
    operating_point_stale = 1'b1;
    if (en !== 1'b1) stand_still();
  end

  // count en edges, and stop at once when en falls
  always @(en) begin
    enable_count = enable_count + 1;
    if (en === 1'b1) enable_time = $realtime;
    else stand_still();
  end

  // oscillator

  // Each step advances the phase by an eighth of a period at the present frequency. The
  // steps are timed from an absolute schedule, so the 1 fs rounding never accumulates.
  initial begin : oscillator
    integer count, phase;
    real next_step;

    if (STEPS < 4 || STEPS % 4 != 0) $fatal(1, "haulo_vco: STEPS = %0d is not a multiple of 4", STEPS);
    read_parameter_file();
    stand_still();
    forever begin
      wait (en === 1'b1);
      count = enable_count;

      // hold still while the bias settles
      if (enable_time + bias_delay > $realtime) #(enable_time + bias_delay - $realtime);
      if (enable_count == count) begin
        phase = 0;
        next_step = $realtime;
        while (enable_count == count) begin
          if (operating_point_stale) begin
            settle_operating_point();
            operating_point_stale = 1'b0;
          end
          drive(envelope($realtime - enable_time - bias_delay), step_sine(phase));
          next_step = next_step + 1e9 / (frequency * STEPS);
          #(next_step - $realtime);
          phase = (phase + 1) % STEPS;
        end
      end
    end
  end

endmodule
