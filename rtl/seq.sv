// Start-up and relock sequencer: power, trim, band, acquisition and tracking.
`timescale 1ns/1ps

module seq (
  input  logic        clk,
  input  logic        reset,
  input  logic        run,            // 0 powers the PLL down
  input  logic        manual,         // codes from the override register
  input  logic        restart,        // one cycle, start again from power-up
  input  logic        hold,           // loop held in acquisition
  input  logic [15:0] power_wait,     // cycles from en to the first trim code
  input  logic [4:0]  preset_band,
  input  logic [4:0]  walk_step,      // bands a walk step, under 3% of the rate
  input  logic [7:0]  timeout,        // acquisition limit in 64-cycle windows
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic [15:0] plateau,        // count at W = 64 on the trim plateau
  input  logic        band_done,
  input  logic        band_fail,
  input  logic [4:0]  band,
  input  logic [7:0]  band_preset,
  input  logic        loop_lock,
  input  logic        loop_loss,
  input  logic [1:0]  gear,
  input  logic        stalled,
  output logic        en,
  output logic        div_reset,
  output logic        trim_sweep,
  output logic        trim_walk,
  output logic        band_set,
  output logic [4:0]  band_value,
  output logic        band_start,
  output logic        loop_load,
  output logic [7:0]  loop_preset,
  output logic        lock,
  output logic        search_clear,   // searches abandoned, in OFF and MANUAL
  output logic [3:0]  state_code,
  output logic        trim_failed,    // held until restart
  output logic        band_failed,
  output logic        lock_failed,
  output logic        lock_event,     // one cycle each
  output logic        loss_event,
  output logic        trim_fail_event,
  output logic        band_fail_event,
  output logic        lock_fail_event
);

  typedef enum logic [3:0] {
    OFF        = 4'd0,
    POWER      = 4'd1,
    TRIM       = 4'd2,   // pass 1
    WALK       = 4'd3,   // band step towards 2.4 GHz
    RECENTRE   = 4'd4,   // pass 2 after a walk step
    BAND       = 4'd5,
    CENTRE     = 4'd6,   // pass 2 at the searched band
    RELEASE    = 4'd7,   // dividers held, loop preset
    ACQUIRE    = 4'd8,
    TRACK      = 4'd9,
    MANUAL     = 4'd10,
    TRIM_FAIL  = 4'd11,
    BAND_FAIL  = 4'd12,
    LOCK_FAIL  = 4'd13
  } state_t;

  localparam logic [15:0] NOMINAL    = 16'd512;  // count at W = 64 on rate
  localparam logic [15:0] WALK_LIMIT = 16'd15;   // 3% of NOMINAL
  localparam int          WALKS      = 8;

  state_t      state;
  logic [15:0] timer;
  logic [3:0]  walks;
  logic        waiting, retried, recentre;
  logic [15:0] walk_error;
  logic        walk_fast;

  assign walk_fast  = plateau > NOMINAL;
  assign walk_error = walk_fast ? plateau - NOMINAL : NOMINAL - plateau;

  // Trim once more before giving up, because a relock that fails or a band
  // search that cannot reach the target usually means the ring has left its
  // lock range (the trim was found at another temperature).
  task automatic retrim_or(input state_t failure);
    if (!retried) begin
      retried    <= 1'b1;
      state      <= TRIM;
      trim_sweep <= 1'b1;
      recentre   <= 1'b1;
      loop_load  <= 1'b1;
      loop_preset <= 8'd64;
      div_reset  <= 1'b0;
    end else begin
      state <= failure;
      loop_load <= 1'b1;
      case (failure)
        BAND_FAIL: begin
          band_failed     <= 1'b1;
          band_fail_event <= 1'b1;
        end
        default: begin
          lock_failed     <= 1'b1;
          lock_fail_event <= 1'b1;
        end
      endcase
    end
  endtask

  // en and div_reset must be safe as soon as reset is asserted, so this
  // block alone resets asynchronously.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state           <= OFF;
      en              <= 1'b0;
      div_reset       <= 1'b1;
      trim_sweep      <= 1'b0;
      trim_walk       <= 1'b0;
      band_set        <= 1'b0;
      band_value      <= '0;
      band_start      <= 1'b0;
      loop_load       <= 1'b1;
      loop_preset     <= 8'd64;
      timer           <= '0;
      walks           <= '0;
      waiting         <= 1'b0;
      retried         <= 1'b0;
      recentre        <= 1'b0;
      trim_failed     <= 1'b0;
      band_failed     <= 1'b0;
      lock_failed     <= 1'b0;
      lock_event      <= 1'b0;
      loss_event      <= 1'b0;
      trim_fail_event <= 1'b0;
      band_fail_event <= 1'b0;
      lock_fail_event <= 1'b0;
    end else begin
      trim_sweep      <= 1'b0;
      trim_walk       <= 1'b0;
      band_set        <= 1'b0;
      band_start      <= 1'b0;
      lock_event      <= 1'b0;
      loss_event      <= 1'b0;
      trim_fail_event <= 1'b0;
      band_fail_event <= 1'b0;
      lock_fail_event <= 1'b0;

      if (!run || restart) begin
        state       <= OFF;
        en          <= 1'b0;
        div_reset   <= 1'b1;
        loop_load   <= 1'b1;
        loop_preset <= 8'd64;
      end else if (manual && state != MANUAL) begin
        state     <= MANUAL;
        en        <= 1'b1;
        div_reset <= 1'b0;
        loop_load <= 1'b1;
      end else
        case (state)
          // POWER-UP
          OFF: begin
            state       <= POWER;
            en          <= 1'b1;
            div_reset   <= 1'b1;
            timer       <= '0;
            retried     <= 1'b0;
            trim_failed <= 1'b0;
            band_failed <= 1'b0;
            lock_failed <= 1'b0;
            band_set    <= 1'b1;
            band_value  <= preset_band;
          end

          POWER:
            if (timer >= power_wait) begin
              state      <= TRIM;
              div_reset  <= 1'b0;
              trim_sweep <= 1'b1;
              recentre   <= 1'b1;
            end else timer <= timer + 16'd1;

          // TRIM PASS 1 AND BAND WALK
          TRIM:
            if (trim_done) begin
              if (trim_fail) begin
                state           <= TRIM_FAIL;
                trim_failed     <= 1'b1;
                trim_fail_event <= 1'b1;
              end else begin
                state <= WALK;
                walks <= '0;
              end
            end

          // The ring follows the DCO only within its lock range, so the band
          // moves towards the target in steps of under 3% and the trim is
          // centred again after each.
          WALK:
            if (walk_error <= WALK_LIMIT || walks == 4'(WALKS)
                || (walk_fast && band == 5'd0) || (!walk_fast && band == 5'd31)) begin
              state      <= BAND;
              band_start <= 1'b1;
            end else begin
              state      <= RECENTRE;
              walks      <= walks + 4'd1;
              band_set   <= 1'b1;
              band_value <= walk_fast ? ((band > walk_step) ? band - walk_step : 5'd0)
                                      : ((6'(band) + 6'(walk_step) > 6'd31) ? 5'd31 : band + walk_step);
              waiting    <= 1'b1;
            end

          RECENTRE:
            if (waiting) begin
              waiting   <= 1'b0;
              trim_walk <= 1'b1;
            end else if (trim_done) begin
              if (trim_fail) begin
                state           <= TRIM_FAIL;
                trim_failed     <= 1'b1;
                trim_fail_event <= 1'b1;
              end else state <= WALK;
            end

          // BAND SEARCH
          BAND:
            if (band_done) begin
              if (band_fail) retrim_or(BAND_FAIL);
              else if (recentre) begin
                state     <= CENTRE;
                trim_walk <= 1'b1;
              end else begin
                state       <= RELEASE;
                timer       <= '0;
                div_reset   <= 1'b1;
                loop_load   <= 1'b1;
                loop_preset <= band_preset;
              end
            end

          CENTRE:
            if (trim_done) begin
              if (trim_fail) begin
                state           <= TRIM_FAIL;
                trim_failed     <= 1'b1;
                trim_fail_event <= 1'b1;
              end else begin
                state       <= RELEASE;
                recentre    <= 1'b0;
                timer       <= '0;
                div_reset   <= 1'b1;
                loop_load   <= 1'b1;
                loop_preset <= band_preset;
              end
            end

          // ACQUISITION
          // The dividers restart on this clock edge, so the first feedback
          // edge comes a fixed number of DCO cycles after a reference edge.
          RELEASE:
            if (timer == 16'd3) begin
              state     <= ACQUIRE;
              timer     <= '0;
              div_reset <= 1'b0;
              loop_load <= 1'b0;
            end else timer <= timer + 16'd1;

          // fb has been stopped for the release, so stalled is ignored until
          // the counter has seen it run again. A loop held in acquisition
          // stops the time-out for as long as it stays locked.
          ACQUIRE:
            if (gear == 2'd2) begin
              state      <= TRACK;
              retried    <= 1'b0;
              lock_event <= 1'b1;
            end else if (loop_loss || (stalled && timer >= 16'd8) || timer[15:6] >= 10'(timeout)) begin
              loop_load <= 1'b1;
              retrim_or(LOCK_FAIL);
            end else if (!(hold && loop_lock && timer >= 16'd8)) timer <= timer + 16'd1;

          TRACK:
            if (loop_loss || stalled) begin
              loss_event <= 1'b1;
              loop_load  <= 1'b1;
              if (stalled) retrim_or(LOCK_FAIL);
              else begin
                state       <= BAND;
                band_start  <= 1'b1;
                loop_preset <= 8'd64;
              end
            end

          MANUAL:
            if (!manual) begin
              state <= OFF;
              en    <= 1'b0;
            end

          default: ;  // failures hold until restart
        endcase
    end

  assign lock       = (state == ACQUIRE || state == TRACK) && loop_lock && !loop_loss;
  assign state_code = state;

  // A restart, run low or manual mode passes through OFF or MANUAL, and the
  // searches are cleared there, so that a sweep under way cannot finish
  // into the next calibration.
  assign search_clear = (state == OFF || state == MANUAL);

  // CHECKS
  always @(posedge clk) if (reset === 1'b0) begin
    assert (!(trim_sweep && trim_walk)) else $error("seq started both trim passes");
    assert (state != ACQUIRE || !div_reset) else $error("dividers held in acquisition");
    assert (!en || state != OFF) else $error("enabled while off");
  end

endmodule
