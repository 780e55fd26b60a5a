// Real-number model of pecsamp_analog with its dividers' reset, parameters read from a file at time 0.
`timescale 1ns/1fs

module pecsamp_model (
  input  logic         en,
  input  logic         \ref ,
  input  logic [4:0]   band,
  input  logic [127:0] fine,
  input  logic [1:0]   dith,
  input  logic [5:0]   trim,
  input  logic         div_reset,
  output logic         bbpd_out,
  output logic [1:0]   ph,
  output logic         fb
);

  // KNOBS
  real temp_step = 0.0;  // degC from the corner's temperature

  logic bias_ready, d3;
  real  frequency, phase, anchor, vreg;
  int   version;

  // BLOCKS
  bias_model bias (.en, .ready(bias_ready));

  ldo_model ldo (.bias_ready, .trim, .temp_step, .vreg);

  dco_model dco (.en, .bias_ready, .band, .fine, .dith, .frequency, .phase, .anchor, .version);

  div3_model div3 (.frequency, .phase, .anchor, .version, .vreg, .temp_step, .d3);

  tspc_model tspc (.d3, .div_reset, .ph, .fb);

  bbpd_model bbpd (.ref_clk(\ref ), .fb, .out(bbpd_out));

  // PARAMETER NAMES
  localparam int COUNT = 40;
  string names [0:COUNT-1] = '{
    "dco_f_band_low_hz", "dco_f_band_high_hz", "dco_band_fit", "dco_f_band_below_hz", "dco_f_band_fit_hz",
    "dco_f_band_next_hz",
    "dco_fine_ref", "dco_fine_step_hz", "dco_dith_step_hz", "dco_fast", "dco_rail_tau_ns",
    "dco_startup_ns", "dco_step",
    "ldo_vreg_step_v", "ldo_tau_ns", "ldo_vreg_tc_v_per_c",
    "div_window_low_hz", "div_window_high_hz", "div_vreg_fit_v", "div_ring_slope_per_v",
    "div_free_rate_hz", "div_vreg_min_v", "div_mode", "div_ratio", "div_window_shift_codes",
    "div_ring_tc_per_c", "div_lag_ps_per_mhz", "div_lag_tau_ns",
    "tspc_div4_delay_ps", "tspc_div2_delay_ps",
    "bbpd_offset_ps", "bbpd_hysteresis_ps", "bbpd_window_ps", "bbpd_delay_ps", "bbpd_noise_ps",
    "bbpd_seed", "bias_settle_ns", "temp_step_c", "dco_fine_units", "corner_vdd_v"
  };

  real vdd = 1.8;        // corner supply, for the record only
  real fine_units = 128;  // for the record only

  task automatic set_value(input string name, input real value, output bit known);
    int code;
    string digits;
    known = 1'b1;
    if (name.len() > 14 && name.substr(0, 13) == "ldo_vreg_code_") begin
      digits = name.substr(14, name.len() - 1);
      code = digits.atoi();
      if (code < 0 || code > 63 || digits != $sformatf("%0d", code)) known = 1'b0;
      else ldo.levels[code] = value;
    end
    else if (name == "dco_f_band_low_hz")      dco.f_band_low    = value;
    else if (name == "dco_f_band_high_hz")     dco.f_band_high   = value;
    else if (name == "dco_band_fit")           dco.band_fit      = $rtoi(value);
    else if (name == "dco_f_band_below_hz")    dco.f_band_below  = value;
    else if (name == "dco_f_band_fit_hz")      dco.f_band_fit    = value;
    else if (name == "dco_f_band_next_hz")     dco.f_band_next   = value;
    else if (name == "dco_fine_ref")           dco.fine_ref      = value;
    else if (name == "dco_fine_step_hz")       dco.fine_step     = value;
    else if (name == "dco_dith_step_hz")       dco.dith_step     = value;
    else if (name == "dco_fast")               dco.fast          = value;
    else if (name == "dco_rail_tau_ns")        dco.rail_tau      = value;
    else if (name == "dco_startup_ns")         dco.startup       = value;
    else if (name == "dco_step")               dco.step          = value;
    else if (name == "ldo_vreg_step_v") begin
      ldo.vreg_step   = value;
      div3.code_volts = value;
    end
    else if (name == "ldo_tau_ns")             ldo.tau           = value;
    else if (name == "ldo_vreg_tc_v_per_c")    ldo.vreg_tc       = value;
    else if (name == "div_window_low_hz")      div3.window_low   = value;
    else if (name == "div_window_high_hz")     div3.window_high  = value;
    else if (name == "div_vreg_fit_v")         div3.vreg_fit     = value;
    else if (name == "div_ring_slope_per_v")   div3.ring_slope   = value;
    else if (name == "div_free_rate_hz")       div3.free_rate    = value;
    else if (name == "div_vreg_min_v")         div3.vreg_min     = value;
    else if (name == "div_mode")               div3.mode         = $rtoi(value);
    else if (name == "div_ratio")              div3.ratio        = value;
    else if (name == "div_lag_ps_per_mhz")     div3.lag_per_mhz  = value;
    else if (name == "div_lag_tau_ns")         div3.lag_tau      = value;
    else if (name == "div_window_shift_codes") div3.window_shift = value;
    else if (name == "div_ring_tc_per_c")      div3.ring_tc      = value;
    else if (name == "tspc_div4_delay_ps")     tspc.div4_delay   = value * 1e-3;
    else if (name == "tspc_div2_delay_ps")     tspc.div2_delay   = value * 1e-3;
    else if (name == "bbpd_offset_ps")         bbpd.offset       = value * 1e-3;
    else if (name == "bbpd_hysteresis_ps")     bbpd.hysteresis   = value * 1e-3;
    else if (name == "bbpd_window_ps")         bbpd.window       = value * 1e-3;
    else if (name == "bbpd_delay_ps")          bbpd.delay        = value * 1e-3;
    else if (name == "bbpd_noise_ps")          bbpd.noise        = value * 1e-3;
    else if (name == "bbpd_seed")              bbpd.random_state = $rtoi(value);
    else if (name == "bias_settle_ns")         bias.settle       = value;
    else if (name == "temp_step_c")            temp_step         = value;
    else if (name == "dco_fine_units")         fine_units        = value;
    else if (name == "corner_vdd_v")           vdd               = value;
    else known = 1'b0;
  endtask

  // PARAMETER FILE AND PLUSARGS
  // Every line is a name and a number. A blank line or one starting with #
  // is skipped, and anything else stops the run, because a half-read file
  // would silently leave the tt defaults in place.
  initial begin : load
    string path, line, name;
    real value;
    int fd, got, number;
    bit known;

    if ($value$plusargs("model_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "pecsamp_model: cannot open %s", path);
      number = 0;
      while ($fgets(line, fd) != 0) begin
        number = number + 1;
        got = $sscanf(line, "%s %f", name, value);
        if (got <= 0 || name.substr(0, 0) == "#") continue;
        if (got != 2) $fatal(1, "pecsamp_model: %s line %0d is not a name and a number", path, number);
        set_value(name, value, known);
        if (!known) $fatal(1, "pecsamp_model: %s line %0d: unknown parameter %s", path, number, name);
      end
      $fclose(fd);
    end

    for (int k = 0; k < COUNT; k++)
      if ($value$plusargs({names[k], "=%f"}, value)) begin
        set_value(names[k], value, known);
        if (!known) $fatal(1, "pecsamp_model: no parameter %s", names[k]);
      end

    -> dco.refresh;
    -> ldo.refresh;
    -> div3.refresh;
  end

endmodule
