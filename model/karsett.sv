`timescale 1ns / 1fs

// karsett track-and-hold, real-number model
module karsett #(
  parameter PARAMETERS = "karsett.par",
  parameter integer SEED = 1,
  parameter bit NOISE = 1,
  parameter real STEP = 0.05
) (
  input real vin,
  input real vcm,
  output real out,
  input logic clk,
  input real iref,
  input real vdd,
  input real vss
);

  localparam integer SIZE = 64;
  localparam real PI = 3.14159265358979;
  localparam integer RON = 0, GAIN = 1;

  // block simulation results at one corner
  real par_vdd, par_iref, par_temp;
  real rsrc, cs, beta, offset, out_low, out_high, noise_ktc, noise_rest;
  real ugf_hold, pm_hold, ugf_track, pm_track;
  real slew_hold, slew_track;
  real t_sample, t_p1_fall, t_hold, t_hold_end, t_track, t_p1_rise;
  real table_x[0:1][0:SIZE-1], table_y[0:1][0:SIZE-1];
  integer points[0:1];

  // switch phases: p1 closes s_in, p1a closes s_bp, p2 closes s_fb
  logic p1, p1a, p2;

  real va, vs, target, z, last, vin_last, vin_slope;
  real w_hold, w_hold_2, w_track, w_track_2;
  real phi_hold[0:3], phi_track[0:3];
  integer seed_ktc, seed_rest;

  // tables are linear between their points and flat beyond their ends
  function real lookup(input integer kind, input real v);
    integer i, n;
    begin
      n = points[kind];
      i = 0;
      while (i < n - 2 && v > table_x[kind][i + 1]) i = i + 1;
      if (v <= table_x[kind][0]) lookup = table_y[kind][0];
      else if (v >= table_x[kind][n - 1]) lookup = table_y[kind][n - 1];
      else lookup = table_y[kind][i] + (table_y[kind][i + 1] - table_y[kind][i])
                    * (v - table_x[kind][i]) / (table_x[kind][i + 1] - table_x[kind][i]);
    end
  endfunction

  // average gain between vcm and v: the integral of dv / A(v) over that span
  function automatic real average_gain(input real v);
    integer k, steps;
    real lo, hi, h, sum, a, b;
    begin
      lo = v < vcm ? v : vcm;
      hi = v < vcm ? vcm : v;
      if (hi - lo < 1e-6) average_gain = lookup(GAIN, v);
      else begin
        steps = 64;
        h = (hi - lo) / steps;
        sum = 0.0;
        for (k = 0; k < steps; k = k + 1) begin
          a = lookup(GAIN, lo + k * h);
          b = lookup(GAIN, lo + (k + 1) * h);
          sum = sum + 0.5 * h * (1.0 / a + 1.0 / b);
        end
        average_gain = (hi - lo) / sum;
      end
    end
  endfunction

  // held value: vcm + (vs - vcm) A beta / (1 + A beta) + offset, A averaged up to the held value
  function automatic real held_value(input real sample);
    integer k;
    real v, a;
    begin
      v = sample;
      for (k = 0; k < 4; k = k + 1) begin
        a = average_gain(v) * beta;
        v = vcm + (sample - vcm) * a / (1.0 + a) + offset;
      end
      held_value = v;
    end
  endfunction

  // the loop as an integrator w_t / s with a second pole w_2, which give the measured ugf and margin
  function automatic real second_pole(input real ugf, input real pm);
    second_pole = 2.0 * PI * ugf / $tan((90.0 - pm) * PI / 180.0);
  endfunction

  function automatic real integrator(input real ugf, input real pm);
    integrator = 2.0 * PI * ugf * $sqrt(1.0 + (2.0 * PI * ugf / second_pole(ugf, pm)) ** 2);
  endfunction

  // one step of h seconds, exact for the linear loop and for a slewing integrator
  task settle(input real goal, input bit hold, input real h);
    real ez, ey, rate, w_t, w_2, slew;
    begin
      w_t = hold ? w_hold : w_track;
      w_2 = hold ? w_hold_2 : w_track_2;
      slew = hold ? slew_hold : slew_track;
      ez = z - goal;
      ey = out - goal;
      rate = -w_t * ey;
      if (rate > slew || rate < -slew) begin
        rate = rate > 0 ? slew : -slew;
        out = z + rate * h - rate / w_2 + (out - z + rate / w_2) * $exp(-w_2 * h);
        z = z + rate * h;
      end else if (ez * ez + ey * ey > 1e-24) begin
        z = goal + (hold ? phi_hold[0] : phi_track[0]) * ez + (hold ? phi_hold[1] : phi_track[1]) * ey;
        out = goal + (hold ? phi_hold[2] : phi_track[2]) * ez + (hold ? phi_hold[3] : phi_track[3]) * ey;
      end
    end
  endtask

  // exp(a h) of the linear loop, a = [0 -w_t; w_2 -w_2] on (z, out) less the goal, by its series
  task automatic transition(input real w_t, input real w_2, input real h,
                            output real p0, output real p1, output real p2, output real p3);
    real t0, t1, t2, t3, n0, n1, n2, n3;
    integer k;
    begin
      t0 = 1.0; t1 = 0.0; t2 = 0.0; t3 = 1.0;
      p0 = 1.0; p1 = 0.0; p2 = 0.0; p3 = 1.0;
      for (k = 1; k < 12; k = k + 1) begin
        n0 = t1 * w_2 * h / k;
        n1 = (-t0 * w_t - t1 * w_2) * h / k;
        n2 = t3 * w_2 * h / k;
        n3 = (-t2 * w_t - t3 * w_2) * h / k;
        t0 = n0; t1 = n1; t2 = n2; t3 = n3;
        p0 = p0 + t0; p1 = p1 + t1; p2 = p2 + t2; p3 = p3 + t3;
      end
    end
  endtask

  // plate a over h ns of an input ramp from vin_last to v, with the on-resistance at v
  task track_input(input real v, input real h);
    real tau, slope;
    begin
      tau = (rsrc + lookup(RON, v)) * cs;
      slope = (v - vin_last) / (h * 1e-9);
      va = v - slope * tau + (va - vin_last + slope * tau) * $exp(-h * 1e-9 / tau);
    end
  endtask

  // out stops where the ota's output stage does
  function automatic real limited(input real v);
    limited = v > out_high ? out_high : v < out_low ? out_low : v;
  endfunction

  // gaussians in units of one sigma, one seeded generator for each noise term
  function automatic real normal_ktc();
    normal_ktc = $dist_normal(seed_ktc, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real normal_rest();
    normal_rest = $dist_normal(seed_rest, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real number(input string word);
    real value;
    string rest;
    begin
      if ($sscanf(word, "%f%s", value, rest) != 1) $fatal(1, "karsett: %0s is not a number in %0s", word, PARAMETERS);
      number = value;
    end
  endfunction

  task automatic read_parameters;
    integer fd, count, kind;
    string line, name, first, second, extra;
    real x, y;
    begin
      fd = $fopen(PARAMETERS, "r");
      if (fd == 0) $fatal(1, "karsett: cannot open %0s", PARAMETERS);
      points[RON] = 0;
      points[GAIN] = 0;
      par_vdd = -1; par_iref = -1; par_temp = -300; rsrc = -1; cs = -1; beta = -1;
      ugf_hold = -1; pm_hold = -1; ugf_track = -1; pm_track = -1; slew_hold = -1; slew_track = -1;
      t_sample = -1; t_p1_fall = -1; t_hold = -1; t_hold_end = -1; t_track = -1; t_p1_rise = -1;
      offset = 1e9; out_low = 1e9; out_high = -1e9; noise_ktc = -1; noise_rest = -1;
      while (!$feof(fd)) begin
        count = $fgets(line, fd);
        if (count > 0) count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
        if (count > 0 && name.substr(0, 0) != "#") begin
          if (count < 2 || count > 3) $fatal(1, "karsett: %0s takes one or two numbers in %0s", name, PARAMETERS);
          x = number(first);
          y = count == 3 ? number(second) : 0.0;
          if (name == "vdd_v") par_vdd = x;
          else if (name == "iref_a") par_iref = x;
          else if (name == "temp_c") par_temp = x;
          else if (name == "rsrc_ohm") rsrc = x;
          else if (name == "cs_f") cs = x;
          else if (name == "beta") beta = x;
          else if (name == "offset_v") offset = x;
          else if (name == "out_low_v") out_low = x;
          else if (name == "out_high_v") out_high = x;
          else if (name == "noise_ktc_v") noise_ktc = x;
          else if (name == "noise_rest_v") noise_rest = x;
          else if (name == "ugf_hold_hz") ugf_hold = x;
          else if (name == "pm_hold_deg") pm_hold = x;
          else if (name == "ugf_track_hz") ugf_track = x;
          else if (name == "pm_track_deg") pm_track = x;
          else if (name == "slew_hold_v_per_s") slew_hold = x;
          else if (name == "slew_track_v_per_s") slew_track = x;
          else if (name == "sample_ns") t_sample = x;
          else if (name == "p1_fall_ns") t_p1_fall = x;
          else if (name == "hold_ns") t_hold = x;
          else if (name == "hold_end_ns") t_hold_end = x;
          else if (name == "track_ns") t_track = x;
          else if (name == "p1_rise_ns") t_p1_rise = x;
          else if (name == "ron_ohm" || name == "gain") begin
            kind = name == "ron_ohm" ? RON : GAIN;
            if (count != 3 || points[kind] == SIZE) $fatal(1, "karsett: bad %0s line in %0s", name, PARAMETERS);
            table_x[kind][points[kind]] = x;
            table_y[kind][points[kind]] = y;
            points[kind] = points[kind] + 1;
          end
          else $fatal(1, "karsett: unknown parameter %0s in %0s", name, PARAMETERS);
        end
      end
      $fclose(fd);
      if (points[RON] < 2 || points[GAIN] < 2) $fatal(1, "karsett: %0s needs two ron_ohm and two gain lines or more", PARAMETERS);
      if (par_vdd <= 0 || par_iref <= 0 || par_temp < -273 || rsrc < 0 || cs <= 0 || beta <= 0 || beta > 1
          || ugf_hold <= 0 || pm_hold <= 0 || pm_hold >= 90 || ugf_track <= 0 || pm_track <= 0 || pm_track >= 90
          || slew_hold <= 0 || slew_track <= 0 || t_sample < 0 || t_p1_fall < 0 || t_hold < 0
          || t_hold_end < 0 || t_track < 0 || t_p1_rise < 0 || offset > 1
          || out_low < 0 || out_high > par_vdd || out_low >= out_high || noise_ktc < 0 || noise_rest < 0)
        $fatal(1, "karsett: %0s lacks a parameter or has one out of range", PARAMETERS);
      if (t_sample >= t_p1_fall)
        $fatal(1, "karsett: %0s samples at %g ns, after s_in opens at %g ns", PARAMETERS, t_sample, t_p1_fall);
    end
  endtask

  initial begin
    read_parameters;
    // the second generator starts far from the first, so the two terms are not drawn alike
    seed_ktc = SEED;
    seed_rest = SEED + 1000003;
    w_hold = integrator(ugf_hold, pm_hold);
    w_hold_2 = second_pole(ugf_hold, pm_hold);
    w_track = integrator(ugf_track, pm_track);
    w_track_2 = second_pole(ugf_track, pm_track);
    transition(w_hold, w_hold_2, STEP * 1e-9, phi_hold[0], phi_hold[1], phi_hold[2], phi_hold[3]);
    transition(w_track, w_track_2, STEP * 1e-9, phi_track[0], phi_track[1], phi_track[2], phi_track[3]);
    {p1, p1a, p2} = 3'b110;
  end

  // supply and reference as characterised
  initial begin
    #(STEP);
    if (vdd < 0.99 * par_vdd || vdd > 1.01 * par_vdd || iref < 0.99 * par_iref || iref > 1.01 * par_iref)
      $warning("karsett: vdd %g V and iref %g A differ from the characterised %g V and %g A",
               vdd, iref, par_vdd, par_iref);
  end

  // non-overlapping phases from the clock: high holds, low tracks
  always @(posedge clk) begin
    p1a <= #(t_sample) 1'b0;
    p1 <= #(t_p1_fall) 1'b0;
    p2 <= #(t_hold) 1'b1;
  end

  always @(negedge clk) begin
    p2 <= #(t_hold_end) 1'b0;
    p1 <= #(t_p1_rise) 1'b1;
    p1a <= #(t_track) 1'b1;
  end

  // sample as s_bp stops taking charge: kT/C on the summing node, and the ota and the other
  // switches in track and hold as one more term at out
  always @(negedge p1a) begin
    if (p1 && $realtime > last) begin
      track_input(vin_last + vin_slope * ($realtime - last), $realtime - last);
      vin_last = vin_last + vin_slope * ($realtime - last);
      last = $realtime;
    end
    vs = va + (NOISE ? noise_ktc * normal_ktc() : 0.0);
    target = held_value(vs) + (NOISE ? noise_rest * normal_rest() : 0.0);
  end

  // hold and track start from rest
  always @(posedge p2 or posedge p1a) z = out;

  // at rest in track at the start
  initial begin
    #0;
    va = vin;
    vin_last = vin;
    vin_slope = 0;
    out = limited(vcm);
    z = out;
    target = vcm;
    last = 0;
  end

  always begin
    #(STEP);

    // plate a tracks vin through the source and s_in, or follows out through s_fb
    if (p1 && $realtime > last) track_input(vin, $realtime - last);
    else if (p2) va = out;

    // hold settles to the held value, track returns out to vcm in unity gain
    if (p2) settle(target, 1, STEP * 1e-9);
    else if (p1a) settle(vcm, 0, STEP * 1e-9);

    out = limited(out);
    if ($realtime > last) vin_slope = (vin - vin_last) / ($realtime - last);
    vin_last = vin;
    last = $realtime;
  end

endmodule
