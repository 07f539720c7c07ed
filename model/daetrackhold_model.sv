// Track-and-hold real-number model

module daetrackhold_model (
  input  logic clk,
  input  real  vin,
  input  real  vcm,
  output real  vout
);
  timeunit 1ns;
  timeprecision 1fs;

  // Model step, half a step off the clock grid
  // The input is read and the output recomputed every STEP from the closed-form
  // step response, so STEP sets only how finely vout is drawn, never how fast it settles.
  localparam real STEP = 0.1;

  // Coefficients, ideal until loaded (time in ns, voltage in V)
  real gain_error    = 0.0;   // held slope minus one
  real square        = 0.0;   // hold nonlinearity, 1/V
  real cube          = 0.0;   // hold nonlinearity, 1/V^2
  real slope_delay   = 0.0;   // tracking error per input slope, ns
  real slope_square  = 0.0;   // tracking error per input slope and offset, ns/V
  real pedestal      = 0.0;   // held error at common mode, V
  real latency       = 0.0;   // clk fall to the start of the hold step, ns
  real time_constant = 1.0;   // single pole of the hold loop, ns
  real slew_rise     = 1.0e3; // V/ns
  real slew_fall     = 1.0e3; // V/ns
  real noise_rms     = 0.0;   // sampled noise at the output, V
  longint unsigned seed = 64'd1;

  real vin_before, vin_time, vin_slope;
  real target, hold_start;
  bit  holding;

  // Load the fitted coefficients
  initial begin
    vin_before = 0.0;
    vin_time = -1.0;
    vin_slope = 0.0;
    target = 0.0;
    hold_start = 0.0;
    holding = 1'b0;
    void'($value$plusargs("gain_error=%f", gain_error));
    void'($value$plusargs("square=%f", square));
    void'($value$plusargs("cube=%f", cube));
    void'($value$plusargs("slope_delay=%f", slope_delay));
    void'($value$plusargs("slope_square=%f", slope_square));
    void'($value$plusargs("pedestal=%f", pedestal));
    void'($value$plusargs("latency=%f", latency));
    void'($value$plusargs("time_constant=%f", time_constant));
    void'($value$plusargs("slew_rise=%f", slew_rise));
    void'($value$plusargs("slew_fall=%f", slew_fall));
    void'($value$plusargs("noise_rms=%f", noise_rms));
    void'($value$plusargs("seed=%d", seed));
    if (time_constant <= 0.0 || slew_rise <= 0.0 || slew_fall <= 0.0 || noise_rms < 0.0 || seed == 0)
      $fatal(1, "model: time constant, slew rates and seed must be positive");
    $display("model: gain_error %.6e square %.6e cube %.6e pedestal %.6e", gain_error, square, cube, pedestal);
    $display("model: slope_delay %.6e slope_square %.6e", slope_delay, slope_square);
    $display("model: latency %.4f time_constant %.4f slew_rise %.6f slew_fall %.6f noise_rms %.6e seed %0d",
             latency, time_constant, slew_rise, slew_fall, noise_rms, seed);
  end

  // Gaussian draw from a fixed-seed xorshift generator
  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 7;
    seed ^= seed << 17;
    return (real'(seed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  // Sample at the end of track, release at the start of the next
  // The input is extrapolated from its last reading to the clk edge.
  always @(clk) begin
    real now, sampled, offset, tracked;
    now = $realtime;
    if (clk) begin
      holding <= 1'b0;
    end else begin
      sampled = vin_before + vin_slope * (now - vin_time);
      offset = sampled - vcm;
      tracked = offset + slope_delay * vin_slope + slope_square * offset * vin_slope;
      target <= vcm + pedestal + (1.0 + gain_error) * tracked + square * tracked ** 2 + cube * tracked ** 3
                + noise_rms * gauss();
      hold_start <= now + latency;
      holding <= 1'b1;
    end
  end

  // Single pole with slewing, from common mode
  function automatic real settled(real elapsed);
    real step, size, rate, linear, slewing, direction;
    step = target - vcm;
    if (elapsed <= 0.0 || step == 0.0)
      return elapsed <= 0.0 ? vcm : target;
    direction = step > 0.0 ? 1.0 : -1.0;
    size = direction * step;
    rate = step > 0.0 ? slew_rise : slew_fall;
    linear = rate * time_constant;
    if (size <= linear)
      return target - step * $exp(-elapsed / time_constant);
    slewing = (size - linear) / rate;
    if (elapsed < slewing)
      return vcm + direction * rate * elapsed;
    return target - direction * linear * $exp(-(elapsed - slewing) / time_constant);
  endfunction

  // Read the input and drive the output
  // Time is copied to a variable before any arithmetic, because Verilator 5.046
  // rounds $realtime to whole time units inside an expression.
  initial begin
    real now;
    vout = 0.0;
    #(STEP / 2);
    forever begin
      now = $realtime;
      if (vin_time >= 0.0)
        vin_slope = (vin - vin_before) / (now - vin_time);
      vin_before = vin;
      vin_time = now;
      vout = holding ? settled(now - hold_start) : vcm;
      #(STEP);
    end
  end
endmodule
