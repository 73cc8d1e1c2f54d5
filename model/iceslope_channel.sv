// Real-number model of the Iceslope analog channel, as its controller sees it.

`timescale 1ns / 1ps

module iceslope_channel #(
    // tt values from the block runs of the model bench
    parameter real CONVEYOR_GAIN = 1.0811,      // Z current per detector current
    parameter real CONVEYOR_LAG  = 12.9e-9,     // s, X transfer at Cd 40 pF
    parameter real RF            = 32.82e3,     // ohm
    parameter real CF            = 20.96e-12,   // F
    parameter real Z_REST        = 0.61e-3,     // V, Z against VREF with Rf in place
    parameter real C_INJ         = 2.001e-12,   // F
    parameter real R_INJ         = 50.0e3,      // ohm
    parameter real ARM_OFFSET    = 1.06e-3,     // V, HOLDC against a steady input in ARM
    parameter real PEAK_OFFSET   = -1.33e-3,    // V, held level against the input peak
    parameter real PEAK_LAG      = 2.94e-9,     // s
    parameter real ARM_CURRENT   = 1.3e-6,      // A, pulls HOLDC down in ARM
    parameter real CHOLD         = 6.69e-12,    // F
    parameter real I_RUNDOWN     = 1.006e-6,    // A
    parameter real PEDESTAL      = 8.79e-3,     // V, comparator threshold below VREF
    parameter real CMP_DELAY     = 27.9e-9,     // s, HOLDC crossing to CMP at VDDD
    parameter real STEP          = 0.5e-9       // s
) (
    input  real  i_det,     // detector current drawn out of XIN (A), positive for a charge
    input  real  v_inj,     // INJ pin voltage (V); a TEST window injects through Cinj
    input  logic PD, TEST, XCLAMP_N, ZRESET_N, HRESET_N, RFOPEN, ARM, HOLD, RUNDOWN,
    output logic CMP
);

  // PARAMETERS
  // Each one can be given again at run time as a plusarg in SI units, e.g. +rf=33.1e3.
  real conveyor_gain = CONVEYOR_GAIN;
  real conveyor_lag  = CONVEYOR_LAG;
  real rf            = RF;
  real cf            = CF;
  real z_rest        = Z_REST;
  real c_inj         = C_INJ;
  real r_inj         = R_INJ;
  real arm_offset    = ARM_OFFSET;
  real peak_offset   = PEAK_OFFSET;
  real peak_lag      = PEAK_LAG;
  real arm_current   = ARM_CURRENT;
  real chold         = CHOLD;
  real i_rundown     = I_RUNDOWN;
  real pedestal      = PEDESTAL;
  real cmp_delay     = CMP_DELAY;
  real step          = STEP;

  task automatic take(input string name, inout real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) value = given;
  endtask

  // STATE
  // Voltages are taken from VREF.
  real i_conveyed;  // Z output current
  real v_z;
  real v_hold;      // HOLDC
  real v_cinj;      // INJ pin less the top plate of Cinj
  logic started;
  logic above;      // HOLDC above the comparator threshold
  real cmp_wait;    // s, from the end of a step to the change of CMP

  // Decay factors over one step, exact for an input held through the step
  real conveyor_decay, z_decay, peak_decay, inject_decay, rundown_step, arm_step;

  initial begin
    take("conveyor_gain", conveyor_gain);
    take("conveyor_lag", conveyor_lag);
    take("rf", rf);
    take("cf", cf);
    take("z_rest", z_rest);
    take("c_inj", c_inj);
    take("r_inj", r_inj);
    take("arm_offset", arm_offset);
    take("peak_offset", peak_offset);
    take("peak_lag", peak_lag);
    take("arm_current", arm_current);
    take("chold", chold);
    take("i_rundown", i_rundown);
    take("pedestal", pedestal);
    take("cmp_delay", cmp_delay);
    take("step", step);

    conveyor_decay = $exp(-step / conveyor_lag);
    z_decay        = $exp(-step / (rf * cf));
    peak_decay     = $exp(-step / peak_lag);
    inject_decay   = $exp(-step / (r_inj * c_inj));
    rundown_step   = i_rundown * step / chold;
    arm_step       = arm_current * step / chold;

    i_conveyed = 0.0;
    v_z        = 0.0;
    v_hold     = 0.0;
    v_cinj     = 0.0;
    started    = 1'b0;
    above      = 1'b0;
    cmp_wait   = cmp_delay;
  end

  // TIME STEP
  real i_test, step_v, z_target, peak_target, hold_before;

  initial forever begin
    #(step * 1e9);

    // TEST INJECTION
    // The pin charges Cinj through Rinj at every time; only in TEST does the current leave X.
    if (!started) begin
      v_cinj  = v_inj;
      started = 1'b1;
    end
    step_v  = (v_inj - v_cinj) * (1.0 - inject_decay);
    v_cinj += step_v;
    i_test  = TEST ? -c_inj * step_v / step : 0.0;

    // CONVEYOR
    if (PD)
      i_conveyed = 0.0;
    else
      i_conveyed = conveyor_gain * (i_det + i_test) + (i_conveyed - conveyor_gain * (i_det + i_test)) * conveyor_decay;

    // Z ON RF AND CF
    if (PD || !ZRESET_N)
      v_z = 0.0;
    else if (RFOPEN)
      v_z += (i_conveyed + z_rest / rf) * step / cf;
    else begin
      z_target = i_conveyed * rf + z_rest;
      v_z = z_target + (v_z - z_target) * z_decay;
    end

    // PEAK DETECTOR
    // It charges HOLDC upwards with its lag, and in ARM the sink pulls HOLDC down, slewing.
    // The charging device balances the sink in ARM, and stops short of the peak when tracking.
    peak_target = v_z + ((ARM && !HOLD) ? arm_offset : peak_offset);
    hold_before = v_hold;
    if (PD || !HRESET_N)
      v_hold = 0.0;
    else begin
      if (!HOLD && peak_target > v_hold)
        v_hold = peak_target + (v_hold - peak_target) * peak_decay;
      else if (!HOLD && ARM)
        v_hold -= (v_hold - peak_target < arm_step) ? v_hold - peak_target : arm_step;
      if (RUNDOWN)
        v_hold -= rundown_step;
    end

    // COMPARATOR
    // The crossing is placed inside the step, so that its time is not rounded to the step.
    if (!PD && (v_hold > -pedestal) != above) begin
      cmp_wait = cmp_delay;
      if (hold_before != v_hold)
        cmp_wait -= step * (-pedestal - v_hold) / (hold_before - v_hold);
      if (cmp_wait < 0.0)
        cmp_wait = 0.0;
    end
    above = !PD && v_hold > -pedestal;
  end

  // Every change of the comparison reaches CMP after the delay, and PD takes CMP low at once.
  logic cmp_late;
  initial cmp_late = 1'b0;
  always @(above) cmp_late <= #(cmp_wait * 1e9) above;
  assign CMP = cmp_late & ~PD;

endmodule
