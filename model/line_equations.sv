//------------------------------------------------------------------------------
// line_equations.sv  discharge and precharge of a floating line
//------------------------------------------------------------------------------

`timescale 1ps/1fs

package line_equations;

  localparam real NEVER = 1.0e30;

  // A path's current follows I = I0 (V/VDD)^a, so the line obeys
  // dV/dt = -(I0/C) (V/VDD)^a, which integrates in closed form.
  // Slew in V/ps from uA over fF.
  function automatic real slew(input real current_ua, input real capacitance_ff);
    return 1.0e-3 * current_ua / capacitance_ff;
  endfunction

  //----------------------------------------------------------------------------
  // Discharge
  //----------------------------------------------------------------------------

  function automatic real discharge(input real start_v, input real elapsed_ps, input real slew_v_ps,
                                    input real exponent, input real vdd);
    real u, rate, power;
    if (slew_v_ps <= 0.0 || elapsed_ps <= 0.0 || start_v <= 0.0)
      return start_v;
    u    = start_v / vdd;
    rate = slew_v_ps / vdd;
    if ((exponent > 0.999999) && (exponent < 1.000001))
      return vdd * u * $exp(-rate * elapsed_ps);
    power = $pow(u, 1.0 - exponent) - (1.0 - exponent) * rate * elapsed_ps;
    if (power <= 0.0)
      return 0.0;
    return vdd * $pow(power, 1.0 / (1.0 - exponent));
  endfunction

  function automatic real time_to_reach(input real start_v, input real target_v, input real slew_v_ps,
                                        input real exponent, input real vdd);
    real u, target, rate;
    if (start_v <= target_v)
      return 0.0;
    if (slew_v_ps <= 0.0 || target_v <= 0.0)
      return NEVER;
    u      = start_v / vdd;
    target = target_v / vdd;
    rate   = slew_v_ps / vdd;
    if ((exponent > 0.999999) && (exponent < 1.000001))
      return $ln(u / target) / rate;
    return ($pow(u, 1.0 - exponent) - $pow(target, 1.0 - exponent)) / ((1.0 - exponent) * rate);
  endfunction

  //----------------------------------------------------------------------------
  // Precharge
  //----------------------------------------------------------------------------

  function automatic real restore(input real start_v, input real elapsed_ps, input real time_constant_ps,
                                  input real vdd);
    if (elapsed_ps <= 0.0)
      return start_v;
    return vdd - (vdd - start_v) * $exp(-elapsed_ps / time_constant_ps);
  endfunction

endpackage
