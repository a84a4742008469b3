`timescale 1ns/1ps

// Real-number model of the ESCAL pad for processor simulation. The driver
// impedance is the sum of the legs that a code turns on, plus the half unit,
// in series with the rail, all taken at PAD = VDD/2. One pre-driver delay
// after DIN or OE the driver that was on turns off, and the new one turns on
// along a linear ramp of its conductance. The pad and its load capacitance
// follow the Thevenin source of driver and load. During calibration the
// replicas, RZQ and VREF set the comparator inputs, and the comparator
// decides on each gated clock edge against its own trip point. Every
// parameter comes from the file that model/fit.tcl writes at one corner
// (+escal_params=FILE).
module escal_pad_model #(
  parameter real LOAD_OHM      = 50.0,
  parameter real LOAD_F        = 3.0e-12,
  parameter real TERM_FRACTION = 0.5,
  parameter real STEP_NS       = 0.005
) (
  // pad
  input  logic       din,
  input  logic       oe,
  input  logic [4:0] pu_code,
  input  logic [4:0] pd_code,
  output real        pad_v,

  // calibration
  input  logic       clk,
  input  logic       cal_en,
  input  logic       sel_pu,
  input  logic [4:0] pd_try,
  input  logic [4:0] pu_try,
  output logic       cmp_hi
);

  // Parameters of one corner
  real vdd;
  real rzq;
  real pu_leg_s [0:4];
  real pd_leg_s [0:4];
  real pu_half_s;
  real pd_half_s;
  real pu_rail_ohm;
  real pd_rail_ohm;
  real pu_finger_s;
  real pd_finger_s;
  real pd_half_finger_s;
  real vos_pd_v;
  real vos_pu_v;
  real pre_rise_ns;
  real pre_fall_ns;
  real ramp_rise_ns;
  real ramp_fall_ns;
  real pad_f;
  bit  loaded = 0;

  function automatic real parameter_value(input string name, input string path);
    int    fd;
    int    count;
    string line;
    string key;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "escal_pad_model: cannot open parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%s %f", key, value);
      if (count == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "escal_pad_model: %s has no value for %s", path, name);
    return 0.0;
  endfunction

  task automatic load(input string path);
    vdd              = parameter_value("vdd", path);
    rzq              = parameter_value("rzq", path);
    for (int k = 0; k < 5; k++) begin
      pu_leg_s[k]    = parameter_value($sformatf("pu_leg%0d_s", k), path);
      pd_leg_s[k]    = parameter_value($sformatf("pd_leg%0d_s", k), path);
    end
    pu_half_s        = parameter_value("pu_half_s", path);
    pd_half_s        = parameter_value("pd_half_s", path);
    pu_rail_ohm      = parameter_value("pu_rail_ohm", path);
    pd_rail_ohm      = parameter_value("pd_rail_ohm", path);
    pu_finger_s      = parameter_value("pu_finger_s", path);
    pd_finger_s      = parameter_value("pd_finger_s", path);
    pd_half_finger_s = parameter_value("pd_half_finger_s", path);
    vos_pd_v         = parameter_value("vos_pd_v", path);
    vos_pu_v         = parameter_value("vos_pu_v", path);
    pre_rise_ns      = parameter_value("pre_rise_ns", path);
    pre_fall_ns      = parameter_value("pre_fall_ns", path);
    ramp_rise_ns     = parameter_value("ramp_rise_ns", path);
    ramp_fall_ns     = parameter_value("ramp_fall_ns", path);
    pad_f            = parameter_value("pad_f", path);
    loaded = 1;
  endtask

  // The calibration resistor may be moved after loading (tolerance runs)
  task automatic set_rzq(input real ohm);
    rzq = ohm;
  endtask

  string params_path;
  initial begin
    if (!$value$plusargs("escal_params=%s", params_path))
      $fatal(1, "escal_pad_model: no +escal_params=FILE");
    load(params_path);
  end

  // Driver impedance against code
  function automatic real pu_conductance(input logic [4:0] code);
    real g = pu_half_s;
    for (int k = 0; k < 5; k++)
      if (code[k]) g += pu_leg_s[k];
    return g;
  endfunction

  function automatic real pd_conductance(input logic [4:0] code);
    real g = pd_half_s;
    for (int k = 0; k < 5; k++)
      if (code[k]) g += pd_leg_s[k];
    return g;
  endfunction

  function automatic real zpu_ohm(input logic [4:0] code);
    return pu_rail_ohm + 1.0 / pu_conductance(code);
  endfunction

  function automatic real zpd_ohm(input logic [4:0] code);
    return pd_rail_ohm + 1.0 / pd_conductance(code);
  endfunction

  // Comparator inputs
  function automatic real zq_v(input logic [4:0] trial);
    real g = trial * pd_finger_s;
    return vdd / (1.0 + rzq * g);
  endfunction

  function automatic real mid_v(input logic [4:0] trial, input logic [4:0] copy);
    real g_up   = trial * pu_finger_s;
    real g_down = copy * pd_finger_s + pd_half_finger_s;
    return vdd * g_up / (g_up + g_down);
  endfunction

  // Comparator
  // It evaluates the trial that the controller set on the previous edge,
  // and holds its decision while the clock is gated off.
  initial cmp_hi = 1'b0;

  always @(posedge clk)
    if (cal_en && loaded)
      cmp_hi <= sel_pu ? (mid_v(pu_try, pd_code) > vdd / 2.0 + vos_pu_v)
                       : (zq_v(pd_try) > vdd / 2.0 + vos_pd_v);

  // Pre-driver
  // 1 pulls up, 0 pulls down, z leaves the pad to the load
  logic drive = 1'bz;

  always @(din, oe)
    if (!oe)
      drive <= #(pre_fall_ns) 1'bz;
    else if (din)
      drive <= #(pre_rise_ns) 1'b1;
    else
      drive <= #(pre_fall_ns) 1'b0;

  // Pad node
  // v_target is the level that the pad settles to once the driver is fully
  // on. Each step takes the driver's share at its middle.
  logic last_drive = 1'bz;
  real  t_drive = 0.0;
  real  ramp_ns = 0.0;
  real  g_total;
  real  v_source;
  real  v_target;
  real  tau_ns;
  event changed;

  function automatic real driver_share(input real t);
    if (!(ramp_ns > 0.0) || t >= t_drive + ramp_ns)
      return 1.0;
    return (t - t_drive) / ramp_ns;
  endfunction

  // Thevenin source of driver and load with a share of the driver on
  task automatic thevenin(input real share, output real g, output real v);
    real g_driver = 0.0;
    real v_driver = 0.0;
    if (drive === 1'b1) begin
      g_driver = share / zpu_ohm(pu_code);
      v_driver = vdd;
    end else if (drive === 1'b0) begin
      g_driver = share / zpd_ohm(pd_code);
    end
    g = g_driver + 1.0 / LOAD_OHM;
    v = (g_driver * v_driver + TERM_FRACTION * vdd / LOAD_OHM) / g;
  endtask

  always @(drive, pu_code, pd_code, loaded)
    if (loaded) begin
      real g_settled;
      if (drive !== last_drive) begin
        last_drive = drive;
        t_drive    = $realtime;
        ramp_ns    = (drive === 1'b1) ? ramp_rise_ns : (drive === 1'b0) ? ramp_fall_ns : 0.0;
      end
      thevenin(1.0, g_settled, v_target);
      -> changed;
    end

  initial begin
    pad_v = 0.0;
    wait (loaded);
    pad_v = TERM_FRACTION * vdd;
    forever begin
      if ($realtime < t_drive + ramp_ns || pad_v - v_target > 1.0e-5 || v_target - pad_v > 1.0e-5) begin
        thevenin(driver_share($realtime + 0.5 * STEP_NS), g_total, v_source);
        tau_ns = 1.0e9 * (pad_f + LOAD_F) / g_total;
        #(STEP_NS);
        pad_v = v_source + (pad_v - v_source) * $exp(-STEP_NS / tau_ns);
      end else begin
        pad_v = v_target;
        @(changed);
      end
    end
  end

endmodule
