// Alacount real-number model: the integrator loop, the comparator and the DAC, one clock an event.
//
// The state x = (v_sum, v_pin, v_out, v_a) is the loop's small network (sum node, sensor pin,
// integrator output, the OTA's internal pole), voltages from vref. model/loopfit.py fits that
// network to the loop bench at this corner and writes its exact one-clock matrices, so the
// model's vout lags each step of charge as the transistors' does and its bit pattern follows
// theirs. On each rising clock edge the model moves x over the past period with the currents of
// that period, decides bit = vout < vos, and starts the DAC for the new period after the
// comparator's delay at that overdrive. Each on-event adds the charge the running loop leaves
// on sum (the loop-DAC bench), each clock a seeded noise charge. vout clips at the OTA's swing,
// and the charge it cannot take then stays on sum and the sensor.
`timescale 1ns / 1ps

module alacount_model (
    input  logic clk,
    input  logic rst,    // integrator reset, pin parked, bit cleared
    input  logic tm,     // test current into sum, pin parked
    input  logic hold,   // bit held 0 (DAC on dump)
    input  real  iin,    // sensor current into the pin, A
    output logic q
);
  localparam real PERIOD_NS = 100.0;
  localparam int  NOVER = 5;         // overdrives of the delay table: 1, 3, 10, 30, 100 mV
  localparam int  MAXLINES = 400;

  // block parameters
  real idac, gdac, ileak, qerr, qloop, cdac, qnoise, vos, vout_min, vout_max, cint, c_pin, c_node;
  real vs_start, vo_start;
  real tq_latch_set, tq_latch_reset;
  real overdrive_v[NOVER], tq_rise[NOVER], tq_fall[NOVER];
  // network matrices, index [32*span + 16*mode + 4*i + j] and [8*span + 4*mode + i]:
  // span 0 = one clock, 1 = one nanosecond (any other interval); mode 1 = pin parked
  real phi[64], gam_sum[16], gam_pin[16];
  real jump[4];                                    // state per coulomb into sum

  // state
  real    x[4], y[4];
  real    vout, overdrive, delay, v_sum_edge;
  real    t_last;
  logic   bit_on, next_bit;
  int     railed;          // -1: vout at its lower rail, +1: at its upper rail
  int     on_events;
  int     seed;
  string  params_path;
  real    q_held;          // charge on Cint and the sensor at the last rising edge

  // pattern mode: the bench sets the bit, and the DAC's edges come after the latch's own delays
  logic   pattern_on = 1'b0;
  logic   pattern_bit = 1'b0;

  // ---- parameter file: "name = value" lines, # comments --------------------------------------
  string names[MAXLINES];
  real   values[MAXLINES];
  int    lines;

  function automatic real get(input string name);
    int i, found;
    real value;
    found = 0;
    for (i = 0; i < lines; i++)
      if (names[i] == name) begin
        found++;
        value = values[i];
      end
    if (found != 1) $fatal(1, "alacount_model: %s %s in %s", name,
                           found ? "repeated" : "missing", params_path);
    return value;
  endfunction

  task automatic read_params;
    integer fd, n, i, j, k;
    string name, tag;
    real value;
    reg [8*400:1] line;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "alacount_model: no +params=FILE");
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "alacount_model: cannot open %s", params_path);
    lines = 0;
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n == 0) break;
      n = $sscanf(line, "%s = %f", name, value);
      if (n <= 0 || name.substr(0, 0) == "#") continue;
      if (n != 2 || value != value || lines == MAXLINES)
        $fatal(1, "alacount_model: garbled line in %s: %0s", params_path, line);
      names[lines] = name;
      values[lines] = value;
      lines++;
    end
    $fclose(fd);

    idac = get("idac_a");
    gdac = get("gdac_s");
    ileak = get("ileak_a");
    qerr = get("qerr_c");
    qloop = get("qloop_c");
    cdac = get("cdac_f");
    qnoise = get("qnoise_c");
    vos = get("vos_v");
    vout_min = get("vout_min_v") - 0.9;
    vout_max = get("vout_max_v") - 0.9;
    cint = get("cint_f");
    c_pin = get("c_pin_f");
    c_node = get("c_sum_f") + c_pin;
    vs_start = get("vs_start_v");
    vo_start = get("vo_start_v");
    tq_latch_set = get("tq_latch_set_s");
    tq_latch_reset = get("tq_latch_reset_s");
    overdrive_v[0] = 1e-3;
    overdrive_v[1] = 3e-3;
    overdrive_v[2] = 10e-3;
    overdrive_v[3] = 30e-3;
    overdrive_v[4] = 100e-3;
    for (k = 0; k < NOVER; k++) begin
      tq_rise[k] = get($sformatf("tq_rise_s_%0dm", $rtoi(overdrive_v[k] * 1e3 + 0.5)));
      tq_fall[k] = get($sformatf("tq_fall_s_%0dm", $rtoi(overdrive_v[k] * 1e3 + 0.5)));
    end
    for (k = 0; k < 2; k++) begin
      tag = k ? "park_" : "";
      for (i = 0; i < 4; i++) begin
        for (j = 0; j < 4; j++) begin
          phi[16*k + 4*i + j] = get($sformatf("%sphi_%0d%0d", tag, i, j));
          phi[32 + 16*k + 4*i + j] = get($sformatf("%sphins_%0d%0d", tag, i, j));
        end
        gam_sum[4*k + i] = get($sformatf("%sgam_%0d", tag, i));
        gam_pin[4*k + i] = get($sformatf("%sgampin_%0d", tag, i));
        gam_sum[8 + 4*k + i] = get($sformatf("%sgamns_%0d", tag, i));
        gam_pin[8 + 4*k + i] = get($sformatf("%sgamnspin_%0d", tag, i));
      end
    end
    for (i = 0; i < 4; i++) jump[i] = get($sformatf("jump_%0d", i));
  endtask

  // ---- the loop ---------------------------------------------------------------------------
  // x over dt ns with the currents held: i_sum into sum, i_pin into the pin
  task advance(input real dt, input real i_sum, input real i_pin, input int mode);
    int steps, m, g;
    // vout held at a rail: the OTA moves no charge, sum and the pin take the input alone
    if (railed != 0 && x[0] * railed < 0) begin
      x[0] += (i_sum + i_pin) * dt * 1e-9 / (c_node + cint);
      x[1] = x[0];
      x[3] = x[0];
      if (x[0] * railed >= 0) railed = 0;
      return;
    end
    railed = 0;

    // one clock in one step, any other interval in 1 ns steps
    if (dt > PERIOD_NS - 0.01 && dt < PERIOD_NS + 0.01) begin
      steps = 1;
      m = 16 * mode;
      g = 4 * mode;
    end else begin
      steps = $rtoi(dt + 0.5);
      m = 32 + 16 * mode;
      g = 8 + 4 * mode;
    end
    repeat (steps) begin
      y[0] = phi[m+0]*x[0] + phi[m+1]*x[1] + phi[m+2]*x[2] + phi[m+3]*x[3]
           + gam_sum[g+0]*i_sum + gam_pin[g+0]*i_pin;
      y[1] = phi[m+4]*x[0] + phi[m+5]*x[1] + phi[m+6]*x[2] + phi[m+7]*x[3]
           + gam_sum[g+1]*i_sum + gam_pin[g+1]*i_pin;
      y[2] = phi[m+8]*x[0] + phi[m+9]*x[1] + phi[m+10]*x[2] + phi[m+11]*x[3]
           + gam_sum[g+2]*i_sum + gam_pin[g+2]*i_pin;
      y[3] = phi[m+12]*x[0] + phi[m+13]*x[1] + phi[m+14]*x[2] + phi[m+15]*x[3]
           + gam_sum[g+3]*i_sum + gam_pin[g+3]*i_pin;
      x[0] = y[0]; x[1] = y[1]; x[2] = y[2]; x[3] = y[3];
    end
    clip();
  endtask

  // vout at the OTA's swing: the charge Cint could not take stays on sum and the pin, and the
  // OTA stays at its rail until sum crosses vref again
  task clip;
    real excess;
    excess = 0.0;
    if (x[2] < vout_min) begin
      excess = x[2] - vout_min;
      railed = -1;
    end
    if (x[2] > vout_max) begin
      excess = x[2] - vout_max;
      railed = 1;
    end
    if (excess != 0.0) begin
      x[2] -= excess;
      x[0] -= excess * cint / (c_node + cint);
      x[1] = x[0];
      x[3] = x[0];
    end
  endtask

  task charge_into_sum(input real charge);
    x[0] += jump[0] * charge;
    x[1] += jump[1] * charge;
    x[2] += jump[2] * charge;
    x[3] += jump[3] * charge;
  endtask

  // comparator delay at this overdrive, interpolated in log(overdrive)
  function real delay_ns(input logic rising, input real overdrive);
    real a, w;
    int k;
    a = overdrive < 0 ? -overdrive : overdrive;
    if (a <= overdrive_v[0]) return 1e9 * (rising ? tq_rise[0] : tq_fall[0]);
    if (a >= overdrive_v[NOVER-1]) return 1e9 * (rising ? tq_rise[NOVER-1] : tq_fall[NOVER-1]);
    for (k = 0; k < NOVER - 1; k++)
      if (a < overdrive_v[k+1]) break;
    w = ($ln(a) - $ln(overdrive_v[k])) / ($ln(overdrive_v[k+1]) - $ln(overdrive_v[k]));
    return 1e9 * (rising ? (1 - w) * tq_rise[k] + w * tq_rise[k+1]
                         : (1 - w) * tq_fall[k] + w * tq_fall[k+1]);
  endfunction

  function real sum_current;
    return ileak + (tm ? idac / 8.0 : 0.0) - (bit_on ? idac + gdac * x[0] : 0.0);
  endfunction

  task restart;
    x[0] = vs_start;
    x[1] = 0.0;
    x[2] = vo_start;
    x[3] = vs_start;
    bit_on = 1'b0;
    railed = 0;
    q <= 1'b0;
    t_last = $realtime;
  endtask

  initial begin
    read_params();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    on_events = 0;
    restart();
  end

  always @(posedge rst) restart();
  always @(negedge rst) t_last = $realtime;

  always @(posedge clk) begin
    if (!rst) begin
      advance($realtime - t_last, sum_current(), tm ? 0.0 : iin, tm);
      t_last = $realtime;
      q_held = cint * (x[0] - x[2]) + c_pin * x[1];
      v_sum_edge = x[0];
      vout = x[2];
      overdrive = vos - vout;
      next_bit = pattern_on ? pattern_bit : !hold && overdrive > 0;
      delay = 0.0;
      if (next_bit != bit_on) begin
        if (pattern_on) delay = 1e9 * (next_bit ? tq_latch_set : tq_latch_reset);
        else delay = delay_ns(next_bit, overdrive);
        // the DAC edge comes late by the delay: the old state runs on for that long
        charge_into_sum((next_bit ? 1.0 : -1.0) * (idac + gdac * x[0]) * delay * 1e-9);
      end

      // Charges of an on-event, each held by one parameter. The delays above (cmp.sp, clock
      // to q through the StrongARM and the latch) place the DAC's edges. qerr is the DAC's
      // own charge per pulse with sum held at vref (dacpulse.sp), qloop what the running loop
      // adds to it there, and cdac the DAC's output node, which follows sum while the DAC is
      // on and returns to the dump at turn-off. model.py fits qloop and cdac to the loop-DAC
      // bench through the pattern mode, which applies qerr and the latch's own delays, so
      // they hold neither.
      if (next_bit && !bit_on) begin
        on_events++;
        charge_into_sum(qloop - qerr);
      end
      if (!next_bit && bit_on) charge_into_sum(-cdac * v_sum_edge);

      if (qnoise > 0 && !pattern_on)
        charge_into_sum(qnoise * $dist_normal(seed, 0, 1000000) / 1e6);
      bit_on = next_bit;
      q <= #(delay) next_bit;
    end
  end
endmodule
