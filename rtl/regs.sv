// APB register block: control, status, interrupts, codes, search and gear settings, overrides.
`timescale 1ns/1ps

module regs (
  input  logic        clk,
  input  logic        reset,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Control and settings
  output logic        run,
  output logic        manual,
  output logic        hold,
  output logic        restart,
  output logic [7:0]  trim_settle,
  output logic [7:0]  band_settle,
  output logic [7:0]  tolerance,
  output logic [4:0]  walk_step,
  output logic [7:0]  timeout,
  output logic [11:0] gain,
  output logic [15:0] power_wait,
  output logic [4:0]  preset_band,
  output logic [4:0]  override_band,
  output logic [5:0]  override_trim,
  output logic [7:0]  override_fine,

  // Status
  input  logic        lock,
  input  logic [1:0]  gear,
  input  logic [3:0]  state,
  input  logic        trim_failed,
  input  logic        band_failed,
  input  logic        lock_failed,
  input  logic [4:0]  events,       // lock, loss, TRIM_FAIL, BAND_FAIL, LOCK_FAIL
  input  logic [4:0]  band,
  input  logic [5:0]  trim,
  input  logic [7:0]  fine_code,
  input  logic [15:0] band_count,
  input  logic [15:0] plateau,
  input  logic [5:0]  plateau_low,
  input  logic [5:0]  plateau_high,
  output logic        irq
);

  // ADDRESS MAP
  localparam logic [7:0] CTRL       = 8'h00;
  localparam logic [7:0] STATUS     = 8'h04;
  localparam logic [7:0] IRQ_STATUS = 8'h08;
  localparam logic [7:0] IRQ_ENABLE = 8'h0C;
  localparam logic [7:0] CODES      = 8'h10;
  localparam logic [7:0] COUNTS     = 8'h14;
  localparam logic [7:0] PLATEAU    = 8'h18;
  localparam logic [7:0] OVERRIDE   = 8'h1C;
  localparam logic [7:0] SEARCH     = 8'h20;
  localparam logic [7:0] GEAR       = 8'h24;
  localparam logic [7:0] POWER      = 8'h28;

  logic [4:0]  irq_status, irq_enable;
  logic        access, setup, write, known;
  logic [31:0] read_data;

  assign access = psel && penable;
  assign setup  = psel && !penable;
  assign write  = access && pwrite;
  assign pready = 1'b1;

  always_comb
    case (paddr)
      CTRL, STATUS, IRQ_STATUS, IRQ_ENABLE, CODES, COUNTS, PLATEAU, OVERRIDE, SEARCH, GEAR, POWER: known = 1'b1;
      default: known = 1'b0;
    endcase


  // WRITES
  always_ff @(posedge clk)
    if (reset) begin
      run           <= 1'b1;
      manual        <= 1'b0;
      hold          <= 1'b0;
      restart       <= 1'b0;
      irq_status    <= '0;
      irq_enable    <= 5'b11111;
      override_band <= 5'd16;
      override_trim <= 6'd32;
      override_fine <= 8'd64;
      trim_settle   <= 8'd32;
      band_settle   <= 8'd8;
      tolerance     <= 8'd2;
      walk_step     <= 5'd4;
      timeout       <= 8'd32;
      gain          <= 12'd125;
      power_wait    <= 16'd4000;  // vref within 0.5% 32 us after en at the slowest corner
      preset_band   <= 5'd16;
    end else begin
      restart    <= write && paddr == CTRL && pwdata[3];
      irq_status <= irq_status | events;
      if (write)
        case (paddr)
          CTRL: begin
            run    <= pwdata[0];
            manual <= pwdata[1];
            hold   <= pwdata[2];
          end
          IRQ_STATUS: irq_status <= (irq_status & ~pwdata[4:0]) | events;
          IRQ_ENABLE: irq_enable <= pwdata[4:0];
          OVERRIDE: begin
            override_band <= pwdata[4:0];
            override_trim <= pwdata[13:8];
            override_fine <= (pwdata[23:16] > 8'd128) ? 8'd128 : pwdata[23:16];
          end
          SEARCH: begin
            trim_settle <= pwdata[7:0];
            band_settle <= pwdata[15:8];
            tolerance   <= pwdata[23:16];
            walk_step   <= pwdata[28:24];
          end
          GEAR: begin
            timeout <= pwdata[7:0];
            gain    <= pwdata[19:8];
          end
          POWER: begin
            power_wait  <= pwdata[15:0];
            preset_band <= pwdata[20:16];
          end
          default: ;
        endcase
    end

  // READS
  // Read data and the error are registered at the end of the setup phase,
  // which the address already holds, so the access phase needs no wait state
  // and no path runs from paddr to prdata within the cycle.
  always_comb begin
    read_data = '0;
    if (!pwrite)
      case (paddr)
        CTRL:       read_data = {29'd0, hold, manual, run};
        STATUS:     read_data = {21'd0, lock_failed, band_failed, trim_failed, state, 1'b0, gear, lock};
        IRQ_STATUS: read_data = {27'd0, irq_status};
        IRQ_ENABLE: read_data = {27'd0, irq_enable};
        CODES:      read_data = {8'd0, fine_code, 2'd0, trim, 3'd0, band};
        COUNTS:     read_data = {plateau, band_count};
        PLATEAU:    read_data = {18'd0, plateau_high, 2'd0, plateau_low};
        OVERRIDE:   read_data = {8'd0, override_fine, 2'd0, override_trim, 3'd0, override_band};
        SEARCH:     read_data = {3'd0, walk_step, tolerance, band_settle, trim_settle};
        GEAR:       read_data = {12'd0, gain, timeout};
        POWER:      read_data = {11'd0, preset_band, power_wait};
        default:    read_data = '0;
      endcase
  end

  // Not reset, so that a read while the block is held in reset returns the
  // reset values, as the registers show them.
  always_ff @(posedge clk) begin
    prdata  <= setup ? read_data : '0;
    pslverr <= setup && !known;
  end

  assign irq = |(irq_status & irq_enable);

endmodule
