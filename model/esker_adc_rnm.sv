`timescale 1ns/1ps

module esker_adc_rnm #(
  parameter PARAMS = "model.params",
  parameter integer SEED   = 1
) (
  input  real        ainp,
  input  real        ainn,
  input  real        vref,
  input  real        avdd,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bg_en,
  input  logic       trim_ld,
  input  logic [4:0] trim_in,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic [4:0] trim,
  output logic       cal_done
);

  localparam real BOLTZMANN = 1.380649e-23;

  // parameters of the corner, from the block runs
  real temp_c, vcm;
  real cp[0:10], cn[0:10];
  real cp_par, cn_par;
  real trip_p[0:15], trip_n[0:15], trip_ph[0:15], trip_nh[0:15];
  real noise_v, delay_1mv, tau_regen, t_sample, tau_track, offset_v;

  // knobs for the controller's testbench, zero in every bench of the converter
  real  offset_shift = 0.0;
  logic flip_next = 1'b0;

  integer seed_state = SEED;

  // controller
  logic       cmp, cmp_en, smp, smpt;
  logic [9:0] dac_p, dac_n;
  logic [15:0] trim_p, trim_n;

  esker_ctrl ctrl (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .bg_en    (bg_en),
    .trim_ld  (trim_ld),
    .trim_in  (trim_in),
    .cmp_en   (cmp_en),
    .smp      (smp),
    .smpt     (smpt),
    .dac_p    (dac_p),
    .dac_n    (dac_n),
    .trim_p   (trim_p),
    .trim_n   (trim_n),
    .trim     (trim),
    .cal_done (cal_done),
    .dout     (dout),
    .dvalid   (dvalid)
  );

  // parameter file, each of the 96 names exactly once; vref comes from the pin
  logic [95:0] seen = '0;

  function automatic void fail(input string message);
    $fatal(1, "esker_adc_rnm: %s", message);
  endfunction

  function automatic void load(input string path);
    integer file, count, index;
    string  line, name;
    real    value;
    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open ", path});
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count > 1 && line[0] != "#") begin
        if ($sscanf(line, "%s %f", name, value) != 2)
          fail({"unreadable line in ", path, ": ", line});
        index = set(name, value);
        if (index >= 0) begin
          if (seen[index])
            fail({"parameter given twice: ", name});
          seen[index] = 1'b1;
        end
      end
    end
    $fclose(file);
    if (seen !== '1)
      fail({path, " lacks some of the 96 parameters"});
    if (tau_track <= 0.0 || t_sample < 0.0 || tau_regen <= 0.0 || delay_1mv <= 0.0)
      fail({path, ": a time constant or delay is not positive"});
  endfunction

  // one named parameter and its index, -1 for vref
  function automatic integer set(input string name, input real value);
    integer index;
    if (name == "vref")           set = -1;
    else if (name == "temp_c")    begin temp_c = value;    set = 0;  end
    else if (name == "vcm")       begin vcm = value;       set = 1;  end
    else if (name == "cp_dum")    begin cp[10] = value;    set = 2;  end
    else if (name == "cn_dum")    begin cn[10] = value;    set = 3;  end
    else if (name == "cp_par")    begin cp_par = value;    set = 4;  end
    else if (name == "cn_par")    begin cn_par = value;    set = 5;  end
    else if (name == "noise_v")   begin noise_v = value;   set = 6;  end
    else if (name == "delay_1mv") begin delay_1mv = value; set = 7;  end
    else if (name == "tau_regen") begin tau_regen = value; set = 8;  end
    else if (name == "t_sample")  begin t_sample = value;  set = 9;  end
    else if (name == "tau_track") begin tau_track = value; set = 10; end
    else if (name == "offset_v")  begin offset_v = value;  set = 95; end
    else if (name.len() == 3 && $sscanf(name, "cp%d", index) == 1 && index >= 0 && index <= 9)
      begin cp[index] = value; set = 11 + index; end
    else if (name.len() == 3 && $sscanf(name, "cn%d", index) == 1 && index >= 0 && index <= 9)
      begin cn[index] = value; set = 21 + index; end
    else if ($sscanf(name, "trip_ph%d", index) == 1 && index >= 0 && index <= 15)
      begin trip_ph[index] = value; set = 31 + index; end
    else if ($sscanf(name, "trip_nh%d", index) == 1 && index >= 0 && index <= 15)
      begin trip_nh[index] = value; set = 47 + index; end
    else if ($sscanf(name, "trip_p%d", index) == 1 && index >= 0 && index <= 15)
      begin trip_p[index] = value; set = 63 + index; end
    else if ($sscanf(name, "trip_n%d", index) == 1 && index >= 0 && index <= 15)
      begin trip_n[index] = value; set = 79 + index; end
    else begin
      fail({"unknown parameter ", name});
      set = -1;
    end
  endfunction

  initial load(PARAMS);

  // gaussian draw of unit variance
  function automatic real gauss();
    gauss = $dist_normal(seed_state, 0, 1000000) / 1.0e6;
  endfunction

  // sampler
  // one pole of tau_track, exact between input events; held t_sample after smpt falls
  real track_p = 0.0, track_n = 0.0;
  real input_p = 0.0, input_n = 0.0;
  realtime last_event = 0.0;
  real held_p = 0.0, held_n = 0.0;
  real ktc_p = 0.0, ktc_n = 0.0;
  real total_p, total_n;

  function automatic void advance();
    real decay;
    decay = $exp(-($realtime - last_event) * 1.0e-9 / tau_track);
    track_p = input_p + (track_p - input_p) * decay;
    track_n = input_n + (track_n - input_n) * decay;
    last_event = $realtime;
    input_p = ainp;
    input_n = ainn;
  endfunction

  always @(ainp or ainn)
    advance();

  always @(negedge smpt) begin
    #(t_sample * 1.0e9);
    advance();
    total_p = cp_par;
    total_n = cn_par;
    for (int i = 0; i <= 10; i++) begin
      total_p = total_p + cp[i];
      total_n = total_n + cn[i];
    end
    held_p = track_p;
    held_n = track_n;
    ktc_p = $sqrt(BOLTZMANN * (temp_c + 273.15) / total_p) * gauss();
    ktc_n = $sqrt(BOLTZMANN * (temp_c + 273.15) / total_n) * gauss();
  end

  // top plates
  // vtop = vcm + sum ci (vbottom,i - vheld) / (ct + cpar); p dummy on ground, n dummy on vref
  function automatic real top(input logic side_n, input logic [9:0] code, input real held,
                              input real ktc, input real reference);
    real charge, total, unit;
    charge = (side_n ? cn[10] : cp[10]) * ((side_n ? reference : 0.0) - held);
    total = (side_n ? cn_par + cn[10] : cp_par + cp[10]);
    for (int i = 0; i < 10; i++) begin
      unit = side_n ? cn[i] : cp[i];
      charge = charge + unit * ((code[i] ? reference : 0.0) - held);
      total = total + unit;
    end
    top = vcm + charge / total + ktc;
  endfunction

  real top_p, top_n;

  always @* begin
    if (smpt) begin
      top_p = vcm;
      top_n = vcm;
    end else if (smp) begin
      top_p = vcm + (ainp - held_p) + ktc_p;
      top_n = vcm + (ainn - held_n) + ktc_n;
    end else begin
      top_p = top(1'b0, dac_p, held_p, ktc_p, vref);
      top_n = top(1'b1, dac_n, held_n, ktc_n, vref);
    end
  end

  // comparator trip point for the trim state
  // one bank at code k with the other bank's half unit on or off is a table entry, any other
  // state adds the banks' shifts
  function automatic real trip(input logic [15:0] on_p, input logic [15:0] on_n);
    integer count_p, count_n;
    count_p = 0;
    count_n = 0;
    for (int k = 1; k < 16; k++) begin
      count_p = count_p + on_p[k];
      count_n = count_n + on_n[k];
    end
    if (count_n == 0 && !on_n[0])
      trip = on_p[0] ? trip_nh[0] + trip_p[count_p] - trip_p[0] : trip_p[count_p];
    else if (count_p == 0 && !on_p[0])
      trip = on_n[0] ? trip_ph[0] + trip_n[count_n] - trip_n[0] : trip_n[count_n];
    else if (count_p == 0 && on_p[0] && !on_n[0])
      trip = trip_nh[count_n];
    else if (count_n == 0 && on_n[0] && !on_p[0])
      trip = trip_ph[count_p];
    else
      trip = trip_p[count_p] + trip_n[count_n] - trip_p[0]
             + (on_p[0] ? trip_nh[0] - trip_p[0] : 0.0) + (on_n[0] ? trip_ph[0] - trip_p[0] : 0.0);
  endfunction

  // latch
  // decides on the rising edge while enabled; delay tau_regen ln(1 mV / |overdrive|), no
  // shorter than at 10 mV, so a late decision reaches the controller one edge late
  real overdrive, delay;
  logic decision;

  initial cmp = 1'b0;

  always @(posedge clk) begin
    if (cmp_en === 1'b1) begin
      overdrive = top_p - top_n + noise_v * gauss() - (trip(trim_p, trim_n) + offset_v + offset_shift);
      decision = overdrive > 0.0;
      if (flip_next) begin
        decision = !decision;
        flip_next = 1'b0;
      end
      delay = delay_1mv + tau_regen * $ln(1.0e-3 / ((overdrive > 0.0 ? overdrive : -overdrive) + 1.0e-12));
      if (delay < delay_1mv - tau_regen * $ln(10.0))
        delay = delay_1mv - tau_regen * $ln(10.0);
      if (avdd < 1.0)
        cmp <= #(delay * 1e9) 1'bx;
      else
        cmp <= #(delay * 1e9) decision;
    end
  end

endmodule
