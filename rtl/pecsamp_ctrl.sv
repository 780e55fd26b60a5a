// PLL control logic: sequencer, trim and band searches, fine loop, lock detection and registers.
`timescale 1ns/1ps

module pecsamp_ctrl (
  input  logic         clk,        // inverted 100 MHz reference
  input  logic         rst_n,
  input  logic         bbpd,
  input  logic         fb,
  input  logic [1:0]   ph,
  output logic         en,
  output logic         div_reset,
  output logic [4:0]   band,
  output logic [127:0] fine,
  output logic [1:0]   dith,
  output logic [5:0]   trim,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  output logic         lock,
  output logic         irq,
  output logic [1:0]   gear,       // 0 acquisition, 1 intermediate, 2 tracking
  output logic [3:0]   state       // sequencer state
);

  localparam int FRAC = 12;

  logic [1:0]      reset_sync;
  logic            reset, search_clear, searches_clear;
  logic [15:0]     position, edges;
  logic [7:0]      phase;
  logic            stalled;

  logic            run, manual, hold, restart;
  logic [7:0]      trim_settle, band_settle, tolerance, timeout, override_fine;
  logic [4:0]      walk_step, preset_band, override_band;
  logic [11:0]     gain;
  logic [15:0]     power_wait;
  logic [5:0]      override_trim;

  logic            trim_sweep, trim_walk, trim_done, trim_fail;
  logic [5:0]      trim_code, plateau_low, plateau_high;
  logic [15:0]     plateau;
  logic            band_set, band_start, band_done, band_fail;
  logic [4:0]      band_value, band_code;
  logic [15:0]     band_count;
  logic [7:0]      band_preset;

  logic            loop_load, loop_lock, loop_loss, seq_en, seq_div_reset;
  logic [7:0]      loop_preset;
  logic [127:0]    loop_fine, override_lines;
  logic [1:0]      loop_dith;
  logic [7+FRAC:0] integral, effective;
  logic            trim_failed, band_failed, lock_failed;
  logic [4:0]      events;

  // RESET
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset = !reset_sync[1];

  // FEEDBACK COUNT
  phase_count counter (
    .clk, .rst_n, .clear(reset), .fb, .ph, .position, .edges, .phase, .stalled
  );

  // SEARCHES
  assign searches_clear = reset || search_clear;

  trim_search trimmer (
    .clk, .clear(searches_clear), .sweep(trim_sweep), .walk(trim_walk), .settle(trim_settle), .tolerance,
    .position, .edges, .trim(trim_code), .busy(), .done(trim_done), .fail(trim_fail),
    .low(plateau_low), .high(plateau_high), .plateau
  );

  band_search searcher (
    .clk, .clear(searches_clear), .set(band_set), .value(band_value), .start(band_start), .settle(band_settle),
    .gain, .position, .edges, .band(band_code), .busy(), .done(band_done), .fail(band_fail),
    .result(band_count), .preset(band_preset)
  );

  // FINE LOOP
  fine_loop #(.FRAC(FRAC), .PHASE(1'b1)) loop (
    .clk, .load(loop_load), .preset(loop_preset), .bbpd, .hold, .phase,
    .fine(loop_fine), .dith(loop_dith), .lock(loop_lock), .loss(loop_loss), .gear,
    .integral, .effective
  );

  // SEQUENCER
  seq sequencer (
    .clk, .reset, .run, .manual, .restart, .hold, .power_wait, .preset_band, .walk_step, .timeout,
    .trim_done, .trim_fail, .plateau, .band_done, .band_fail, .band(band_code), .band_preset,
    .loop_lock, .loop_loss, .gear, .stalled,
    .en(seq_en), .div_reset(seq_div_reset), .trim_sweep, .trim_walk, .band_set, .band_value, .band_start,
    .loop_load, .loop_preset, .lock, .search_clear, .state_code(state),
    .trim_failed, .band_failed, .lock_failed,
    .lock_event(events[0]), .loss_event(events[1]), .trim_fail_event(events[2]),
    .band_fail_event(events[3]), .lock_fail_event(events[4])
  );

  // REGISTERS
  regs registers (
    .clk, .reset, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .run, .manual, .hold, .restart, .trim_settle, .band_settle, .tolerance, .walk_step, .timeout, .gain,
    .power_wait, .preset_band, .override_band, .override_trim, .override_fine,
    .lock, .gear, .state, .trim_failed, .band_failed, .lock_failed, .events,
    .band(band), .trim(trim), .fine_code(integral[7+FRAC:FRAC]), .band_count, .plateau,
    .plateau_low, .plateau_high, .irq
  );

  // OUTPUTS
  // In manual mode the codes come from the override register, the fine code
  // as a thermometer count of 0 to 128 lines.
  always_comb
    for (int k = 0; k < 128; k++) override_lines[k] = (k < override_fine);

  assign en        = seq_en;
  assign div_reset = seq_div_reset;
  assign band      = manual ? override_band : band_code;
  assign trim      = manual ? override_trim : trim_code;
  assign fine      = manual ? override_lines : loop_fine;
  assign dith      = manual ? 2'b00 : loop_dith;

endmodule
