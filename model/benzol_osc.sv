// Real-number model of the two relaxation oscillators of benzol-count, for the model bench.
// Each half period is the time for X to go from its kicked level to the threshold under
// dV/dt = ((V_A - V)/R + I_x(V))/Ctot, plus the chain delay, which is shorter the steeper X
// crosses the threshold; the kick then moves X by k*VDD.
// The figures (Ctot, k, threshold, delay laws, I_x(V), R_ref) come from benzol_osc_params.svh,
// which the model bench writes from block runs at each corner. C_SENS is the sensor's own
// capacitance from SD to SX.
`timescale 1ns / 1ps

module benzol_osc #(
    parameter real C_SENS = 0.0
) (
    input  logic       en,
    input  logic       tm,
    input  logic [2:0] sl,
    input  real        r_sens,
    output logic       ckm,
    output logic       ckr
);

`include "benzol_osc_params.svh"

  localparam real R_OPEN = 1e12;       // r_sens at or above this, or <= 0, is an open sensor
  localparam int SIMPSON_STEPS = 64;   // even; steps in V from the kicked level to the threshold
  localparam real SECOND = 1e9;        // time unit 1 ns

  // Interface current into X at V(X) in the rising half (A high, B low) or the falling one: linear
  // between the DC sweep's points, held beyond its ends. Tables 0 and 1 are the measurement side's,
  // 2 and 3 the reference's.
  function automatic real interface_current(input bit meas, input bit rising, input real v);
    real position, fraction;
    int table_index, i;
    table_index = (meas ? 0 : 2) + (rising ? 0 : 1);
    position = (v - IX_V_FIRST) / IX_V_STEP;
    if (position <= 0.0) return ix_point(table_index, 0);
    if (position >= IX_POINTS - 1) return ix_point(table_index, IX_POINTS - 1);
    i = $rtoi(position);
    fraction = position - i;
    return (1.0 - fraction) * ix_point(table_index, i) + fraction * ix_point(table_index, i + 1);
  endfunction

  // Current into X: through R from the drive node A, and through the interface
  function automatic real x_current(input bit meas, input real v, input real v_a, input real r);
    real conductance;
    conductance = (r > 0.0 && r < R_OPEN) ? 1.0 / r : 0.0;
    return (v_a - v) * conductance + interface_current(meas, v_a > 0.0, v);
  endfunction

  // Half period to the threshold in seconds: t = integral of Ctot dV / I(V) from v0 to vth,
  // Simpson's rule in V. Negative when the current fails to move X toward the threshold somewhere
  // on the way (an open sensor whose leakage balances short of it).
  function automatic real time_to_threshold(input bit meas, input real v0, input real vth,
                                            input real v_a, input real r, input real ctot);
    real h, v, current, sum;
    int i;
    h = (vth - v0) / SIMPSON_STEPS;
    sum = 0.0;
    for (i = 0; i <= SIMPSON_STEPS; i++) begin
      v = v0 + i * h;
      current = x_current(meas, v, v_a, r);
      if (current * h <= 0.0) return -1.0;
      sum += ((i == 0 || i == SIMPSON_STEPS) ? 1.0 : (i % 2 == 1) ? 4.0 : 2.0) * ctot / current;
    end
    return sum * h / 3.0;
  endfunction

  // V(X) after time t in seconds from v0 under the same equation (Runge-Kutta), for an interrupted
  // half period and for the relaxation while EN is low
  function automatic real x_after(input bit meas, input real v0, input real v_a, input real r,
                                  input real ctot, input real t);
    real v, h, k1, k2, k3, k4, tau;
    int steps, i;
    tau = (r > 0.0 && r < R_OPEN) ? r * ctot : 1e-3;
    steps = (t / (0.1 * tau) > 1e5) ? 100000 : $rtoi(t / (0.1 * tau)) + 16;
    h = t / steps;
    v = v0;
    for (i = 0; i < steps; i++) begin
      k1 = x_current(meas, v, v_a, r) / ctot;
      k2 = x_current(meas, v + 0.5 * h * k1, v_a, r) / ctot;
      k3 = x_current(meas, v + 0.5 * h * k2, v_a, r) / ctot;
      k4 = x_current(meas, v + h * k3, v_a, r) / ctot;
      v += h * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
    end
    return v;
  endfunction

  // Resistor from A to X: the sensor, or in test mode the on-chip string (the sensor pins open)
  function automatic real resistance(input bit meas);
    if (!meas) return R_REF;
    if (tm) return R_TEST;
    return (r_sens > 0.0 && r_sens < R_OPEN) ? r_sens : R_OPEN;
  endfunction

  // Capacitance at X and kick with Cs across the sensor. Between the edges A rests on a rail, so
  // Cs is one more capacitor at X. At the crossing B steps by VDD one way and A by VDD the other,
  // so X gets (C2 - Cs)*VDD over Ctot + Cs, with C2 = k*Ctot:
  //   Ctot' = Ctot + Cs,  k' = (k*Ctot - Cs) / (Ctot + Cs)
  // Test mode runs with the sensor pins open, so without Cs.
  function automatic real capacitance(input bit meas);
    if (!meas) return CTOT_REF;
    return tm ? CTOT_MEAS : CTOT_MEAS + C_SENS;
  endfunction

  function automatic real kick(input bit meas);
    if (!meas) return K_REF;
    return tm ? K_MEAS : (K_MEAS * CTOT_MEAS - C_SENS) / (CTOT_MEAS + C_SENS);
  endfunction

  // Chain delay from the threshold crossing to the kick in the half with drive v_a:
  //   td = td_0 - g * |dV/dt at the threshold|, dV/dt = I_x(VTH) / Ctot.
  // An empirical law, fitted with Ctot to three block runs of four slices (10 kOhm, 20 kOhm,
  // 2 MOhm) and for one slice to its own 10 kOhm and 20 kOhm runs. With n slices on, td_0 and g
  // each lie between the two laws at the share (4/n - 1)/3 of the one-slice excess (1, 1/3, 1/9,
  // 0): the slices join at Z, whose capacitance does not change with SL, and n of them charge it
  // with n times one slice's limited current. Block runs of two and three slices (10 kOhm,
  // 20 kOhm, 100 kOhm) gave shares of the one-slice period excess of 0.35 and 0.12 at typical,
  // 0.35 to 0.38 and 0.12 to 0.13 at slow.
  // The reference takes the four slices' law. Held at zero where it would go negative (a few
  // kOhm, below the fitted range).
  function automatic real delay(input bit meas, input real v_a, input real r, input real vth,
                                input real ctot);
    real td_0, g, share, slope, td;
    int slices;
    if (meas) begin
      slices = 1 + sl[0] + sl[1] + sl[2];
      share = (4.0 / slices - 1.0) / 3.0;
      td_0 = TD0_MEAS_FOUR + share * (TD0_MEAS_ONE - TD0_MEAS_FOUR);
      g = TD_PER_SLOPE_FOUR + share * (TD_PER_SLOPE_ONE - TD_PER_SLOPE_FOUR);
    end else begin
      td_0 = TD0_REF;
      g = TD_PER_SLOPE_REF;
    end
    slope = x_current(meas, vth, v_a, r) / ctot;
    td = td_0 - g * (slope < 0.0 ? -slope : slope);
    return td > 0.0 ? td : 0.0;
  endfunction

  // One oscillator a generate block: the measurement side (meas = 1) and the reference (meas = 0).
  // high: B is high (X was kicked up), A is low and X falls toward the threshold. Each half period
  // schedules its end as a numbered alarm; an alarm whose number is no longer awaited (the half
  // period was cut short) is ignored.
  for (genvar side = 0; side < 2; side++) begin : oscillator
    localparam bit meas = side;
    localparam real VTH = meas ? VTH_MEAS : VTH_REF;
    logic high = 1'b0;
    int alarm = 0, number = 0;
    real v = 0.0, v_a, r, td, td_rise, td_fall, t, t_start, elapsed, rise_delay, fall_delay;
    real ctot = meas ? CTOT_MEAS : CTOT_REF, k = meas ? K_MEAS : K_REF;
    longint rise_delay_ps, fall_delay_ps, start_ps;
    logic [3:0] setting;
    // the sensor when the wait began: the resistor r is clamped at R_OPEN and is R_TEST in test mode,
    // so r_sens == r would wake every stale alarm of an open sensor or in test mode
    real sensor;
    bit crossed, refresh = 1'b1;
    // the last half period each way, kept: the same start, resistor and delay give the same result
    real rise_v0, rise_r, rise_td, rise_t = -1.0, rise_v_next;
    real fall_v0, fall_r, fall_td, fall_t = -1.0, fall_v_next;

    if (meas) assign ckm = high;
    else assign ckr = high;

    bit en_fell = 1'b0;
    realtime en_fell_at = 0.0, en_rose_at = 0.0;
    always @(negedge en) begin
      en_fell = 1'b1;
      en_fell_at = $realtime;
    end
    always @(posedge en) en_rose_at = $realtime;

    // Wait for this half period's alarm, EN low, or on the measurement side a new sensor, mode or
    // slice setting; an alarm of a half period that was cut short wakes it for nothing
    task automatic wait_for_alarm();
      if (meas) begin
        setting = {tm, sl};
        sensor = r_sens;
        do @(alarm or negedge en or r_sens or tm or sl);
        while (alarm != number && en && r_sens == sensor && {tm, sl} == setting);
      end else
        do @(alarm or negedge en);
        while (alarm != number && en);
    endtask

    initial forever begin
      if (!en) begin
        // EN low holds A and B low: B falls and kicks X down, then X relaxes through its resistor
        if (high) v -= k * VDD;
        high = 1'b0;
        t_start = $realtime;
        @(posedge en);
        ctot = capacitance(meas);
        k = kick(meas);
        v = x_after(meas, v, 0.0, resistance(meas), ctot, ($realtime - t_start) / SECOND);
        refresh = 1'b1;
        // X above the threshold (a sensor opened while running): the slices see it high, so A
        // is low and X falls; B stays low until X has been below the threshold once, so this
        // crossing gives no kick
        if (v > VTH) begin
          r = resistance(meas);
          td = delay(meas, 0.0, r, VTH, ctot);
          t = time_to_threshold(meas, v, VTH, 0.0, r, ctot);
          elapsed = (t + td) * SECOND;
          if (t >= 0.0) begin
            fork
              #(elapsed);
              @(negedge en);
            join_any
            disable fork;
            if (en) v = VTH + x_current(meas, VTH, 0.0, r) / ctot * td;
          end
        end
      end
      // resistor, capacitance and delays, again only after a change: this loop runs once a half
      // period
      if (refresh) begin
        r = resistance(meas);
        ctot = capacitance(meas);
        k = kick(meas);
        td_rise = delay(meas, VDD, r, VTH, ctot);
        td_fall = delay(meas, 0.0, r, VTH, ctot);
        refresh = 1'b0;
      end
      v_a = high ? 0.0 : VDD;
      td = high ? td_fall : td_rise;
      if (!high && rise_t >= 0.0 && v == rise_v0 && r == rise_r && td == rise_td) t = rise_t;
      else if (high && fall_t >= 0.0 && v == fall_v0 && r == fall_r && td == fall_td) t = fall_t;
      else begin
        t = time_to_threshold(meas, v, VTH, v_a, r, ctot);
        if (!high) begin
          rise_v0 = v;
          rise_r = r;
          rise_td = td;
          rise_t = t;
          // X runs on past the threshold for the delay, then the kick moves it by k*VDD
          rise_v_next = VTH + x_current(meas, VTH, v_a, r) / ctot * td + k * VDD;
        end else begin
          fall_v0 = v;
          fall_r = r;
          fall_td = td;
          fall_t = t;
          fall_v_next = VTH + x_current(meas, VTH, v_a, r) / ctot * td - k * VDD;
        end
      end
      // Settled: both half periods known, each ending where the other starts. This short loop,
      // the same equations looked up, carries most of a long simulation.
      if (rise_t >= 0.0 && fall_t >= 0.0 && rise_v0 == fall_v_next && fall_v0 == rise_v_next
          && rise_r == r && fall_r == r && rise_td == td_rise && fall_td == td_fall) begin
        // delays in whole picoseconds, the simulator's step, so that the start of each half period
        // can be counted without calling $realtime, which costs more than the rest of the loop
        rise_delay_ps = longint'((rise_t + td_rise) * SECOND * 1000.0);
        fall_delay_ps = longint'((fall_t + td_fall) * SECOND * 1000.0);
        rise_delay = rise_delay_ps / 1000.0;
        fall_delay = fall_delay_ps / 1000.0;
        start_ps = longint'($realtime * 1000.0);
        if (!meas) begin
          // The reference waits out each half period and only then looks whether EN fell during
          // it, which costs Icarus half as much; CKR then falls at that half period's end
          // instead of with EN, while the CKR side of the logic is held in reset.
          en_fell = 1'b0;
          forever begin
            if (high) begin
              #(fall_delay);
              if (en_fell) break;
              high = 1'b0;
            end else begin
              #(rise_delay);
              if (en_fell) break;
              high = 1'b1;
            end
          end
          // X where EN fell, the kick down as B falls, then A low until EN rose or until now
          t_start = $realtime - (high ? fall_delay : rise_delay);
          v = x_after(meas, high ? fall_v0 : rise_v0, high ? 0.0 : VDD, r, ctot,
                      (en_fell_at - t_start) / SECOND);
          if (high) v -= k * VDD;
          high = 1'b0;
          v = x_after(meas, v, 0.0, r, ctot,
                      ((en && en_rose_at > en_fell_at ? en_rose_at : $realtime) - en_fell_at) / SECOND);
          refresh = 1'b1;
          continue;
        end
        // the wait is written out here: as a task call it cost Icarus more than the rest of the loop
        forever begin
          number++;
          if (high) alarm <= #(fall_delay) number;
          else alarm <= #(rise_delay) number;
          if (meas) begin
            setting = {tm, sl};
            sensor = r_sens;
            do @(alarm or negedge en or r_sens or tm or sl);
            while (alarm != number && en && r_sens == sensor && {tm, sl} == setting);
          end else
            do @(alarm or negedge en);
            while (alarm != number && en);
          if (alarm != number) break;
          start_ps += high ? fall_delay_ps : rise_delay_ps;
          high = !high;
        end
        t_start = start_ps / 1000.0;
        v = high ? fall_v0 : rise_v0;
        v_a = high ? 0.0 : VDD;
        t = high ? fall_t : rise_t;
        td = high ? td_fall : td_rise;
      end else begin
        t_start = $realtime;
        number++;
        // t < 0: X does not reach the threshold, so only a new sensor, mode or EN low wakes it
        if (t >= 0.0) alarm <= #((t + td) * SECOND) number;
        wait_for_alarm();
      end
      crossed = alarm == number;
      refresh = !crossed;
      elapsed = ($realtime - t_start) / SECOND;
      // a change after the crossing does not stop the chain that is already switching
      if (!crossed && en && t >= 0.0 && elapsed >= t) begin
        #((t + td - elapsed) * SECOND);
        crossed = 1'b1;
      end
      if (crossed) begin
        v = high ? fall_v_next : rise_v_next;
        high = !high;
      end else v = x_after(meas, v, v_a, r, ctot, elapsed);
    end
  end

endmodule
