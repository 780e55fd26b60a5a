// Injection-locked divide-by-three ring: locks inside a window that moves with vreg, else runs free.
`timescale 1ns/1fs

module div3_model (
  input  real  frequency,  // DCO, Hz
  input  real  phase,      // DCO cycles at anchor
  input  real  anchor,     // ns
  input  int   version,
  input  real  vreg,
  input  real  temp_step,
  output logic d3
);

  // FITTED PARAMETERS
  // The window is the range of DCO rates that the ring divides by three at
  // vreg_fit. Both edges and the free-running rate scale together with the
  // ring's speed, which is linear in vreg.
  real window_low  = 1.968e9;
  real window_high = 3.076e9;
  real vreg_fit    = 1.142;    // V
  real ring_slope  = 2.10;     // relative rate change a volt
  real free_rate   = 0.724e9;  // d3 rate running free at vreg_fit, Hz
  real vreg_min    = 0.90;     // the ring stops below this
  real code_volts  = 0.0137;   // V a trim code
  // The lock phase follows the ring's detuning, so its edges fall behind the
  // DCO's phase by lag_per_mhz for every MHz that the DCO runs above the
  // window's centre, reached with the time constant lag_tau.
  real lag_per_mhz = 0.0;      // ps a MHz
  real lag_tau     = 0.0;      // ns

  // KNOBS
  int  mode         = 0;       // 0 window law, 1 never locks, 2 stopped
  real ratio        = 3.0;     // DCO cycles a d3 cycle while locked
  real window_shift = 0.0;     // trim codes the plateau moves up
  real ring_tc      = 0.0;     // relative rate change a degC

  logic locked = 1'b0;
  real  edge_phase = 0.0;      // DCO phase of the next edge while locked
  real  last_edge  = 0.0;      // ns
  real  lag = 0.0;             // ns, edges behind the DCO's phase
  real  lag_target = 0.0;      // ns
  real  lag_time = 0.0;        // ns, when lag was last advanced
  int   ticket = 0;
  int   due = 0;
  event refresh;

  initial d3 = 1'b0;

  function automatic real speed();
    return (1.0 + ring_slope * (vreg - window_shift * code_volts - vreg_fit)) * (1.0 + ring_tc * temp_step);
  endfunction

  function automatic bit alive();
    return mode != 2 && vreg >= vreg_min && speed() > 0.0;
  endfunction

  function automatic bit in_window();
    return mode == 0 && alive() && frequency >= window_low * speed() && frequency <= window_high * speed();
  endfunction

  // LOCK PHASE
  function automatic real lag_at(input real t);
    if (lag_tau <= 0.0) return lag_target;
    return lag_target + (lag - lag_target) * $exp(-(t - lag_time) / lag_tau);
  endfunction

  function automatic real detuning_lag();
    return lag_per_mhz * 1e-9 * (frequency - 0.5 * (window_low + window_high) * speed());
  endfunction

  task automatic follow();
    lag = lag_at($realtime);
    lag_time = $realtime;
    lag_target = detuning_lag();
  endtask

  function automatic real phase_now();
    return phase + frequency * ($realtime - anchor) * 1e-9;
  endfunction

  // NEXT EDGE
  // Each new schedule takes a new ticket, so an edge scheduled before a
  // retune is dropped when it comes due.
  task automatic schedule();
    real when;
    ticket = ticket + 1;
    follow();
    if (!alive()) begin
      locked = 1'b0;
      return;
    end
    if (locked) begin
      if (frequency <= 0.0) return;
      when = anchor + (edge_phase - phase) / frequency * 1e9;
      when = when + lag_at(when);
    end else
      when = last_edge + 1e9 / (free_rate * speed());
    if (when < $realtime) when = $realtime;
    due <= #(when - $realtime) ticket;
  endtask

  always @(version or vreg or temp_step or mode or ratio or window_shift or ring_tc or refresh)
    schedule();

  // EDGE
  always @(due) if (due == ticket) begin
    real period;
    last_edge = $realtime;
    if (in_window()) begin
      if (locked) edge_phase = edge_phase + ratio;
      else begin
        edge_phase = $floor(phase_now()) + ratio;
        lag = lag_target;  // a new lock starts settled
      end
      locked = 1'b1;
      period = ratio / frequency * 1e9;
    end else begin
      locked = 1'b0;
      period = 1e9 / (free_rate * speed());
    end
    d3 = 1'b1;
    d3 <= #(period / 2.0) 1'b0;
    schedule();
  end

endmodule
