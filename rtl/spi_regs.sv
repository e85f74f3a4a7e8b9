// SPI slave (mode 0, 40-bit frames) and the register file.
module spi_regs (
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        cs_n,
  input  logic        mosi,
  output logic        miso,
  input  logic        clk_lg,
  input  logic        rst_lg_n,
  input  logic [31:0] status,             // clk_lg
  input  logic [31:0] fcount,             // clk_lg
  input  logic [31:0] phmon,              // clk_lg
  input  logic        ref_dead,           // clk_d16: the reference watchdog
  output logic [31:0] ctrl,               // clk_lg copy
  output logic [31:0] cfg,                // clk_lg copy
  output logic        restart,            // clk_lg, one cycle
  output logic        lol_clear           // clk_lg, one cycle
);
  localparam logic [31:0] CTRL_RESET = 32'h0000_0101;  // enabled, band value 32
  localparam logic [31:0] CFG_RESET  = 32'h1C80_0D57;  // windows 128 and 32, tolerances 1 and 3, 512 steps, alarms 96 and 1
  localparam int          RESTART    = 13;
  localparam int          CLEAR_LOL  = 14;

  // FRAME, sclk
  // The frame logic is reset by cs_n, and the registers by rst_n alone: sclk does not run at
  // reset, so their release is not synchronised to it.
  logic        frame_rst_n;
  logic [5:0]  bit_count;
  logic [38:0] shift_in;
  logic [31:0] shift_out;
  logic [39:0] frame;
  logic [31:0] ctrl_spi, cfg_spi;
  logic [1:0]  restarts, clears;
  logic [31:0] status_hold, fcount_hold, phmon_hold, status_read;
  logic        ref_dead_spi;

  assign frame_rst_n = rst_n && !cs_n;
  assign frame       = {shift_in, mosi};
  assign miso        = !cs_n && shift_out[31];

  always_ff @(posedge sclk or negedge frame_rst_n)
    if (!frame_rst_n) begin
      bit_count <= '0;
      shift_in  <= '0;
    end else begin
      shift_in <= frame[38:0];
      if (bit_count != 6'd40) bit_count <= bit_count + 6'd1;
    end

  // Write on the last rising edge of a write frame.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      ctrl_spi <= CTRL_RESET;
      cfg_spi  <= CFG_RESET;
      restarts <= '0;
      clears   <= '0;
    end else if (!cs_n && bit_count == 6'd39 && !frame[39]) begin
      case (frame[38:32])
        7'd0: begin
          ctrl_spi <= frame[31:0] & ~((32'd1 << RESTART) | (32'd1 << CLEAR_LOL));
          if (frame[RESTART])   restarts <= restarts + 2'd1;
          if (frame[CLEAR_LOL]) clears   <= clears + 2'd1;
        end
        7'd1:    cfg_spi <= frame[31:0];
        default: ;
      endcase
    end

  // STATUS cannot follow a stopped reference, whose clk_lg has stopped too, so the watchdog
  // reaches it here: it is synchronised by the command byte's edges.
  sync_bit u_dead_sync (.clk(sclk), .rst_n(rst_n), .d(ref_dead), .q(ref_dead_spi));

  always_comb begin
    status_read = status_hold;
    if (ref_dead_spi) begin
      status_read[0]  = 1'b0;
      status_read[1]  = 1'b1;
      status_read[13] = 1'b0;
    end
  end

  // Read data is loaded on the falling edge after the command byte.
  always_ff @(negedge sclk or negedge frame_rst_n)
    if (!frame_rst_n)
      shift_out <= '0;
    else if (bit_count == 6'd8 && shift_in[7])
      case (shift_in[6:0])
        7'd0:    shift_out <= ctrl_spi;
        7'd1:    shift_out <= cfg_spi;
        7'd2:    shift_out <= status_read;
        7'd3:    shift_out <= fcount_hold;
        7'd4:    shift_out <= phmon_hold;
        default: shift_out <= '0;
      endcase
    else
      shift_out <= {shift_out[30:0], 1'b0};

  // REGISTERS, clk_lg
  // ctrl_spi, cfg_spi and the restart and clear counts change only on the last edge of a frame,
  // so they are copied whole in every clk_lg cycle between frames. The read copies hold still in
  // a frame.
  logic       cs_lg;
  logic [1:0] restarts_lg, clears_lg;

  sync_bit u_cs_sync (.clk(clk_lg), .rst_n(rst_lg_n), .d(!cs_n), .q(cs_lg));

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) begin
      restarts_lg <= '0;
      restart     <= 1'b0;
      clears_lg   <= '0;
      lol_clear   <= 1'b0;
      ctrl        <= CTRL_RESET;
      cfg         <= CFG_RESET;
      status_hold <= '0;
      fcount_hold <= '0;
      phmon_hold  <= '0;
    end else begin
      restart   <= 1'b0;
      lol_clear <= 1'b0;
      if (!cs_lg) begin
        ctrl        <= ctrl_spi;
        cfg         <= cfg_spi;
        restarts_lg <= restarts;
        restart     <= restarts != restarts_lg;
        clears_lg   <= clears;
        lol_clear   <= clears != clears_lg;
        status_hold <= status;
        fcount_hold <= fcount;
        phmon_hold  <= phmon;
      end
    end
endmodule
