// Real-number model of one channel, from the SiPM cathode to hit.

`timescale 1ns / 1ps

module channel_model #(
    parameter int SEED = 1
) (
    input  logic [5:0] code,     // threshold DAC code
    input  logic       inject,   // test charge on the rising edge
    input  logic       \large , // large-SiPM setting, escaped as large is a keyword
    output logic       hit
);

  // Each block parameter below holds its value from the model_scan bench at tt on the drawn
  // core. scripts/model_scan.py sets each one with a plusarg of the same name from the block
  // benches that it runs at the corner. The block benches join the blocks as the channel does
  // but never use the channel's own netlist, whose peak and threshold the model is held to.
  // The conveyor, TIA and noise figures come in a second set for the large-SiPM setting, named
  // with the suffix _large, which holds the model_scan_large bench's values at tt on the
  // drawn core.

  // SIPM
  // The bench's network (sipm subcircuit), one firing cell and N - 1 lumped. The 35 pF variant
  // by default, the 320 pF one with +sipm_cells=3600 +sipm_cgrid=6.8e-12.
  real sipm_cd = 80e-15;
  real sipm_cq = 7e-15;
  real sipm_rq = 160e3;
  real sipm_cells = 394;
  real sipm_cgrid = 0.74e-12;
  real sipm_charge = 200e-15;    // one photo-electron

  // CONVEYOR
  // model_conveyor bench: input admittance sC + gm1 (1 - A), A = -A0 / (1 + s tau), fitted
  // over 10 to 300 MHz with the pad and the injector's plate on in
  real gm1 = 4.809e-3;
  real regulator_a0 = 8.530;
  real regulator_tau = 10.08e-9;
  real cin = 2.190e-12;

  // TIA
  // model_conveyor bench: transimpedance from out to vt over the same band,
  // Z0 (1 + s tz) / (1 + s / (Q w0) + s^2 / w0^2)
  real tia_gain = 3.870e3;
  real tia_zero = -0.3267e-9;    // a right half plane zero
  real tia_f0 = 85.69e6;
  real tia_q = 0.5520;
  real vt_rest = 52.957e-3;      // vt_rest_mv

  // LARGE-SIPM SETTING
  // The same figures from the model_conveyor bench with large high and the 320 pF SiPM
  real gm1_large = 6.811e-3;
  real regulator_a0_large = 6.083;
  real regulator_tau_large = 5.636e-9;
  real cin_large = 1.727e-12;
  real tia_gain_large = 3.841e3;
  real tia_zero_large = -0.3783e-9;
  real tia_f0_large = 89.26e6;
  real tia_q_large = 0.5387;
  real vt_rest_large = 52.957e-3;
  real noise_rms_large = 968.7e-6;

  // INJECTOR
  // model_injector bench: charge against tp level, and its delivery after the inject edge
  real injector_c = 1.0182e-12;  // injector_c_pf
  real injector_q0 = 0.0;        // injector_q0_fc
  real injector_tau = 0.7346e-9; // injector_tau_ns
  real injector_delay = 0.7301e-9;  // injector_delay_ns

  // DAC
  // model_dac bench: vth = zero + code LSB, on the discriminator's input
  real dac_zero = 53.024e-3;     // dac_zero_mv
  real dac_lsb = 3.7954e-3;      // dac_lsb_mv

  // DISCRIMINATOR
  // model_disc bench: trip on a slow ramp, hysteresis, delay against step overdrive, width and
  // dead time. A short pulse needs more than the ramp's trip, so model_scan.py also drives the
  // discriminator alone with this model's injected pulse and finds the overdrive that fires.
  // The hysteresis current stops when hit falls, so the release level lies under the trip by
  // disc_busy_hysteresis until then and by disc_hysteresis (the slow ramp's) after.
  real disc_offset = -0.6292e-3;     // disc_offset_mv
  real disc_hysteresis = 0.7964e-3;  // disc_hysteresis_mv
  real disc_busy_hysteresis = 7.5075e-3;  // disc_busy_hysteresis_mv
  real disc_delay_2mv = 4.6836e-9;   // disc_delay_2mv_ns
  real disc_delay_5mv = 4.3627e-9;
  real disc_delay_10mv = 4.0152e-9;
  real disc_delay_20mv = 3.6342e-9;
  real disc_delay_40mv = 3.2416e-9;
  real disc_width = 31.296e-9;       // disc_width_ns
  real disc_dead = 55.517e-9;        // disc_dead_ns
  real disc_pulse_overdrive = 5.629e-3;  // disc_pulse_overdrive_mv

  // NOISE
  // model_conveyor bench: .noise at vt with the SiPM, 10 kHz to 10 GHz
  real noise_rms = 559.2e-6;     // noise_uv

  // TESTER
  real tp_level_v = 48.67e-3;    // tp_1pe_mv, 1 p.e.-equivalent on the transistors at tt

  // BENCH-VISIBLE FIGURES
  real offset_v;
  real peak_1pe_v;
  real lsb_v;

  // SETTING IN USE
  bit  built_large;              // setting of the stored responses
  real active_gm1;
  real active_regulator_a0;
  real active_regulator_tau;
  real active_cin;
  real active_tia_gain;
  real active_tia_zero;
  real active_tia_f0;
  real active_tia_q;
  real active_vt_rest;
  real active_noise_rms;

  // RESPONSE WAVEFORMS
  // vt above its rest level, per coulomb injected and for one SiPM photo-electron
  localparam real STEP = 1e-12;
  localparam int SUBSTEPS = 10;   // stored every 10 ps
  localparam int SAMPLES = 8000;  // 80 ns
  real pulse_injected[0:SAMPLES-1];
  real pulse_photon[0:SAMPLES-1];

  // Nodal equations of the input: C dv/dt = -G v + i, nodes cell, rest and in
  real c_matrix[0:2][0:2];
  real c_inverse[0:2][0:2];
  real g_matrix[0:2][0:2];

  task automatic read_parameter(input string name, inout real value);
    string format;
    format = {name, "=%f"};
    void'($value$plusargs(format, value));
  endtask

  task automatic read_parameters;
    read_parameter("gm1", gm1);
    read_parameter("regulator_a0", regulator_a0);
    read_parameter("regulator_tau", regulator_tau);
    read_parameter("cin", cin);
    read_parameter("tia_gain", tia_gain);
    read_parameter("tia_f0", tia_f0);
    read_parameter("tia_q", tia_q);
    read_parameter("tia_zero", tia_zero);
    read_parameter("vt_rest", vt_rest);
    read_parameter("injector_c", injector_c);
    read_parameter("injector_q0", injector_q0);
    read_parameter("injector_tau", injector_tau);
    read_parameter("injector_delay", injector_delay);
    read_parameter("dac_zero", dac_zero);
    read_parameter("dac_lsb", dac_lsb);
    read_parameter("disc_offset", disc_offset);
    read_parameter("disc_hysteresis", disc_hysteresis);
    read_parameter("disc_busy_hysteresis", disc_busy_hysteresis);
    read_parameter("disc_delay_2mv", disc_delay_2mv);
    read_parameter("disc_delay_5mv", disc_delay_5mv);
    read_parameter("disc_delay_10mv", disc_delay_10mv);
    read_parameter("disc_delay_20mv", disc_delay_20mv);
    read_parameter("disc_delay_40mv", disc_delay_40mv);
    read_parameter("disc_width", disc_width);
    read_parameter("disc_dead", disc_dead);
    read_parameter("disc_pulse_overdrive", disc_pulse_overdrive);
    read_parameter("noise_rms", noise_rms);
    read_parameter("tp_level_v", tp_level_v);

    read_parameter("gm1_large", gm1_large);
    read_parameter("regulator_a0_large", regulator_a0_large);
    read_parameter("regulator_tau_large", regulator_tau_large);
    read_parameter("cin_large", cin_large);
    read_parameter("tia_gain_large", tia_gain_large);
    read_parameter("tia_zero_large", tia_zero_large);
    read_parameter("tia_f0_large", tia_f0_large);
    read_parameter("tia_q_large", tia_q_large);
    read_parameter("vt_rest_large", vt_rest_large);
    read_parameter("noise_rms_large", noise_rms_large);

    read_parameter("sipm_cells", sipm_cells);
    read_parameter("sipm_cgrid", sipm_cgrid);
  endtask

  task automatic select_setting(input bit large_setting);
    built_large = large_setting;
    active_gm1 = large_setting ? gm1_large : gm1;
    active_regulator_a0 = large_setting ? regulator_a0_large : regulator_a0;
    active_regulator_tau = large_setting ? regulator_tau_large : regulator_tau;
    active_cin = large_setting ? cin_large : cin;
    active_tia_gain = large_setting ? tia_gain_large : tia_gain;
    active_tia_zero = large_setting ? tia_zero_large : tia_zero;
    active_tia_f0 = large_setting ? tia_f0_large : tia_f0;
    active_tia_q = large_setting ? tia_q_large : tia_q;
    active_vt_rest = large_setting ? vt_rest_large : vt_rest;
    active_noise_rms = large_setting ? noise_rms_large : noise_rms;
  endtask

  task automatic build_input_network;
    real lumped_cd, lumped_cq, lumped_rq, det;
    lumped_cd = sipm_cd * (sipm_cells - 1);
    lumped_cq = sipm_cq * (sipm_cells - 1);
    lumped_rq = sipm_rq / (sipm_cells - 1);

    c_matrix[0][0] = sipm_cd + sipm_cq;  c_matrix[0][1] = 0;                      c_matrix[0][2] = -sipm_cq;
    c_matrix[1][0] = 0;                  c_matrix[1][1] = lumped_cd + lumped_cq;  c_matrix[1][2] = -lumped_cq;
    c_matrix[2][0] = -sipm_cq;           c_matrix[2][1] = -lumped_cq;
    c_matrix[2][2] = active_cin + sipm_cgrid + sipm_cq + lumped_cq;

    g_matrix[0][0] = 1 / sipm_rq;   g_matrix[0][1] = 0;              g_matrix[0][2] = -1 / sipm_rq;
    g_matrix[1][0] = 0;             g_matrix[1][1] = 1 / lumped_rq;  g_matrix[1][2] = -1 / lumped_rq;
    g_matrix[2][0] = -1 / sipm_rq;  g_matrix[2][1] = -1 / lumped_rq;
    g_matrix[2][2] = 1 / sipm_rq + 1 / lumped_rq;

    det = c_matrix[0][0] * (c_matrix[1][1] * c_matrix[2][2] - c_matrix[1][2] * c_matrix[2][1])
        - c_matrix[0][1] * (c_matrix[1][0] * c_matrix[2][2] - c_matrix[1][2] * c_matrix[2][0])
        + c_matrix[0][2] * (c_matrix[1][0] * c_matrix[2][1] - c_matrix[1][1] * c_matrix[2][0]);
    for (int row = 0; row < 3; row++)
      for (int column = 0; column < 3; column++)
        c_inverse[column][row] = cofactor(row, column) / det;
  endtask

  function automatic real cofactor(input int row, input int column);
    int r0, r1, c0, c1;
    r0 = (row == 0) ? 1 : 0;
    r1 = (row == 2) ? 1 : 2;
    c0 = (column == 0) ? 1 : 0;
    c1 = (column == 2) ? 1 : 2;
    cofactor = ((row + column) % 2 ? -1.0 : 1.0)
             * (c_matrix[r0][c0] * c_matrix[r1][c1] - c_matrix[r0][c1] * c_matrix[r1][c0]);
  endfunction

  // One response, by forward Euler at 1 ps. The injected charge leaves in through the
  // injector's delay and time constant; the photo-electron leaves the firing cell at once.
  task automatic respond(input bit photon);
    real v[0:2];
    real dv[0:2];
    real current[0:2];
    real regulator, m1_current, tia_out, tia_slope, tia_accel, injected, time_now;
    real omega;
    omega = 6.283185307 * active_tia_f0;
    for (int node = 0; node < 3; node++) v[node] = 0;
    regulator = 0;
    tia_out = 0;
    tia_slope = 0;
    if (photon)
      for (int node = 0; node < 3; node++) v[node] = -sipm_charge * c_inverse[node][0];

    for (int sample = 0; sample < SAMPLES; sample++) begin
      for (int substep = 0; substep < SUBSTEPS; substep++) begin
        time_now = (sample * SUBSTEPS + substep) * STEP;
        injected = 0;
        if (!photon && time_now >= injector_delay)
          injected = $exp(-(time_now - injector_delay) / injector_tau) / injector_tau;

        // M1 carries gm1 (v(g1) - v(in)) into in, and the same current out of out
        m1_current = active_gm1 * (regulator - v[2]);
        for (int node = 0; node < 3; node++)
          current[node] = -(g_matrix[node][0] * v[0] + g_matrix[node][1] * v[1] + g_matrix[node][2] * v[2]);
        current[2] = current[2] + m1_current - injected;
        for (int node = 0; node < 3; node++)
          dv[node] = c_inverse[node][0] * current[0] + c_inverse[node][1] * current[1]
                   + c_inverse[node][2] * current[2];
        for (int node = 0; node < 3; node++) v[node] = v[node] + STEP * dv[node];
        regulator = regulator
                  + STEP * (-active_regulator_a0 * v[2] - regulator) / active_regulator_tau;

        // TIA: x'' = w0^2 (Z0 i - x) - (w0 / Q) x', and vt = x + tz x'
        tia_accel = omega * omega * (active_tia_gain * m1_current - tia_out)
                  - omega / active_tia_q * tia_slope;
        tia_slope = tia_slope + STEP * tia_accel;
        tia_out = tia_out + STEP * tia_slope;
      end
      if (photon) pulse_photon[sample] = tia_out + active_tia_zero * tia_slope;
      else pulse_injected[sample] = tia_out + active_tia_zero * tia_slope;
    end
  endtask

  // DELAY AGAINST OVERDRIVE
  // Interpolated in the logarithm of the overdrive, held flat outside 2 to 40 mV
  function automatic real disc_delay(input real overdrive);
    real points[0:4];
    real delays[0:4];
    real fraction;
    points = '{2e-3, 5e-3, 10e-3, 20e-3, 40e-3};
    delays = '{disc_delay_2mv, disc_delay_5mv, disc_delay_10mv, disc_delay_20mv, disc_delay_40mv};
    if (overdrive <= points[0]) return delays[0];
    for (int index = 0; index < 4; index++)
      if (overdrive <= points[index + 1]) begin
        fraction = $ln(overdrive / points[index]) / $ln(points[index + 1] / points[index]);
        return delays[index] + fraction * (delays[index + 1] - delays[index]);
      end
    return delays[4];
  endfunction

  // STARTING UP
  integer seed;
  realtime ready_at;
  real injected_charge;

  task automatic build_responses(input bit large_setting);
    select_setting(large_setting);
    build_input_network();
    respond(1'b0);
    respond(1'b1);
    peak_1pe_v = 0;
    for (int sample = 0; sample < SAMPLES; sample++)
      if (pulse_photon[sample] > peak_1pe_v) peak_1pe_v = pulse_photon[sample];
  endtask

  // An unknown or floating large counts as the default setting. offset_v is set once only,
  // because a bench may shift it after start-up and a change of setting must keep that.
  initial begin
    hit = 1'b0;
    seed = SEED;
    ready_at = 0;
    read_parameters();
    offset_v = disc_offset;
    lsb_v = dac_lsb;
    forever begin
      build_responses(\large  === 1'b1);
      wait ((\large  === 1'b1) != built_large);
    end
  end

  // INJECTION
  // Noise is one gaussian draw for each pulse: its spectrum lies well above the pulse's.
  always @(posedge inject) begin : injection
    real threshold, trip, noise, level, peak, crossing, overdrive, fired, hysteresis, trip_fall;
    realtime start;
    start = $realtime;
    injected_charge = injector_c * tp_level_v + injector_q0;
    threshold = dac_zero + code * dac_lsb;
    trip = threshold + offset_v;
    noise = active_noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;

    peak = 0;
    crossing = -1;
    for (int sample = 0; sample < SAMPLES; sample++) begin
      level = active_vt_rest + noise + injected_charge * pulse_injected[sample];
      if (level > peak) peak = level;
      if (crossing < 0 && level > trip) crossing = sample * SUBSTEPS * STEP;
    end

    overdrive = peak - trip;
    if (crossing >= 0 && overdrive >= disc_pulse_overdrive && start + crossing * 1e9 >= ready_at) begin
      fired = crossing + disc_delay(overdrive);

      // trip falls once vt stays under the release level, and the dead timer runs from
      // whichever of hit and trip falls last. A level still over it at the end of the stored
      // response counts as released there.
      trip_fall = SAMPLES * SUBSTEPS * STEP;
      for (int sample = SAMPLES - 1; sample >= 0; sample--) begin
        hysteresis = (sample * SUBSTEPS * STEP < fired + disc_width) ? disc_busy_hysteresis
                                                                     : disc_hysteresis;
        if (active_vt_rest + noise + injected_charge * pulse_injected[sample] > trip - hysteresis)
          break;
        trip_fall = sample * SUBSTEPS * STEP;
      end

      #(fired * 1e9);
      hit = 1'b1;
      ready_at = $realtime + disc_dead * 1e9;
      if (start + (trip_fall + disc_dead - disc_width) * 1e9 > ready_at)
        ready_at = start + (trip_fall + disc_dead - disc_width) * 1e9;
      #(disc_width * 1e9);
      hit = 1'b0;
    end
  end

endmodule
