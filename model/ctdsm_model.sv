// ctdsm loop model

module ctdsm_model;

  // loop parameters in SI units, differential
  real tau1, c1, gain1, gbw1, swing1;
  real tau2, tauz, gain2, gbw2, swing2;
  real offset, idac, td, tp, sigma_w, noise_density, period;

  // stimulus
  real amplitude, dc, sigma_clock;
  int cycles, samples, steps, seed;
  bit pulse_response;
  string bits_name, trace_name;

  // state (vc1, x1, vc2, x2), then the held input u, the held DAC level and the DAC's ramp within a step
  localparam int SIZE = 7;
  real state[0:3];
  real rates[0:SIZE * SIZE - 1];
  real step_matrix[0:SIZE * SIZE - 1];
  real h;
  int squarings;

  // one xorshift64 stream each for input noise, clock jitter and width jitter
  localparam int NOISE = 0, CLOCK = 1, WIDTH = 2;
  bit [63:0] stream[0:2];

  function automatic real required(input string key);
    real value;
    if (!$value$plusargs({key, "=%f"}, value)) $fatal(1, "missing +%s", key);
    if (value - value != 0.0) $fatal(1, "+%s is not a finite number", key);
    return value;
  endfunction

  function automatic int count(input string key, input int fallback);
    int value;
    if (!$value$plusargs({key, "=%d"}, value)) value = fallback;
    return value;
  endfunction

  // random numbers

  function automatic bit [63:0] splitmix(input bit [63:0] value);
    bit [63:0] z;
    z = value + 64'h9E37_79B9_7F4A_7C15;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  task automatic seed_streams(input int value);
    for (int index = 0; index < 3; index++) begin
      stream[index] = splitmix({32'(value), 32'(index + 1)});
      if (stream[index] == 0) stream[index] = 64'h2545_F491_4F6C_DD1D;
    end
  endtask

  function automatic real uniform(input int index);
    bit [63:0] x;
    x = stream[index];
    x = x ^ (x << 13);
    x = x ^ (x >> 7);
    x = x ^ (x << 17);
    stream[index] = x;
    return (real'(x >> 11) + 1.0) * 2.0 ** -53;
  endfunction

  function automatic real normal(input int index);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(index)));
    return radius * $cos(2.0 * 3.14159265358979324 * uniform(index));
  endfunction

  // first integrator: inverting active-RC, OTA1 as one pole, vs1 = vc1 + x1
  task automatic first_integrator();
    real pole;
    pole = gain1 / (2.0 * 3.14159265358979324 * gbw1);
    rates[0 * SIZE + 0] = -1.0 / tau1;
    rates[0 * SIZE + 1] = -1.0 / tau1;
    rates[0 * SIZE + 4] = 1.0 / tau1;
    rates[0 * SIZE + 5] = -2.0 * idac / c1;
    rates[1 * SIZE + 0] = -gain1 / pole;
    rates[1 * SIZE + 1] = -(gain1 + 1.0) / pole;
  endtask

  // second integrator: R2 from x1, Rz in series with C2, vz = vc2 + x2
  task automatic second_integrator();
    real pole, series, share;
    pole = gain2 / (2.0 * 3.14159265358979324 * gbw2);
    series = tau2 + tauz;
    share = tau2 / series;
    rates[2 * SIZE + 1] = 1.0 / series;
    rates[2 * SIZE + 2] = -1.0 / series;
    rates[2 * SIZE + 3] = -1.0 / series;
    rates[3 * SIZE + 1] = -gain2 * (tauz / series) / pole;
    rates[3 * SIZE + 2] = -gain2 * share / pole;
    rates[3 * SIZE + 3] = -(gain2 * share + 1.0) / pole;
  endtask

  // exp(rates*h) by scaling and squaring
  task automatic exact_step();
    real scaled[0:SIZE * SIZE - 1], term[0:SIZE * SIZE - 1], product[0:SIZE * SIZE - 1];
    real norm, row;

    norm = 0.0;
    for (int i = 0; i < SIZE; i++) begin
      row = 0.0;
      for (int j = 0; j < SIZE; j++) row += magnitude(rates[i * SIZE + j]) * h;
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end

    // Taylor series of the scaled matrix
    for (int k = 0; k < SIZE * SIZE; k++) begin
      scaled[k] = rates[k] * h / 2.0 ** squarings;
      term[k] = (k % (SIZE + 1) == 0) ? 1.0 : 0.0;
      step_matrix[k] = term[k];
    end
    for (int order = 1; order <= 14; order++) begin
      for (int i = 0; i < SIZE; i++)
        for (int j = 0; j < SIZE; j++) begin
          product[i * SIZE + j] = 0.0;
          for (int k = 0; k < SIZE; k++) product[i * SIZE + j] += term[i * SIZE + k] * scaled[k * SIZE + j];
        end
      for (int k = 0; k < SIZE * SIZE; k++) begin
        term[k] = product[k] / order;
        step_matrix[k] += term[k];
      end
    end

    // square back up
    repeat (squarings) begin
      for (int i = 0; i < SIZE; i++)
        for (int j = 0; j < SIZE; j++) begin
          product[i * SIZE + j] = 0.0;
          for (int k = 0; k < SIZE; k++) product[i * SIZE + j] += step_matrix[i * SIZE + k] * step_matrix[k * SIZE + j];
        end
      for (int k = 0; k < SIZE * SIZE; k++) step_matrix[k] = product[k];
    end

    // The ramp column minus half the level column is the first moment of the DAC's kernel over
    // the step. It places a part-step pulse at its own centroid instead of the step's centre.
    for (int i = 0; i < 4; i++) step_matrix[i * SIZE + 6] -= step_matrix[i * SIZE + 5] / 2.0;
  endtask

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int quantizer(input real x2);
    return x2 > offset ? 1 : -1;
  endfunction

  // DAC pulse's share of the step [start, start + h] and its first moment about the step's centre
  task automatic dac_pulse(input real start, input real rise, input real fall, input int level,
                           inout real share, inout real moment);
    real low, high, part;
    low = start > rise ? start : rise;
    high = start + h < fall ? start + h : fall;
    if (high > low) begin
      part = (high - low) / h;
      share += level * part;
      moment += level * part * 12.0 * ((low + high) / 2.0 - start - h / 2.0) / h;
    end
  endtask

  // the loop, one step of h at a time
  initial begin
    real next[0:3];
    real u, dac, moment, x2_start, sampled, peak1, peak2, t0, t1, omega, noise_sigma, sample_time;
    real rise, fall, last_rise, last_fall;
    int decision, level, last_level, cycle, file_bits, file_trace;
    int step_index;

    tau1 = required("tau1");
    c1 = required("c1");
    gain1 = required("gain1");
    gbw1 = required("gbw1");
    swing1 = required("swing1");
    tau2 = required("tau2");
    tauz = required("tauz");
    gain2 = required("gain2");
    gbw2 = required("gbw2");
    swing2 = required("swing2");
    offset = required("offset");
    idac = required("idac");
    td = required("td");
    tp = required("tp");
    sigma_w = required("sigma_w");
    noise_density = required("noise_density");
    period = required("period");
    amplitude = required("amplitude");
    dc = required("dc");
    sigma_clock = required("sigma_clock");
    cycles = count("cycles", 0);
    samples = count("samples", 65536);
    steps = count("steps", 64);
    seed = count("seed", 1);
    pulse_response = count("pulse_response", 0) != 0;
    if (!$value$plusargs("bits=%s", bits_name)) $fatal(1, "missing +bits");
    if (!$value$plusargs("trace=%s", trace_name)) trace_name = "";

    // check the values the equations divide by
    if (tau1 <= 0.0 || c1 <= 0.0 || tau2 <= 0.0 || tauz < 0.0 || period <= 0.0) $fatal(1, "a time constant or C1 is not positive");
    if (gain1 <= 0.0 || gbw1 <= 0.0 || gain2 <= 0.0 || gbw2 <= 0.0) $fatal(1, "an OTA's gain or bandwidth is not positive");
    if (swing1 <= 0.0 || swing2 <= 0.0 || tp <= 0.0 || samples < 1 || steps < 4) $fatal(1, "a swing, tp, samples or steps is out of range");
    h = period / steps;

    // The decision lands at the end of the step that holds the sampling instant, so the pulse
    // must start in a later step.
    if (td <= h) $fatal(1, "td = %g s is not longer than the step of %g s; raise +steps", td, h);

    // build the exact step of the linear loop
    for (int k = 0; k < SIZE * SIZE; k++) rates[k] = 0.0;
    first_integrator();
    second_integrator();
    rates[5 * SIZE + 6] = 1.0 / h;
    exact_step();
    $display("model: step matrix from %0d squarings, running %0d cycles of %0d steps", squarings, samples, steps);

    seed_streams(seed);
    file_bits = $fopen(bits_name, "w");
    if (file_bits == 0) $fatal(1, "can't write %s", bits_name);
    file_trace = 0;
    if (trace_name != "") begin
      file_trace = $fopen(trace_name, "w");
      if (file_trace == 0) $fatal(1, "can't write %s", trace_name);
    end

    for (int k = 0; k < 4; k++) state[k] = 0.0;
    omega = 2.0 * 3.14159265358979324 * cycles / (samples * period);
    noise_sigma = noise_density / $sqrt(2.0 * h);
    peak1 = 0.0;
    peak2 = 0.0;
    level = 0;
    last_level = 0;
    rise = 0.0;
    fall = 0.0;
    last_rise = 0.0;
    last_fall = 0.0;
    cycle = 0;
    sample_time = sigma_clock > 0.0 ? sigma_clock * normal(CLOCK) : 0.0;

    // start half a period early, so that an early first sampling instant is still inside a step
    step_index = -(steps / 2);
    while (cycle < samples) begin
      t0 = step_index * h;
      t1 = t0 + h;

      // input at the step's midpoint, plus held white noise
      u = dc + amplitude * $sin(omega * (t0 + h / 2.0));
      if (noise_density > 0.0) u += noise_sigma * normal(NOISE);

      // this cycle's and the last cycle's pulses, weighted by their share of the step
      dac = 0.0;
      moment = 0.0;
      dac_pulse(t0, rise, fall, level, dac, moment);
      dac_pulse(t0, last_rise, last_fall, last_level, dac, moment);

      x2_start = state[3];
      for (int i = 0; i < 4; i++)
        next[i] = step_matrix[i * SIZE + 0] * state[0] + step_matrix[i * SIZE + 1] * state[1]
                + step_matrix[i * SIZE + 2] * state[2] + step_matrix[i * SIZE + 3] * state[3]
                + step_matrix[i * SIZE + 4] * u + step_matrix[i * SIZE + 5] * dac
                + step_matrix[i * SIZE + 6] * moment;
      state[0] = next[0];
      state[1] = clip(next[1], swing1);
      state[2] = next[2];
      state[3] = clip(next[3], swing2);
      if (magnitude(state[1]) > peak1) peak1 = magnitude(state[1]);
      if (magnitude(state[3]) > peak2) peak2 = magnitude(state[3]);

      // sample x2 inside the step, decide and schedule this cycle's pulse
      if (sample_time <= t1) begin
        sampled = x2_start + (state[3] - x2_start) * (sample_time - t0) / h;
        decision = quantizer(sampled);
        if (decision > 0) $fwrite(file_bits, "+1\n");
        else $fwrite(file_bits, "-1\n");
        if (file_trace != 0) $fwrite(file_trace, "%.15e\n", sampled);

        last_level = level;
        last_rise = rise;
        last_fall = fall;

        // The pulse-response hook runs the loop open, with one pulse in cycle 0 and none after.
        level = pulse_response ? (cycle == 0 ? 1 : 0) : decision;
        rise = sample_time + td;
        fall = rise + tp + (sigma_w > 0.0 ? sigma_w * normal(WIDTH) : 0.0);

        cycle++;
        sample_time = cycle * period + (sigma_clock > 0.0 ? sigma_clock * normal(CLOCK) : 0.0);
      end
      step_index++;
    end

    $fclose(file_bits);
    if (file_trace != 0) $fclose(file_trace);
    $display("x1_peak = %.9e", peak1);
    $display("x2_peak = %.9e", peak2);
    $finish;
  end

endmodule
